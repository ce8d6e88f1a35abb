# magic -dnull -noconsole -rcfile $MAGICRC scripts/maj3.tcl, from the top of the project, writes mag/MAJ3_X1.mag
source scripts/draw.tcl
start_cell MAJ3_X1

# gates B, A, A, B, C over VDD, x1, VDD, x2, Y, x1 and VSS, y1, VSS, y2, Y, y1
set gates {0.455 0.965 1.475 1.785 2.295}
set gate_length 0.13

draw nwell -0.24 1.68 3.12 3.75

draw ndiff 0.115 0.48 2.765 1.37
draw pdiff 0.115 1.99 2.765 2.88

foreach x $gates {
  draw poly $x 0.30 [expr {$x + $gate_length}] 3.06
}

# gate contacts: B on its outer gate, A on the bridge of its two gates
draw poly 0.37 1.505 0.67 1.805
draw polycont 0.44 1.575 0.60 1.735
draw poly 0.965 1.53 1.605 1.83
draw polycont 1.12 1.60 1.28 1.76

# the inner B pad reaches right only, because the A gate stands 0.18 um to its left
draw poly 1.785 1.48 2.085 1.78
draw polycont 1.855 1.55 2.015 1.71

# C is contacted right of the Y wire
draw poly 2.295 1.53 2.79 1.83
draw polycont 2.56 1.60 2.72 1.76

# nmos contacts: VSS, y1, VSS, Y, y1
foreach x {0.185 0.695 2.535} {
  draw ndiffc $x 0.555 [expr {$x + 0.16}] 0.715
  draw ndiffc $x 0.895 [expr {$x + 0.16}] 1.055
}
draw ndiffc 1.205 0.555 1.365 0.715
draw ndiffc 2.025 0.895 2.185 1.055

# pmos contacts: VDD, x1, VDD, Y, x1
foreach x {0.185 0.695 2.535} {
  draw pdiffc $x 2.06 [expr {$x + 0.16}] 2.22
  draw pdiffc $x 2.45 [expr {$x + 0.16}] 2.61
}
draw pdiffc 1.205 2.45 1.365 2.61
draw pdiffc 2.025 2.06 2.185 2.22

# rails
draw metal1 0 -0.12 2.88 0.12
draw metal1 0 3.24 2.88 3.48
draw metal1 0.185 0.12 0.345 1.105
draw metal1 1.155 0.12 1.415 0.715
draw metal1 0.185 2.01 0.345 3.24
draw metal1 1.205 2.40 1.365 3.24

# y1 and x1 pass the inner supply contact on the channel side, then change height past the
# x2 node to cross the Y contact on the rail side
draw metal1 0.645 0.505 0.855 1.055
draw metal1 0.645 0.895 1.755 1.055
draw metal1 1.595 0.555 1.755 1.055
draw metal1 1.595 0.555 2.695 0.715
draw metal1 2.535 0.505 2.695 1.105
draw metal1 0.645 2.06 0.855 2.66
draw metal1 0.645 2.06 1.755 2.22
draw metal1 1.595 2.06 1.755 2.61
draw metal1 1.595 2.45 2.695 2.61
draw metal1 2.535 2.01 2.695 2.66

# Y
draw metal1 1.975 0.895 2.355 1.105
draw metal1 2.195 0.895 2.355 2.27
draw metal1 2.015 1.995 2.355 2.27

# B dips under the A pin on its way to the inner B gate
draw metal1 0.095 1.575 0.65 1.785
draw metal1 0.49 1.235 0.65 1.785
draw metal1 0.49 1.235 1.755 1.395
draw metal1 1.595 1.235 1.755 1.76
draw metal1 1.595 1.50 2.015 1.76

# A and C
draw metal1 0.83 1.575 1.36 1.785
draw metal1 2.535 1.29 2.745 1.825

pin A 1 input signal 1.055 1.575 1.345 1.785
pin B 2 input signal 0.095 1.575 0.385 1.785
pin C 3 input signal 2.535 1.535 2.745 1.825
pin Y 4 output signal 2.015 1.995 2.305 2.205
pin VDD 5 inout power 0 3.24 2.88 3.48
pin VSS 6 inout ground 0 -0.12 2.88 0.12

save_cell MAJ3_X1 2.88 scripts/maj3.tcl
quit -noprompt
