* CMP42_X1 stand-in: two FA_X1 wired as a 4:2 compressor, for the characterisation budget before
* CMP42_X1 is drawn; make standin puts the extracted FA_X1 in front of it
.subckt CMP42_X1 X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS
xa X1 X2 X3 sa COUT VDD VSS FA_X1
xb sa X4 CIN SUM CARRY VDD VSS FA_X1
.ends CMP42_X1
