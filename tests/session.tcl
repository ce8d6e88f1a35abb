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

# the arcs of a cell as timing groups, one for each pin, sense and when; a slow group may hold an arc
# for each of its candidates
proc groups_of {arcs} {
  set groups [dict create]
  foreach arc $arcs { dict lappend groups [list [dict get $arc pin] [dict get $arc sense] [dict get $arc when]] $arc }
  return $groups
}

# a unate pin: one group, tables from states of its own
set groups [groups_of [dict get $results sg13g2_a22oi_1 arcs]]
if {[dict size $groups] != 4} { fail "sg13g2_a22oi_1: [dict size $groups] groups, expected 4" }
dict for {key arcs} $groups {
  lassign $key pin sense when
  foreach arc $arcs {
    set states [dict get $arc states]
    if {[llength $states] != 3} { fail "sg13g2_a22oi_1 $pin: [llength $states] side states, expected 3" }
    foreach edge {side side_fall} {
      if {[dict get $arc $edge] ni $states} { fail "sg13g2_a22oi_1 $pin: kept a state outside its group" }
    }
    if {$when ne ""} { fail "sg13g2_a22oi_1 $pin: a unate arc with a when" }
    puts "sg13g2_a22oi_1 $pin: input rise in [when_of [dict get $arc side]], input fall in [when_of [dict get $arc side_fall]]"
  }
}

# both senses: a slow and a fast group for each, with disjoint whens
set groups [groups_of [dict get $results XOR3_TEST arcs]]
if {[dict size $groups] != 12} { fail "XOR3_TEST: [dict size $groups] groups, expected 12" }
foreach pin {A B C} {
  foreach sense {positive_unate negative_unate} {
    set pair [dict filter $groups script {key arcs} { expr {[lindex $key 0] eq $pin && [lindex $key 1] eq $sense} }]
    if {[dict size $pair] != 2} { fail "XOR3_TEST $pin $sense: [dict size $pair] groups, expected 2" }
    lassign [dict values $pair] slow fast
    if {[llength $fast] != 1 || [llength [dict get [lindex $fast 0] states]] != 1
        || [dict get [lindex $fast 0] states] in [dict get [lindex $slow 0] states]} {
      fail "XOR3_TEST $pin $sense: the fast state is not in a group of its own"
    }
    # ranked by the sum of both edges at the ranking points, so one edge alone may go the other way;
    # the slow group's entries are the largest of its arcs
    set sums {}
    foreach arcs [list $slow $fast] {
      set sum 0.0
      foreach point $rank_points {
        lassign $point i j
        foreach table {cell_rise cell_fall} {
          set sum [expr {$sum + [max_of [lmap arc $arcs { dict get $arc table $table $i $j }]]}]
        }
      }
      lappend sums $sum
    }
    lassign $sums slow_sum fast_sum
    if {$fast_sum > $slow_sum} {
      fail "XOR3_TEST $pin $sense: the fast group is slower ($fast_sum against $slow_sum ns)"
    }
    puts "XOR3_TEST $pin $sense: [dict get [lindex $slow 0] when] [format %.1f [expr {$slow_sum * 1000}]] ps in [llength $slow] arcs, [dict get [lindex $fast 0] when] [format %.1f [expr {$fast_sum * 1000}]] ps summed"
  }
}

dict set results "" [dict create corner tt simulator ngspice]
library_text ranked tt $results {sg13g2_a22oi_1 XOR3_TEST} [list $kit_lef $work/XOR3_TEST.lef]
