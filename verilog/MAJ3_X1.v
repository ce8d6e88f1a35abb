// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module MAJ3_X1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = ~((A & B) | (C & (A | B)));

  specify
    if (~B & C) (A => Y) = (0.246, 0.162);
    if (B & ~C) (A => Y) = (0.244, 0.159);
    if (~A & C) (B => Y) = (0.262, 0.162);
    if (A & ~C) (B => Y) = (0.235, 0.167);
    if (~A & B) (C => Y) = (0.244, 0.157);
    if (A & ~B) (C => Y) = (0.234, 0.160);
  endspecify
endmodule
`endcelldefine
