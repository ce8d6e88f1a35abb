# magic -dnull -noconsole -rcfile $MAGICRC scripts/fill.tcl, from the top of the project, writes mag/FILL.mag
source scripts/draw.tcl
start_cell FILL

draw nwell -0.24 1.68 0.72 3.75

# rails
draw metal1 0 -0.12 0.48 0.12
draw metal1 0 3.24 0.48 3.48

pin VDD 1 inout power 0 3.24 0.48 3.48
pin VSS 2 inout ground 0 -0.12 0.48 0.12

save_cell FILL 0.48 scripts/fill.tcl
quit -noprompt
