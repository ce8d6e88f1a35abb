// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module TIE (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;

  assign LO = 1'b0;
endmodule
`endcelldefine
