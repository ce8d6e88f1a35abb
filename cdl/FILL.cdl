* FILL: rails and NWell between cells, no devices
.SUBCKT FILL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
