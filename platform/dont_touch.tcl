# instances of the cells in DONT_TOUCH_LIST keep their place in the netlist, because the
# resizer would otherwise remove buffers and delay cells that the design asks for
set masters {}
set handle [open $::env(DONT_TOUCH_LIST)]
foreach line [split [read $handle] \n] {
  set name [string trim [lindex [split $line #] 0]]
  if {$name ne ""} { lappend masters $name }
}
close $handle

set kept 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $masters [[$instance getMaster] getName]] >= 0} {
    set_dont_touch [get_cells [$instance getName]]
    incr kept
  }
}
puts "dont_touch: $kept instances of [join $masters {, }]"
