// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module XOR2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = A ^ B;

  specify
    if (~B) (A => Y) = (0.250, 0.199);
    if (B) (A => Y) = (0.245, 0.155);
    if (~A) (B => Y) = (0.263, 0.195);
    if (A) (B => Y) = (0.233, 0.157);
  endspecify
endmodule
`endcelldefine
