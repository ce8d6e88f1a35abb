# magic -dnull -noconsole -rcfile $MAGICRC scripts/dly.tcl, from the top of the project, writes mag/DLY_X1.mag
source scripts/draw.tcl
start_cell DLY_X1

# columns from the left: Y, gate of stage 2, rails, load gate, rails, gate of stage 1, N
set stage_length 0.48
set load_length 0.26
set width 2.88

# positions are rounded to the 5 nm grid, because a sum of floats can fall just short of it
proc offset {x step} {
  format %.3f [expr {$x + $step}]
}

# a contact column is 0.16 um wide and keeps 0.11 um to the gates beside it
set left 0.105
set y_column [offset $left 0.07]
set stage2 [offset $y_column 0.27]
set rail_column1 [offset $stage2 [expr {$stage_length + 0.11}]]
set load [offset $rail_column1 0.27]
set rail_column2 [offset $load [expr {$load_length + 0.11}]]
set stage1 [offset $rail_column2 0.27]
set n_column [offset $stage1 [expr {$stage_length + 0.11}]]
set right [offset $n_column 0.23]

draw nwell -0.24 1.68 [offset $width 0.24] 3.75

# the stages keep 0.42 um of nmos, while the load gate spans the full row between its rail contacts
draw ndiff $left 0.48 $right 0.90
draw ndiff $rail_column1 0.48 [offset $rail_column2 0.16] 1.37
draw pdiff $left 1.99 $right 2.88

foreach {x length} [list $stage2 $stage_length $load $load_length $stage1 $stage_length] {
  draw poly $x 0.30 [offset $x $length] 3.06
}

# N reaches the stage 2 and load gates through a poly bridge over the first rail column
draw poly $stage2 1.50 [offset $load $load_length] 1.86
draw polycont $rail_column1 1.60 [offset $rail_column1 0.16] 1.76

# A is contacted on its own gate below the N wire, centred on the Metal2 column at 2.16
set a_pin 2.16
draw polycont [offset $a_pin -0.08] 1.12 [offset $a_pin 0.08] 1.28

foreach x [list $y_column $rail_column1 $rail_column2 $n_column] {
  draw ndiffc $x 0.55 [offset $x 0.16] 0.83
  draw pdiffc $x 2.06 [offset $x 0.16] 2.81
}

# rails
draw metal1 0 -0.12 $width 0.12
draw metal1 0 3.24 $width 3.48
foreach x [list $rail_column1 $rail_column2] {
  draw metal1 $x 0.12 [offset $x 0.16] 0.88
  draw metal1 $x 2.01 [offset $x 0.16] 3.24
}

# Y and N join their rows down the outer columns
draw metal1 [offset $y_column -0.05] 0.50 [offset $y_column 0.21] 2.86
draw metal1 [offset $n_column -0.05] 0.50 [offset $n_column 0.21] 2.86
draw metal1 [offset $rail_column1 -0.05] 1.60 [offset $n_column 0.16] 1.76

# A
draw metal1 [offset $a_pin -0.185] 1.07 [offset $a_pin 0.105] 1.41

pin A 1 input signal [offset $a_pin -0.105] 1.115 [offset $a_pin 0.105] 1.405
pin Y 2 output signal 0.135 1.535 0.345 1.825
pin VDD 3 inout power 0 3.24 $width 3.48
pin VSS 4 inout ground 0 -0.12 $width 0.12

save_cell DLY_X1 $width scripts/dly.tcl
quit -noprompt
