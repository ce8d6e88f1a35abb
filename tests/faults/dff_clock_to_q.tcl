# deliberate test bug: halves every cell_rise and cell_fall entry of DFF_X1's clock-to-output arcs
# in the built Liberty at tt and ss, so that the Liberty promises half the delay of the transistors
# and signoff's arcs check must fail
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/scripts/char/lib.tcl

proc halve_tables {text cell} {
  set lines [split $text \n]
  set inside_cell 0
  set inside_arc 0
  set inside_table 0
  set halved 0
  set result {}
  foreach line $lines {
    if {[regexp {^\s*cell \((\S+)\) \{} $line -> name]} { set inside_cell [expr {$name eq $cell}] }
    if {$inside_cell && [regexp {^\s*timing \(\) \{} $line]} { set inside_arc 0 }
    if {$inside_cell && [regexp {timing_type : rising_edge;} $line]} { set inside_arc 1 }
    if {$inside_cell && $inside_arc && [regexp {^\s*cell_(rise|fall) \(} $line]} { set inside_table 1 }
    if {$inside_table && [regexp {^(\s*)"([^"]*)"(.*)$} $line -> indent row rest]} {
      set row [join [lmap value [split $row ,] { format %.6g [expr {[string trim $value] / 2.0}] }] ", "]
      set line "$indent\"$row\"$rest"
      incr halved
    }
    if {$inside_table && [regexp {\);} $line]} { set inside_table 0 }
    lappend result $line
  }
  if {$halved == 0} { error "no clock-to-output delay table of $cell found" }
  list [join $result \n] $halved
}

foreach path [glob -nocomplain $root/build/lib/retally_*.lib] {
  lassign [halve_tables [read_file $path] DFF_X1] text rows
  write_file $path $text
  puts "halved $rows rows of DFF_X1's clock-to-output delays in $path"
}
if {![info exists rows]} { error "no built Liberty under $root/build/lib" }
