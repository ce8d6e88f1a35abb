* FA_X1: S = A ^ B ^ CI, CO = maj(A, B, CI), a mirror adder with output inverters
.SUBCKT FA_X1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* carry stage, COB = !(A&B | CI&(A|B))
MP1 X1 A VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP2 X1 B VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP3 COB CI X1 VDD sg13_lv_pmos W=0.64u L=0.13u
MP4 X2 A VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP5 COB B X2 VDD sg13_lv_pmos W=0.64u L=0.13u
MN1 Y1 A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN2 Y1 B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN3 COB CI Y1 VSS sg13_lv_nmos W=0.64u L=0.13u
MN4 Y2 A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN5 COB B Y2 VSS sg13_lv_nmos W=0.64u L=0.13u
* sum stage, SB = !(A&B&CI | COB&(A|B|CI)), with the COB device at the supply end
MP6 X3 COB VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP7 SB A X3 VDD sg13_lv_pmos W=0.64u L=0.13u
MP8 SB B X3 VDD sg13_lv_pmos W=0.64u L=0.13u
MP9 SB CI X3 VDD sg13_lv_pmos W=0.64u L=0.13u
MP10 X4 A VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP11 X5 B X4 VDD sg13_lv_pmos W=0.64u L=0.13u
MP12 SB CI X5 VDD sg13_lv_pmos W=0.64u L=0.13u
MN6 Y3 COB VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN7 SB A Y3 VSS sg13_lv_nmos W=0.64u L=0.13u
MN8 SB B Y3 VSS sg13_lv_nmos W=0.64u L=0.13u
MN9 SB CI Y3 VSS sg13_lv_nmos W=0.64u L=0.13u
MN10 Y4 A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN11 Y5 B Y4 VSS sg13_lv_nmos W=0.64u L=0.13u
MN12 SB CI Y5 VSS sg13_lv_nmos W=0.64u L=0.13u
* output inverters
MP13 CO COB VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN13 CO COB VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP14 S SB VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN14 S SB VSS VSS sg13_lv_nmos W=0.64u L=0.13u
.ENDS
