// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module DLY_X1 (A, Y);
  input A;
  output Y;

  assign Y = A;

  specify
    (A => Y) = (0.490, 0.503);
  endspecify
endmodule
`endcelldefine
