* DLY_X1: Y = A, two long-channel inverters with N loaded to match the load on Y
.SUBCKT DLY_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 N A VSS VSS sg13_lv_nmos W=0.42u L=0.48u
MP1 N A VDD VDD sg13_lv_pmos W=0.89u L=0.48u
MN2 Y N VSS VSS sg13_lv_nmos W=0.42u L=0.48u
MP2 Y N VDD VDD sg13_lv_pmos W=0.89u L=0.48u
* gate load on N, about one XOR2_X1 input
MN3 VSS N VSS VSS sg13_lv_nmos W=0.89u L=0.26u
MP3 VDD N VDD VDD sg13_lv_pmos W=0.89u L=0.26u
.ENDS
