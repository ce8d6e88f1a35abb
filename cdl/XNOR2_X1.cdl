* XNOR2_X1: Y = !(A ^ B), the OAI21 of A, B and NAND2(A, B)
.SUBCKT XNOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* nand2
MN1 N A NS VSS sg13_lv_nmos W=0.89u L=0.13u
MN2 NS B VSS VSS sg13_lv_nmos W=0.89u L=0.13u
MP1 N A VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP2 N B VDD VDD sg13_lv_pmos W=0.64u L=0.13u
* oai21
MN3 PD N VSS VSS sg13_lv_nmos W=0.89u L=0.13u
MN4 Y B PD VSS sg13_lv_nmos W=0.89u L=0.13u
MN5 Y A PD VSS sg13_lv_nmos W=0.89u L=0.13u
MP3 Y N VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP4 Y B PU VDD sg13_lv_pmos W=0.89u L=0.13u
MP5 PU A VDD VDD sg13_lv_pmos W=0.89u L=0.13u
.ENDS
