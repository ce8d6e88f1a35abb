* HA_X1: S = A ^ B, CO = A & B, with S the NOR2 of NOR2(A, B) and CO
.SUBCKT HA_X1 A B S CO VDD VSS
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B
* nand2, N = !(A & B)
MP1 N A VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP2 N B VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN1 N A X1 VSS sg13_lv_nmos W=0.38u L=0.13u
MN2 X1 B VSS VSS sg13_lv_nmos W=0.38u L=0.13u
* nor2, M = !(A | B)
MP3 X2 A VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP4 M B X2 VDD sg13_lv_pmos W=0.30u L=0.13u
MN3 M A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN4 M B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
* carry inverter
MP5 CO N VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN5 CO N VSS VSS sg13_lv_nmos W=0.64u L=0.13u
* sum nor2, S = !(M | CO)
MP6 X3 M VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MP7 S CO X3 VDD sg13_lv_pmos W=0.89u L=0.13u
MN6 S M VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN7 S CO VSS VSS sg13_lv_nmos W=0.64u L=0.13u
.ENDS
