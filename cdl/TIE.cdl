* TIE: HI = 1, LO = 0, each output the drain of a device whose gate is the other output
.SUBCKT TIE HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN1 LO HI VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP1 HI LO VDD VDD sg13_lv_pmos W=0.30u L=0.13u
.ENDS
