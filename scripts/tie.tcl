# magic -dnull -noconsole -rcfile $MAGICRC scripts/tie.tcl, from the top of the project, writes mag/TIE.mag
source scripts/draw.tcl
start_cell TIE

# both gates run across their strips, because a vertical gate with a contact on each side needs
# three sites, and each leaves its strip on the side away from the other to reach its contact
set width 0.96

draw nwell -0.24 1.68 [expr {$width + 0.24}] 3.75

# active: VSS, HI gate, LO from the bottom up, and HI, LO gate, VDD
draw ndiff 0.29 0.48 0.59 1.29
draw pdiff 0.27 1.99 0.57 2.80

# HI gate, up the left side to its contact
draw poly 0.09 0.82 0.77 0.95
draw poly 0.09 0.82 0.22 1.66
draw poly 0.09 1.36 0.39 1.66
draw polycont 0.16 1.43 0.32 1.59

# LO gate, down the right side to its contact
draw poly 0.09 2.33 0.87 2.46
draw poly 0.74 1.53 0.87 2.46
draw poly 0.57 1.53 0.87 1.83
draw polycont 0.64 1.60 0.80 1.76

# diffusion contacts
draw ndiffc 0.36 0.55 0.52 0.71
draw ndiffc 0.36 1.06 0.52 1.22
draw pdiffc 0.34 2.06 0.50 2.22
draw pdiffc 0.34 2.57 0.50 2.73

# rails
draw metal1 0 -0.12 $width 0.12
draw metal1 0 3.24 $width 3.48
draw metal1 0.31 0.12 0.57 0.71
draw metal1 0.29 2.57 0.55 3.24

# HI from the pmos drain down to the nmos gate
draw metal1 0.11 2.01 0.50 2.27
draw metal1 0.11 1.43 0.37 2.27

# LO from the nmos drain up to the pmos gate
draw metal1 0.31 1.06 0.85 1.22
draw metal1 0.59 1.06 0.85 1.825

pin HI 1 output signal 0.135 1.535 0.345 1.825
pin LO 2 output signal 0.615 1.535 0.825 1.825
pin VDD 3 inout power 0 3.24 $width 3.48
pin VSS 4 inout ground 0 -0.12 $width 0.12

save_cell TIE $width scripts/tie.tcl
quit -noprompt
