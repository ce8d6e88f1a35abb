# magic -dnull -noconsole -rcfile $MAGICRC scripts/ha.tcl, from the top of the project, writes mag/HA_X1.mag
source scripts/draw.tcl
start_cell HA_X1

# the NAND2 and NOR2 of A and B share the gates A and B, each row holding two strips
set gate_length 0.13
set width 4.80

draw nwell -0.24 1.68 [expr {$width + 0.24}] 3.75

# active: inverter, shared input strips, sum NOR2
draw ndiff 0.105 0.48 0.805 1.12
draw pdiff 0.105 1.99 0.805 2.88
draw ndiff 0.805 0.48 2.86 0.78
# the nmos strips reach VSS through the sum NOR2's contact, on a link kept 0.14 below the M bar's contact
draw ndiff 2.86 0.48 3.34 0.755
draw ndiff 1.245 0.99 2.86 1.37
draw ndiff 2.70 0.48 2.86 1.37
draw pdiff 0.805 2.58 3.34 2.88
draw pdiff 1.355 2.07 2.97 2.37
draw pdiff 1.355 2.37 1.515 2.58
draw ndiff 3.34 0.48 4.66 1.12
draw pdiff 3.34 1.99 4.66 2.88

# gates: N, A, B, M, CO
foreach x {0.445 1.585 2.50 3.68 4.19} {
  draw poly $x 0.30 [expr {$x + $gate_length}] 3.06
}

# N reaches its gate through a poly bar left of the input strips, so CO can pass between its two contacts
draw poly 0.575 1.72 0.875 1.85
draw poly 0.875 0.99 1.175 2.02
draw polycont 0.945 1.06 1.105 1.22
draw polycont 0.945 1.79 1.105 1.95

# M does the same through a bar right of the input strips
draw poly 2.97 0.825 3.27 1.805
draw poly 3.27 1.575 3.68 1.705
draw polycont 3.04 0.895 3.20 1.055
draw polycont 3.04 1.575 3.20 1.735

# A and B are contacted under their pins, A through a jog across the middle contacts
draw poly 1.585 1.53 2.31 1.83
draw polycont 2.08 1.60 2.24 1.76
draw poly 2.49 1.53 2.79 1.83
draw polycont 2.56 1.60 2.72 1.76

# CO gate, contacted left of the column to keep clear of the S wire
draw poly 4.03 1.19 4.33 1.49
draw polycont 4.10 1.26 4.26 1.42

# inverter contacts: CO, then VSS and VDD shared with the input strips
draw ndiffc 0.175 0.55 0.335 1.05
draw pdiffc 0.175 2.06 0.335 2.81
draw ndiffc 0.685 0.55 0.845 0.71
draw pdiffc 0.685 2.65 0.845 2.81

# input strips: N at the left end of the NAND2 nmos, N and M in the middle, VDD and M at the right
draw ndiffc 1.315 1.06 1.475 1.22
draw pdiffc 1.825 2.65 1.985 2.81
draw ndiffc 1.825 0.55 1.985 0.71
draw pdiffc 2.74 2.65 2.90 2.81
draw pdiffc 2.74 2.14 2.90 2.30

# sum NOR2 contacts: VSS and VDD, S between the nmos, VSS and S at the right
draw ndiffc 3.41 0.55 3.57 0.71
draw pdiffc 3.41 2.65 3.57 2.81
draw ndiffc 3.92 0.55 4.08 1.05
draw ndiffc 4.43 0.55 4.59 0.71
draw pdiffc 4.43 2.06 4.59 2.81

# rails
draw metal1 0 -0.12 $width 0.12
draw metal1 0 3.24 $width 3.48
foreach x {0.635 3.36} {
  draw metal1 $x 0.12 [expr {$x + 0.26}] 0.71
  draw metal1 $x 2.65 [expr {$x + 0.26}] 3.24
}
draw metal1 2.69 2.65 2.95 3.24
draw metal1 4.38 0.12 4.64 0.71

# N: the pmos half from the middle contact, the nmos half from the strip end
draw metal1 1.825 2.14 1.985 2.86
draw metal1 0.895 2.14 1.985 2.30
draw metal1 0.895 1.79 1.155 2.30
draw metal1 0.895 1.06 1.315 1.22
draw metal1 1.315 1.01 1.475 1.27

# M: the nmos half from the middle contact, the pmos half from the strip end
draw metal1 1.825 0.50 1.985 1.055
draw metal1 1.825 0.895 3.25 1.055
draw metal1 2.69 2.14 3.25 2.30
draw metal1 2.99 1.575 3.25 2.30

# inputs
draw metal1 2.015 1.575 2.305 1.90
draw metal1 2.495 1.575 2.785 1.90

# CO from the inverter to its gate, stepping down under the input pins
draw metal1 0.125 0.55 0.385 2.81
draw metal1 0.385 1.45 1.835 1.61
draw metal1 1.655 1.235 1.835 1.61
draw metal1 1.655 1.235 4.31 1.395
draw metal1 4.05 1.235 4.31 1.42

# S runs under the CO contact and up the right side
draw metal1 3.87 0.55 4.20 1.05
draw metal1 3.87 0.89 4.65 1.05
draw metal1 4.49 0.89 4.65 2.0
draw metal1 4.43 1.95 4.665 2.86

pin A 1 input signal 2.015 1.575 2.305 1.785
pin B 2 input signal 2.495 1.575 2.785 1.785
pin S 3 output signal 4.455 1.955 4.665 2.245
pin CO 4 output signal 0.135 1.535 0.345 1.825
pin VDD 5 inout power 0 3.24 $width 3.48
pin VSS 6 inout ground 0 -0.12 $width 0.12

save_cell HA_X1 $width scripts/ha.tcl
quit -noprompt
