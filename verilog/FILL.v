// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module FILL ();
endmodule
`endcelldefine
