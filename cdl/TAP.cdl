* TAP: well and substrate ties, no devices
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
