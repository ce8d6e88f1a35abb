* BUF_X2: Y = A, an inverter of INV_X1's size into two INV_X1 fingers
.SUBCKT BUF_X2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 N A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP1 N A VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN2 Y N VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN3 Y N VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP2 Y N VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MP3 Y N VDD VDD sg13_lv_pmos W=0.89u L=0.13u
.ENDS
