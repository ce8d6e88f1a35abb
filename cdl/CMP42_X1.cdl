* CMP42_X1: X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), COUT = maj(X1, X2, X3), two FA_X1 mirror adders
.SUBCKT CMP42_X1 X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS
*.PININFO X1:I X2:I X3:I X4:I CIN:I SUM:O CARRY:O COUT:O VDD:B VSS:B
* adder a on X1, X2 and X3, carry stage
MP1 P1A X1 VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP2 P1A X2 VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP3 COBA X3 P1A VDD sg13_lv_pmos W=0.64u L=0.13u
MP4 P2A X1 VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP5 COBA X2 P2A VDD sg13_lv_pmos W=0.64u L=0.13u
MN1 N1A X1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN2 N1A X2 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN3 COBA X3 N1A VSS sg13_lv_nmos W=0.64u L=0.13u
MN4 N2A X1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN5 COBA X2 N2A VSS sg13_lv_nmos W=0.64u L=0.13u
* adder a, sum stage
MP6 P3A COBA VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP7 SBA X1 P3A VDD sg13_lv_pmos W=0.64u L=0.13u
MP8 SBA X2 P3A VDD sg13_lv_pmos W=0.64u L=0.13u
MP9 SBA X3 P3A VDD sg13_lv_pmos W=0.64u L=0.13u
MP10 P4A X1 VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP11 P5A X2 P4A VDD sg13_lv_pmos W=0.64u L=0.13u
MP12 SBA X3 P5A VDD sg13_lv_pmos W=0.64u L=0.13u
MN6 N3A COBA VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN7 SBA X1 N3A VSS sg13_lv_nmos W=0.64u L=0.13u
MN8 SBA X2 N3A VSS sg13_lv_nmos W=0.64u L=0.13u
MN9 SBA X3 N3A VSS sg13_lv_nmos W=0.64u L=0.13u
MN10 N4A X1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN11 N5A X2 N4A VSS sg13_lv_nmos W=0.64u L=0.13u
MN12 SBA X3 N5A VSS sg13_lv_nmos W=0.64u L=0.13u
* adder a, output inverters to COUT and the inner sum SA
MP13 COUT COBA VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN13 COUT COBA VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP14 SA SBA VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN14 SA SBA VSS VSS sg13_lv_nmos W=0.64u L=0.13u
* adder b on SA, X4 and CIN, carry stage
MP15 P1B SA VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP16 P1B X4 VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP17 COBB CIN P1B VDD sg13_lv_pmos W=0.64u L=0.13u
MP18 P2B SA VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP19 COBB X4 P2B VDD sg13_lv_pmos W=0.64u L=0.13u
MN15 N1B SA VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN16 N1B X4 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN17 COBB CIN N1B VSS sg13_lv_nmos W=0.64u L=0.13u
MN18 N2B SA VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN19 COBB X4 N2B VSS sg13_lv_nmos W=0.64u L=0.13u
* adder b, sum stage
MP20 P3B COBB VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP21 SBB SA P3B VDD sg13_lv_pmos W=0.64u L=0.13u
MP22 SBB X4 P3B VDD sg13_lv_pmos W=0.64u L=0.13u
MP23 SBB CIN P3B VDD sg13_lv_pmos W=0.64u L=0.13u
MP24 P4B SA VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MP25 P5B X4 P4B VDD sg13_lv_pmos W=0.64u L=0.13u
MP26 SBB CIN P5B VDD sg13_lv_pmos W=0.64u L=0.13u
MN20 N3B COBB VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN21 SBB SA N3B VSS sg13_lv_nmos W=0.64u L=0.13u
MN22 SBB X4 N3B VSS sg13_lv_nmos W=0.64u L=0.13u
MN23 SBB CIN N3B VSS sg13_lv_nmos W=0.64u L=0.13u
MN24 N4B SA VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN25 N5B X4 N4B VSS sg13_lv_nmos W=0.64u L=0.13u
MN26 SBB CIN N5B VSS sg13_lv_nmos W=0.64u L=0.13u
* adder b, output inverters to CARRY and SUM
MP27 CARRY COBB VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN27 CARRY COBB VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP28 SUM SBB VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN28 SUM SBB VSS VSS sg13_lv_nmos W=0.64u L=0.13u
.ENDS
