// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module XNOR2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A ^ B);

  specify
    if (~B) (A => Y) = (0.230, 0.161);
    if (B) (A => Y) = (0.205, 0.196);
    if (~A) (B => Y) = (0.234, 0.156);
    if (A) (B => Y) = (0.210, 0.211);
  endspecify
endmodule
`endcelldefine
