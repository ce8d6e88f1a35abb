# sessions over cells whose pins have several side states: the kit's sg13g2_a22oi_1, and two of
# the kit's sg13g2_xor2_1 in series as a three-input xor whose pins drive the output with both senses
set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 tests
source $root/scripts/char/session.tcl
source $root/scripts/char/liberty.tcl
dict set kit_table XOR3_TEST {
  function "Y = A ^ B ^ C" footprint xor3 drive 8
  inputs {A B C} outputs {Y {A ^ B ^ C}}
}

set work [file normalize [lindex $argv 0]]
set kit_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
file delete -force $work
file mkdir $work/netlists
file copy $root/build/extracted/sg13g2_a22oi_1.spice $work/netlists/
write_file $work/netlists/XOR3_TEST.spice "[read_file $root/build/extracted/sg13g2_xor2_1.spice]
.subckt XOR3_TEST A B C Y VDD VSS
x1 n A B VDD VSS sg13g2_xor2_1
x2 Y n C VDD VSS sg13g2_xor2_1
.ends XOR3_TEST
"
write_file $work/XOR3_TEST.lef "MACRO XOR3_TEST\n  SIZE 4.8 BY 3.78 ;\nEND XOR3_TEST\n"

set plan [write_session tt {sg13g2_a22oi_1 XOR3_TEST} $work/netlists $work/run]
cd $work/run
puts "session: [run_session .] s"
set text [read_file session.out]
set results [reduce $plan [read_measures $text [expected_keys $plan $text]]]

proc fail {message} { puts stderr $message; exit 1 }

# a unate pin: one group, tables from states of its own
set arcs [dict get $results sg13g2_a22oi_1 arcs]
if {[llength $arcs] != 4} { fail "sg13g2_a22oi_1: [llength $arcs] groups, expected 4" }
foreach arc $arcs {
  set states [dict get $arc states]
  if {[llength $states] != 3} { fail "sg13g2_a22oi_1 [dict get $arc pin]: [llength $states] side states, expected 3" }
  foreach key {side side_fall} {
    if {[dict get $arc $key] ni $states} { fail "sg13g2_a22oi_1 [dict get $arc pin]: kept a state outside its group" }
  }
  if {[dict get $arc when] ne ""} { fail "sg13g2_a22oi_1 [dict get $arc pin]: a unate arc with a when" }
  puts "sg13g2_a22oi_1 [dict get $arc pin]: input rise in [when_of [dict get $arc side]], input fall in [when_of [dict get $arc side_fall]]"
}

# both senses: a slow and a fast group for each, with disjoint whens
set arcs [dict get $results XOR3_TEST arcs]
if {[llength $arcs] != 12} { fail "XOR3_TEST: [llength $arcs] groups, expected 12" }
foreach pin {A B C} {
  foreach sense {positive_unate negative_unate} {
    set pair [lmap arc $arcs {
      if {[dict get $arc pin] ne $pin || [dict get $arc sense] ne $sense} continue
      set arc
    }]
    if {[llength $pair] != 2} { fail "XOR3_TEST $pin $sense: [llength $pair] groups, expected 2" }
    lassign $pair slow fast
    if {[llength [dict get $fast states]] != 1 || [dict get $fast states] in [dict get $slow states]} {
      fail "XOR3_TEST $pin $sense: the fast state is not in a group of its own"
    }
    # ranked by the sum of both edges at the ranking points, so one edge alone may go the other way
    set sums {}
    foreach arc [list $slow $fast] {
      set sum 0.0
      foreach point $rank_points {
        lassign $point i j
        set sum [expr {$sum + [dict get $arc table cell_rise $i $j] + [dict get $arc table cell_fall $i $j]}]
      }
      lappend sums $sum
    }
    lassign $sums slow_sum fast_sum
    if {$fast_sum > $slow_sum} {
      fail "XOR3_TEST $pin $sense: the fast group is slower ($fast_sum against $slow_sum ns)"
    }
    puts "XOR3_TEST $pin $sense: [dict get $slow when] [format %.1f [expr {$slow_sum * 1000}]] ps, [dict get $fast when] [format %.1f [expr {$fast_sum * 1000}]] ps summed"
  }
}

dict set results "" [dict create corner tt simulator ngspice]
library_text ranked tt $results {sg13g2_a22oi_1 XOR3_TEST} [list $kit_lef $work/XOR3_TEST.lef]
