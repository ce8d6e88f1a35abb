* XOR2_X1: Y = A ^ B, the AOI21 of A, B and NOR2(A, B)
.SUBCKT XOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* nor2
MN1 N A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN2 N B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP1 N A NP VDD sg13_lv_pmos W=0.89u L=0.13u
MP2 NP B VDD VDD sg13_lv_pmos W=0.89u L=0.13u
* aoi21
MN3 Y N VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN4 Y B PD VSS sg13_lv_nmos W=0.89u L=0.13u
MN5 PD A VSS VSS sg13_lv_nmos W=0.89u L=0.13u
MP3 PU N VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MP4 Y B PU VDD sg13_lv_pmos W=0.89u L=0.13u
MP5 Y A PU VDD sg13_lv_pmos W=0.89u L=0.13u
.ENDS
