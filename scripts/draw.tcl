# drawing helpers for the cell scripts, which Magic runs from the top of the project
proc start_cell {cell} {
  drc off
  snap internal
  cellname rename (UNNAMED) $cell
  load $cell
}

proc draw {type x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $type
}

proc pin {name index class use x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c metal1
  port make $index
  port $name class $class
  port $name use $use
}

proc save_cell {cell width script} {
  property FIXED_BBOX "0 0 $width 3.36"
  property written_by $script
  select top cell
  save mag/$cell
}
