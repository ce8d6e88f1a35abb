* INV_X1: Y = !A
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=0.89u L=0.13u
.ENDS
