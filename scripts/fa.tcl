# magic -dnull -noconsole -rcfile $MAGICRC scripts/fa.tcl, from the top of the project, writes mag/FA_X1.mag
source scripts/draw.tcl
start_cell FA_X1

# every gate column runs through both rows, and each input has its own wire between them
set carry_gates {1.37 A 1.88 B 2.39 CI 2.90 B 3.30 A}
set sum_gates {7.10 A 7.61 B 8.12 CI 8.63 CI 9.11 B 9.51 A}
set wire_bottom {A 1.94 CI 1.60 B 1.26}
set gate_length 0.13

draw nwell -0.24 1.68 12.24 3.75

# active: logic at 0.64 um in both rows, inverters with 0.89 um pmos
draw ndiff 1.03 0.48 3.77 1.12
draw pdiff 1.03 2.24 3.77 2.88
draw ndiff 6.25 0.48 9.98 1.12
draw pdiff 6.25 2.24 9.98 2.88
draw ndiff 4.38 0.48 5.19 1.12
draw pdiff 4.38 1.99 5.19 2.88
draw ndiff 10.62 0.48 11.43 1.12
draw pdiff 10.62 1.99 11.43 2.88

# input gates, each contacted on its own wire
foreach {x name} [concat $carry_gates $sum_gates] {
  draw poly $x 0.30 [expr {$x + $gate_length}] 3.06
  set y [dict get $wire_bottom $name]
  set centre [expr {$x + $gate_length / 2}]
  draw poly [expr {$centre - 0.15}] [expr {$y - 0.07}] [expr {$centre + 0.15}] [expr {$y + 0.23}]
  draw polycont [expr {$centre - 0.08}] $y [expr {$centre + 0.08}] [expr {$y + 0.16}]
}

# COB gate of the sum stage, contacted left of its active through a poly jog
draw poly 6.59 0.30 6.72 3.06
draw poly 5.875 1.19 6.72 1.32
draw poly 5.79 0.82 6.09 1.32
draw polycont 5.86 0.89 6.02 1.05

# COB bridge between the carry stage and the CO inverter, tied to its gate by poly
draw poly 4.015 0.82 4.145 2.54
draw poly 3.93 0.82 4.23 1.12
draw poly 3.93 2.24 4.23 2.54
draw polycont 4.00 0.89 4.16 1.05
draw polycont 4.00 2.31 4.16 2.47
draw poly 4.72 0.30 4.85 3.06
draw poly 4.015 1.58 4.85 1.71

# CO bridge, joining the inverter outputs below the input wires
draw poly 5.345 0.48 5.475 2.54
draw poly 5.26 0.48 5.56 0.78
draw poly 5.26 2.24 5.56 2.54
draw polycont 5.33 0.55 5.49 0.71
draw polycont 5.33 2.31 5.49 2.47

# SB bridge, tied to the S inverter gate
draw poly 10.215 0.82 10.345 2.54
draw poly 10.13 0.82 10.43 1.12
draw poly 10.13 2.24 10.43 2.54
draw polycont 10.20 0.89 10.36 1.05
draw polycont 10.20 2.31 10.36 2.47
draw poly 10.96 0.30 11.09 3.06
draw poly 10.215 1.58 11.09 1.71

# carry contacts: x1, VDD, x1, COB, VDD and y1, VSS, y1, COB, VSS
foreach x {1.10 2.12 2.63} {
  draw pdiffc $x 2.31 [expr {$x + 0.16}] 2.47
  draw ndiffc $x 0.89 [expr {$x + 0.16}] 1.05
}
foreach x {1.61 3.54} {
  draw pdiffc $x 2.65 [expr {$x + 0.16}] 2.81
  draw ndiffc $x 0.55 [expr {$x + 0.16}] 0.71
}

# sum contacts: VDD, x3, SB, x3, SB, VDD and VSS, y3, SB, y3, SB, VSS
foreach x {6.83 7.85} {
  draw pdiffc $x 2.31 [expr {$x + 0.16}] 2.47
  draw ndiffc $x 0.89 [expr {$x + 0.16}] 1.05
}
foreach x {6.32 7.34 9.75} {
  draw pdiffc $x 2.65 [expr {$x + 0.16}] 2.81
  draw ndiffc $x 0.55 [expr {$x + 0.16}] 0.71
}
draw pdiffc 8.36 2.31 8.52 2.81
draw ndiffc 8.36 0.55 8.52 1.05

# inverter contacts
draw pdiffc 4.45 2.31 4.61 2.81
draw ndiffc 4.45 0.55 4.61 0.71
draw pdiffc 4.96 2.31 5.12 2.81
draw ndiffc 4.96 0.55 5.12 0.71
draw pdiffc 10.69 2.31 10.85 2.81
draw ndiffc 10.69 0.55 10.85 1.05
draw pdiffc 11.20 2.31 11.36 2.81
draw ndiffc 11.20 0.55 11.36 1.05

# rails
draw metal1 0 -0.12 12.00 0.12
draw metal1 0 3.24 12.00 3.48
foreach x {1.56 3.49 6.27 9.70} {
  draw metal1 $x 2.65 [expr {$x + 0.26}] 3.24
  draw metal1 $x 0.12 [expr {$x + 0.26}] 0.71
}
draw metal1 4.40 2.31 4.66 3.24
draw metal1 4.40 0.12 4.66 0.71
draw metal1 10.64 2.31 10.90 3.24
draw metal1 10.64 0.12 10.90 1.05

# parallel-node straps
draw metal1 1.05 2.31 2.33 2.47
draw metal1 1.05 0.89 2.33 1.05
draw metal1 6.78 2.31 8.06 2.47
draw metal1 6.78 0.89 8.06 1.05

# inputs
draw metal1 0.575 1.94 9.705 2.10
draw metal1 0.575 1.995 0.865 2.205
draw metal1 0.095 1.60 8.825 1.76
draw metal1 0.095 1.575 0.385 1.785
draw metal1 0.575 1.26 9.305 1.42
draw metal1 0.575 1.155 0.865 1.365

# COB to its bridge in both rows
draw metal1 2.58 2.31 4.21 2.47
draw metal1 2.58 0.89 4.21 1.05

# COB on to the sum stage, the only metal to its COB gates
draw metal1 4.21 0.89 6.07 1.05

# SB straps and its bridge
draw metal1 7.29 2.65 8.57 2.81
draw metal1 7.29 0.55 8.57 0.71
draw metal1 8.31 2.31 8.57 2.81
draw metal1 8.31 0.55 8.57 1.05
draw metal1 8.31 2.31 10.41 2.47
draw metal1 8.31 0.89 10.41 1.05

# outputs
draw metal1 4.91 2.31 5.17 2.81
draw metal1 4.91 2.31 5.54 2.47
draw metal1 4.91 0.55 5.54 0.71
draw metal1 11.15 0.55 11.41 2.81

pin A 1 input signal 0.575 1.995 0.865 2.205
pin B 2 input signal 0.575 1.155 0.865 1.365
pin CI 3 input signal 0.095 1.575 0.385 1.785
pin S 4 output signal 11.175 1.535 11.385 1.825
pin CO 5 output signal 4.935 2.375 5.145 2.665
pin VDD 6 inout power 0 3.24 12.00 3.48
pin VSS 7 inout ground 0 -0.12 12.00 0.12

save_cell FA_X1 12.00 scripts/fa.tcl
quit -noprompt
