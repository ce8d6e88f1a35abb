// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module HA_X1 (A, B, S, CO);
  input A;
  input B;
  output S;
  output CO;

  assign S = A ^ B;

  assign CO = A & B;

  specify
    if (~B) (A => S) = (0.277, 0.277);
    if (B) (A => S) = (0.340, 0.232);
    if (~A) (B => S) = (0.273, 0.283);
    if (A) (B => S) = (0.351, 0.235);
    (A => CO) = (0.214, 0.224);
    (B => CO) = (0.217, 0.235);
  endspecify
endmodule
`endcelldefine
