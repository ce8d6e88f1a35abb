// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module FA_X1 (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;

  assign S = A ^ B ^ CI;

  assign CO = (A & B) | (CI & (A | B));

  specify
    if (B & CI) (A => S) = (0.269, 0.326);
    if (~B & ~CI) (A => S) = (0.240, 0.354);
    if (~B & CI) (A => S) = (0.376, 0.375);
    if (B & ~CI) (A => S) = (0.376, 0.371);
    if (A & CI) (B => S) = (0.275, 0.315);
    if (~A & ~CI) (B => S) = (0.234, 0.353);
    if (~A & CI) (B => S) = (0.393, 0.387);
    if (A & ~CI) (B => S) = (0.368, 0.376);
    if (~A & ~B) (CI => S) = (0.234, 0.355);
    if (A & B) (CI => S) = (0.270, 0.303);
    if (~A & B) (CI => S) = (0.366, 0.376);
    if (A & ~B) (CI => S) = (0.360, 0.366);
    (A => CO) = (0.231, 0.295);
    (B => CO) = (0.237, 0.312);
    (CI => CO) = (0.227, 0.287);
  endspecify
endmodule
`endcelldefine
