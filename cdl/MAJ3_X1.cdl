* MAJ3_X1: Y = !maj(A, B, C) = !(A&B | C&(A|B)), the mirror carry stage of FA_X1 without its inverter
.SUBCKT MAJ3_X1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP1 X1 A VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MP2 X1 B VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MP3 Y C X1 VDD sg13_lv_pmos W=0.89u L=0.13u
MP4 X2 A VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MP5 Y B X2 VDD sg13_lv_pmos W=0.89u L=0.13u
MN1 Y1 A VSS VSS sg13_lv_nmos W=0.89u L=0.13u
MN2 Y1 B VSS VSS sg13_lv_nmos W=0.89u L=0.13u
MN3 Y C Y1 VSS sg13_lv_nmos W=0.89u L=0.13u
MN4 Y2 A VSS VSS sg13_lv_nmos W=0.89u L=0.13u
MN5 Y B Y2 VSS sg13_lv_nmos W=0.89u L=0.13u
.ENDS
