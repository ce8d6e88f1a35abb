* DFF_X1: Q takes D on the rising edge of CLK, QN = !Q
.SUBCKT DFF_X1 D CLK Q QN VDD VSS
*.PININFO D:I CLK:I Q:O QN:O VDD:B VSS:B
* clock inverters, CN = !CLK and CP = !CN
MP1 CN CLK VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MN1 CN CLK VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP2 CP CN VDD VDD sg13_lv_pmos W=0.64u L=0.13u
MN2 CP CN VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* master, transparent while CLK is low: clocked inverter from D, forward inverter, clocked feedback
MP3 X1 D VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP4 MB CP X1 VDD sg13_lv_pmos W=0.30u L=0.13u
MN3 Y1 D VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN4 MB CN Y1 VSS sg13_lv_nmos W=0.30u L=0.13u
MP5 M MB VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN5 M MB VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP6 MB CN X2 VDD sg13_lv_pmos W=0.30u L=0.13u
MP7 X2 M VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN6 MB CP Y2 VSS sg13_lv_nmos W=0.30u L=0.13u
MN7 Y2 M VSS VSS sg13_lv_nmos W=0.30u L=0.13u
* slave, transparent while CLK is high, built the same way from M
MP8 X3 M VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP9 S CN X3 VDD sg13_lv_pmos W=0.30u L=0.13u
MN8 Y3 M VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN9 S CP Y3 VSS sg13_lv_nmos W=0.30u L=0.13u
MP10 SB S VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN10 SB S VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP11 S CP X4 VDD sg13_lv_pmos W=0.30u L=0.13u
MP12 X4 SB VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN11 S CN Y4 VSS sg13_lv_nmos W=0.30u L=0.13u
MN12 Y4 SB VSS VSS sg13_lv_nmos W=0.30u L=0.13u
* outputs
MP13 Q S VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN13 Q S VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP14 QN Q VDD VDD sg13_lv_pmos W=0.89u L=0.13u
MN14 QN Q VSS VSS sg13_lv_nmos W=0.64u L=0.13u
.ENDS
