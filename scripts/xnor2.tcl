# magic -dnull -noconsole -rcfile $MAGICRC scripts/xnor2.tcl, from the top of the project, writes mag/XNOR2_X1.mag
source scripts/draw.tcl
start_cell XNOR2_X1

# the nand2 gates A and B sit left of the oai21 gates N, B and A
set gates {0.445 0.955 1.465 2.005 2.515}
set gate_length 0.13

draw nwell -0.24 1.68 3.60 3.75

# active, with the nand2 and the N-gate pmos at 0.64 um and the oai21 stack at 0.89 um
draw ndiff 0.105 0.48 2.985 1.37
draw pdiff 0.105 2.24 1.775 2.88
draw pdiff 1.775 1.99 2.985 2.88

foreach x $gates {
  draw poly $x 0.30 [expr {$x + $gate_length}] 3.06
}

# gate contacts: A low, B high, N above the B wire
draw poly 0.445 1.44 0.745 1.74
draw poly 0.925 1.53 1.225 1.83
draw poly 1.405 1.87 1.705 2.17
draw poly 1.885 1.53 2.185 1.83
draw poly 2.430 1.44 2.730 1.74
draw polycont 0.515 1.51 0.675 1.67
draw polycont 0.995 1.60 1.155 1.76
draw polycont 1.475 1.94 1.635 2.10
draw polycont 1.955 1.60 2.115 1.76
draw polycont 2.500 1.51 2.660 1.67

# nmos contacts: N, VSS, pull-down node, Y, pull-down node
draw ndiffc 0.175 0.55 0.335 1.30
draw ndiffc 1.195 0.55 1.355 1.05
draw ndiffc 1.705 0.55 1.865 0.71
draw ndiffc 2.245 0.89 2.405 1.05
draw ndiffc 2.755 0.55 2.915 0.71

# pmos contacts: VDD, N, VDD, Y, then VDD past the series node
draw pdiffc 0.175 2.31 0.335 2.81
draw pdiffc 0.685 2.31 0.845 2.81
draw pdiffc 1.195 2.31 1.355 2.81
draw pdiffc 1.705 2.31 1.865 2.81
draw pdiffc 2.755 2.65 2.915 2.81

# rails
draw metal1 0 -0.12 3.36 0.12
draw metal1 0 3.24 3.36 3.48
draw metal1 1.145 0.12 1.405 1.05
draw metal1 0.125 2.31 0.385 3.24
draw metal1 1.145 2.31 1.405 3.24
draw metal1 2.705 2.65 2.965 3.24

# N from the nand2 outputs to the N gate
draw metal1 0.635 1.94 0.895 2.81
draw metal1 0.175 1.94 1.685 2.10
draw metal1 0.175 0.50 0.335 2.10

# B, high wire
draw metal1 0.945 1.60 2.305 1.76
draw metal1 2.015 1.575 2.305 1.785

# A, low wire
draw metal1 0.515 1.235 0.675 1.72
draw metal1 2.500 1.235 2.660 1.72
draw metal1 0.515 1.235 2.660 1.395
draw metal1 0.615 1.115 0.825 1.405

# pull-down node strap under the Y contact
draw metal1 1.655 0.30 1.915 0.71
draw metal1 2.705 0.30 2.965 0.71
draw metal1 1.655 0.30 2.965 0.46

# Y loops round the A contact of the oai21, because the A wire blocks the way up
draw metal1 1.705 2.31 1.865 2.86
draw metal1 1.655 2.31 3.230 2.47
draw metal1 2.535 1.955 2.745 2.31
draw metal1 3.070 0.89 3.230 2.47
draw metal1 2.195 0.89 3.230 1.05

pin A 1 input signal 0.615 1.115 0.825 1.405
pin B 2 input signal 2.015 1.575 2.305 1.785
pin Y 3 output signal 2.535 1.955 2.745 2.245
pin VDD 4 inout power 0 3.24 3.36 3.48
pin VSS 5 inout ground 0 -0.12 3.36 0.12

save_cell XNOR2_X1 3.36 scripts/xnor2.tcl
quit -noprompt
