# a session over a kit cell whose pins each have three side states
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/char/liberty.tcl

lassign $argv results_path cell lef
set results [read_results $results_path]
set arcs [dict get $results $cell arcs]
if {[llength $arcs] != 4} { error "$cell: [llength $arcs] groups, expected 4" }
foreach arc $arcs {
  set states [dict get $arc states]
  if {[llength $states] != 3} { error "$cell [dict get $arc pin]: [llength $states] side states, expected 3" }
  foreach key {side side_fall} {
    if {[dict get $arc $key] ni $states} { error "$cell [dict get $arc pin]: kept a state outside its group" }
  }
  puts "[dict get $arc pin] to [dict get $arc output]: input rise in [when_of [dict get $arc side]], input fall in [when_of [dict get $arc side_fall]]"
}
library_text ranked tt $results $cell [list $lef]
