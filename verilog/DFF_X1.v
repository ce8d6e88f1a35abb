// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module DFF_X1 (D, CLK, Q, QN);
  input D;
  input CLK;
  output Q;
  output QN;
  reg IQ;

  always @(posedge CLK) IQ <= D;
  assign Q = IQ;
  assign QN = ~IQ;

  specify
    (posedge CLK => (Q +: D)) = (0.361, 0.396);
    (posedge CLK => (QN -: D)) = (0.413, 0.368);
    $setup(D, posedge CLK, 0.125);
    $hold(posedge CLK, D, 0.000);
    $width(posedge CLK, 0.262);
    $width(negedge CLK, 0.265);
  endspecify
endmodule
`endcelldefine
