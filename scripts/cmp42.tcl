# magic -dnull -noconsole -rcfile $MAGICRC scripts/cmp42.tcl, from the top of the project, writes mag/CMP42_X1.mag
source scripts/draw.tcl
load mag/FA_X1
start_cell CMP42_X1_placed

# adder a on X1, X2 and X3, adder b on its sum, X4 and CIN
# adder b overlaps adder a by one site, which leaves 0.205 um of Metal1 between its CI wire and the S strip of adder a
foreach x {0 11.52} {
  getcell FA_X1 child 0 0 parent ${x}um 0um
}

# inner sum from S of adder a to A of adder b
draw via1 11.18 2.00 11.38 2.20
draw via1 12.14 2.00 12.34 2.20
draw metal2 11.13 1.995 12.39 2.205

# the subcells' own labels are dropped, and the pins below are the only labels of the cell
flatten -nolabels CMP42_X1
load CMP42_X1
cellname delete CMP42_X1_placed

pin X1 1 input signal 0.575 1.995 0.865 2.205
pin X2 2 input signal 0.575 1.155 0.865 1.365
pin X3 3 input signal 0.095 1.575 0.385 1.785
pin X4 4 input signal 12.095 1.155 12.385 1.365
pin CIN 5 input signal 11.615 1.575 11.905 1.785
pin SUM 6 output signal 22.695 1.535 22.905 1.825
pin CARRY 7 output signal 16.455 2.375 16.665 2.665
pin COUT 8 output signal 4.935 2.375 5.145 2.665
pin VDD 9 inout power 0 3.24 23.52 3.48
pin VSS 10 inout ground 0 -0.12 23.52 0.12

save_cell CMP42_X1 23.52 scripts/cmp42.tcl
quit -noprompt
