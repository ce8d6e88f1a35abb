# instances of the cells in DONT_TOUCH_LIST keep their place in the netlist, because the
# resizer would otherwise remove buffers and delay cells that the design asks for. Later global
# connections skip an instance that is not to be touched, so the supplies are joined first.
source $::env(RETALLY_HOME)/template/template.tcl
add_global_connection -net $power_net -pin_pattern "^${power_net}\$" -power
add_global_connection -net $ground_net -pin_pattern "^${ground_net}\$" -ground
global_connect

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
