# magic -dnull -noconsole -rcfile $MAGICRC scripts/xor2.tcl, from the top of the project, writes mag/XOR2_X1.mag
source scripts/draw.tcl
start_cell XOR2_X1

# the nor2 gates A and B sit left of the aoi21 gates N, B and A
set gates {0.445 0.955 1.465 2.005 2.515}
set gate_length 0.13

draw nwell -0.24 1.68 3.60 3.75

# active, with the nor2 and the N-gate nmos at 0.64 um and the aoi21 stack at 0.89 um
draw ndiff 0.105 0.48 1.775 1.12
draw ndiff 1.775 0.48 2.985 1.37
draw pdiff 0.105 1.99 2.985 2.88

foreach x $gates {
  draw poly $x 0.30 [expr {$x + $gate_length}] 3.06
}

# gate contacts: A high, B low, N below the B wire
draw poly 0.445 1.62 0.745 1.92
draw poly 0.925 1.53 1.225 1.83
draw poly 1.405 1.19 1.705 1.49
draw poly 1.885 1.53 2.185 1.83
draw poly 2.430 1.62 2.730 1.92
draw polycont 0.515 1.69 0.675 1.85
draw polycont 0.995 1.60 1.155 1.76
draw polycont 1.475 1.26 1.635 1.42
draw polycont 1.955 1.60 2.115 1.76
draw polycont 2.500 1.69 2.660 1.85

# nmos contacts: VSS, N, VSS, Y, then VSS past the series node
draw ndiffc 0.175 0.55 0.335 1.05
draw ndiffc 0.685 0.55 0.845 1.05
draw ndiffc 1.195 0.55 1.355 1.05
draw ndiffc 1.705 0.55 1.865 1.05
draw ndiffc 2.755 0.55 2.915 0.71

# pmos contacts: N, VDD, pull-up node, Y, pull-up node
draw pdiffc 0.175 2.06 0.335 2.81
draw pdiffc 1.195 2.305 1.355 2.805
draw pdiffc 1.705 2.645 1.865 2.805
draw pdiffc 2.245 2.305 2.405 2.465
draw pdiffc 2.755 2.645 2.915 2.805

# rails
draw metal1 0 -0.12 3.36 0.12
draw metal1 0 3.24 3.36 3.48
draw metal1 0.125 0.12 0.385 1.05
draw metal1 1.145 0.12 1.405 1.05
draw metal1 2.705 0.12 2.965 0.71
draw metal1 1.145 2.305 1.405 3.24

# N from the nor2 outputs to the N gate
draw metal1 0.635 0.55 0.895 1.42
draw metal1 0.175 1.26 1.685 1.42
draw metal1 0.175 1.26 0.335 2.86

# B, low wire
draw metal1 0.945 1.60 2.305 1.76
draw metal1 2.015 1.575 2.305 1.785

# A, high wire
draw metal1 0.515 1.64 0.675 2.125
draw metal1 2.500 1.64 2.660 2.125
draw metal1 0.515 1.965 2.660 2.125
draw metal1 0.615 1.955 0.825 2.245

# pull-up node strap over the Y contact
draw metal1 1.655 2.645 1.915 3.06
draw metal1 2.705 2.645 2.965 3.06
draw metal1 1.655 2.90 2.965 3.06

# Y loops round the A contact of the aoi21, because the A wire blocks the way down
draw metal1 1.705 0.50 1.865 1.05
draw metal1 1.655 0.89 3.230 1.05
draw metal1 2.535 1.05 2.745 1.405
draw metal1 3.070 0.89 3.230 2.465
draw metal1 2.195 2.305 3.230 2.465

pin A 1 input signal 0.615 1.955 0.825 2.245
pin B 2 input signal 2.015 1.575 2.305 1.785
pin Y 3 output signal 2.535 1.115 2.745 1.405
pin VDD 4 inout power 0 3.24 3.36 3.48
pin VSS 5 inout ground 0 -0.12 3.36 0.12

save_cell XOR2_X1 3.36 scripts/xor2.tcl
quit -noprompt
