// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module BUF_X2 (A, Y);
  input A;
  output Y;

  assign Y = A;

  specify
    (A => Y) = (0.145, 0.148);
  endspecify
endmodule
`endcelldefine
