# magic -dnull -noconsole -rcfile $MAGICRC scripts/buf2.tcl, from the top of the project, writes mag/BUF_X2.mag
source scripts/draw.tcl
start_cell BUF_X2

# gate A of the input inverter left of the two output fingers on N
set gates {0.445 1.155 1.77}
set gate_length 0.13
set width 2.40

draw nwell -0.24 1.68 [expr {$width + 0.24}] 3.75

# one strip per row: N, supply, Y, supply
draw ndiff 0.105 0.48 2.24 1.12
draw pdiff 0.105 1.99 2.24 2.88

foreach x $gates {
  draw poly $x 0.30 [expr {$x + $gate_length}] 3.06
}

# A is contacted low, just clear of the nmos active, with its pad reaching right under the pin
draw poly 0.445 1.19 0.815 1.49
draw polycont 0.585 1.26 0.745 1.42

# N is contacted high on the first output gate, and a poly bar joins the second under Y
draw poly 1.07 1.53 1.90 1.83
draw polycont 1.14 1.60 1.30 1.76

# nmos contacts: N, VSS, Y, VSS
draw ndiffc 0.175 0.55 0.335 1.05
draw ndiffc 0.785 0.55 0.945 0.87
draw ndiffc 1.50 0.55 1.66 1.05
draw ndiffc 2.01 0.55 2.17 1.05

# pmos contacts: N, VDD, Y, VDD
foreach x {0.175 0.785 1.50 2.01} {
  draw pdiffc $x 2.06 [expr {$x + 0.16}] 2.81
}

# rails
draw metal1 0 -0.12 $width 0.12
draw metal1 0 3.24 $width 3.48

# the shared VSS contact holds one cut, so that its strap ends 0.18 below the A pin
draw metal1 0.785 0.12 0.945 0.92
draw metal1 1.96 0.12 2.22 1.10
draw metal1 0.785 2.01 0.945 3.24
draw metal1 1.96 2.01 2.22 3.24

# N up the left side and across the A gate to its contact
draw metal1 0.175 0.50 0.335 2.86
draw metal1 0.175 1.60 1.30 1.76
draw metal1 1.14 1.55 1.30 1.81

# A
draw metal1 0.535 1.155 0.885 1.42

# Y, with the pin bulging right over the second output gate
draw metal1 1.50 0.50 1.66 2.86
draw metal1 1.50 1.535 1.785 1.825

pin A 1 input signal 0.575 1.155 0.865 1.365
pin Y 2 output signal 1.575 1.535 1.785 1.825
pin VDD 3 inout power 0 3.24 $width 3.48
pin VSS 4 inout ground 0 -0.12 $width 0.12

save_cell BUF_X2 $width scripts/buf2.tcl
quit -noprompt
