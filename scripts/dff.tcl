# magic -dnull -noconsole -rcfile $MAGICRC scripts/dff.tcl, from the top of the project, writes mag/DFF_X1.mag
source scripts/draw.tcl
start_cell DFF_X1

draw nwell -0.24 1.68 9.84 3.75

# active: clock inverters, master strip, slave strip, output inverters
draw ndiff 0.105 0.48 1.425 0.90
draw pdiff 0.105 2.24 1.425 2.88
draw ndiff 1.85 0.48 4.755 0.78
draw pdiff 1.85 2.58 4.755 2.88
draw ndiff 4.98 0.48 7.89 0.78
draw pdiff 4.98 2.58 7.89 2.88
draw ndiff 8.10 0.48 9.42 1.12
draw pdiff 8.10 1.99 9.42 2.88

# gates that run through both rows: CLK, CN, D, M, MB, M, SB, S, S, Q
foreach x {0.445 0.955 2.19 3.775 4.285 5.32 6.91 7.42 8.44 8.95} {
  draw poly $x 0.30 [expr {$x + 0.13}] 3.06
}

# clocked gates, split between the rows
foreach x {2.585 3.375 5.72} {
  draw poly $x 1.87 [expr {$x + 0.13}] 3.06
  draw poly $x 0.30 [expr {$x + 0.13}] 1.49
}
draw poly 6.51 1.955 6.64 3.06
draw poly 6.51 0.30 6.64 1.49

# gate contacts, each with its pad
proc gate_contact {x y} {
  draw poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
  draw polycont $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# CLK, and CN on its wire
gate_contact 0.53 1.94
gate_contact 0.94 1.26

# D, below the clock wires
gate_contact 2.09 0.92

# clocked gates on the clock wires
foreach x {2.57 3.36 5.705} {
  gate_contact $x 1.94
  gate_contact $x 1.26
}
gate_contact 6.495 1.26

# latch gates beside a clocked gate have their pads moved off the gate, away from the clock pads
gate_contact 3.845 1.60
foreach y {0.92 1.60 2.28} {
  gate_contact 5.22 $y
}
gate_contact 6.98 1.60

# MB and S gates of the forward inverters, and Q into the QN inverter
gate_contact 4.27 2.28
gate_contact 4.27 0.92
gate_contact 7.405 2.28
gate_contact 7.405 0.92
gate_contact 8.85 1.60

# CP from the clock inverters crosses the CN wire on a poly jumper
draw poly 1.595 0.85 1.725 2.17
gate_contact 1.58 0.92
gate_contact 1.58 1.94

# master crossing: CN turns from the nmos to the pmos gate in poly, CP in metal
draw poly 2.70 1.275 3.11 1.405
draw poly 2.98 1.275 3.11 2.085
draw poly 2.98 1.955 3.505 2.085

# slave crossing: CP turns from the nmos to the pmos gate in poly
draw poly 5.85 1.275 6.245 1.405
draw poly 6.115 1.275 6.245 2.085
draw poly 6.115 1.955 6.64 2.085

# S leaves the slave strip in poly under the SB and Q straps
draw poly 7.55 1.35 8.44 1.48

# diffusion contacts: CN, supply, CP in the clock inverters
foreach x {0.175 0.685 1.195} {
  draw ndiffc $x 0.55 [expr {$x + 0.16}] 0.71
}
draw pdiffc 0.175 2.31 0.335 2.81
draw pdiffc 0.685 2.65 0.845 2.81
draw pdiffc 1.195 2.31 1.355 2.81

# supply, MB, supply, M in the master strip and supply, S, supply, SB in the slave strip
foreach x {1.92 2.965 4.015 4.525 5.05 6.10 7.15 7.66} {
  draw ndiffc $x 0.55 [expr {$x + 0.16}] 0.71
  draw pdiffc $x 2.65 [expr {$x + 0.16}] 2.81
}

# Q, supply, QN in the output inverters
foreach x {8.17 8.68 9.19} {
  draw ndiffc $x 0.55 [expr {$x + 0.16}] 1.05
  draw pdiffc $x 2.31 [expr {$x + 0.16}] 2.81
}

# rails and supply straps
draw metal1 0 -0.12 9.60 0.12
draw metal1 0 3.24 9.60 3.48
foreach x {0.635 1.87 3.965 5.00 7.10} {
  draw metal1 $x 0.12 [expr {$x + 0.26}] 0.71
  draw metal1 $x 2.65 [expr {$x + 0.26}] 3.24
}
draw metal1 8.63 0.12 8.89 1.05
draw metal1 8.63 2.31 8.89 3.24

# CLK
draw metal1 0.53 1.89 0.865 2.205

# CN: strap, then the lower wire to the master crossing
draw metal1 0.175 0.50 0.335 2.86
draw metal1 0.175 1.26 2.78 1.42

# CP: both rows to the jumper, then the upper wire to the master crossing
draw metal1 1.195 0.50 1.355 1.08
draw metal1 1.195 0.92 1.79 1.08
draw metal1 1.195 1.94 1.355 2.86
draw metal1 1.195 1.94 3.125 2.10

# D
draw metal1 2.04 0.92 2.785 1.08
draw metal1 2.495 0.735 2.785 0.945

# master crossing, after which CN is the upper wire and CP the lower one
draw metal1 2.965 1.26 3.125 2.10
draw metal1 2.965 1.26 5.915 1.42
draw metal1 3.31 1.94 6.26 2.10

# slave crossing, CN down to its nmos gate
draw metal1 6.10 1.26 6.26 2.10
draw metal1 6.10 1.26 6.705 1.42

# MB to its forward inverter, above and below the clock wires
draw metal1 2.965 2.28 3.125 2.86
draw metal1 2.965 2.28 4.48 2.44
draw metal1 2.965 0.50 3.125 1.08
draw metal1 2.965 0.92 4.48 1.08

# M: both rows to the slave's M gate, which joins them, then back to the master's
draw metal1 4.475 2.65 4.82 2.81
draw metal1 4.66 2.28 4.82 2.81
draw metal1 4.66 2.28 5.43 2.44
draw metal1 4.475 0.55 4.82 0.71
draw metal1 4.66 0.55 4.82 1.08
draw metal1 4.66 0.92 5.43 1.08
draw metal1 3.795 1.60 5.43 1.76

# S to the slave's forward inverter
draw metal1 6.10 2.28 6.26 2.86
draw metal1 6.10 2.28 7.615 2.44
draw metal1 6.10 0.50 6.26 1.08
draw metal1 6.10 0.92 7.615 1.08

# SB: strap beside its contacts, back to the feedback gate
draw metal1 7.61 2.65 7.955 2.81
draw metal1 7.795 0.55 7.955 2.81
draw metal1 7.61 0.55 7.955 0.71
draw metal1 6.93 1.60 7.955 1.76

# Q, and on to the QN inverter
draw metal1 8.17 0.50 8.33 2.86
draw metal1 8.17 1.60 9.01 1.76
draw metal1 8.85 1.55 9.01 1.81
draw metal1 8.255 1.575 8.545 1.785

# QN
draw metal1 9.19 0.50 9.35 2.86
draw metal1 9.255 1.535 9.465 1.825

pin D 1 input signal 2.495 0.735 2.785 0.945
pin CLK 2 input signal 0.575 1.995 0.865 2.205
pin Q 3 output signal 8.255 1.575 8.545 1.785
pin QN 4 output signal 9.255 1.535 9.465 1.825
pin VDD 5 inout power 0 3.24 9.60 3.48
pin VSS 6 inout ground 0 -0.12 9.60 0.12

save_cell DFF_X1 9.60 scripts/dff.tcl
quit -noprompt
