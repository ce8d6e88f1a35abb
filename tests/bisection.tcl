# one setup search of DFF_X1 at tt against the session's own, and the same search on a circuit
# that cannot converge, which must stop the reader
set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 tests
source $root/scripts/char/session.tcl
source $root/scripts/char/liberty.tcl

lassign $argv work results_path
set work [file normalize $work]
file delete -force $work
file mkdir $work
set cell DFF_X1
set corner [corner_info tt]
set vdd [dict get $corner vdd]
set netlist $root/build/extracted/$cell.spice
set results [read_results $results_path]
set flop [ff_info $cell]
set outputs [dict get $flop polarity]
set slew [lindex [constraint_index] 0]
set expected_limit [dict get $results $cell searches setup rise 0 0]

# the settled clock to Q at the search's clock slew, which is the tables' first slew, and 1 fF
if {$slew != [lindex [slew_index] 0]} { error "the first constraint slew is not the tables' first slew" }
foreach arc [dict get $results $cell arcs] {
  if {[dict get $arc output] eq "Q"} { set reference [format %.6g [expr {[dict get $arc table cell_rise 0 0] * 1e-9}]] }
}

proc search {name extra} {
  global work cell corner netlist flop reference vdd outputs slew
  set run $work/$name
  file mkdir $run
  set lines [ff_circuit $cell $corner $netlist [subckt_ports $netlist $cell]]
  set lines [linsert $lines end-1 {*}$extra]
  write_file $run/$cell.cir "[join $lines \n]\n"
  set plan [ff_search_plan $cell $corner setup rise $slew $slew]
  set id $cell.setup.rise.0.0
  set start [bracket_start seed $plan {}]
  set count 0
  set body [ff_step_lines $cell $corner $flop $plan $id "\$ref_0_1" count]
  set deck [list "* bisection test" .control "pre_set num_threads=1" \
    "pre_osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" \
    "source $cell.cir" "set ref_0_1 = \"$reference\"" {*}[search_lines $id $start "" lim_test $body] .endc .end]
  write_file $run/session.sp "[join $deck \n]\n"
  cd $run
  catch { exec ngspice -b session.sp >& session.out }
  set text [read_file session.out]
  set values [read_measures $text [search_keys $id [dict keys $outputs] [printed $text $id.steps]]]
  set limit [search_replay $values $id $start "" [list ff_judge $values $id $plan $outputs $vdd $reference]]
  expr {$limit * $::search_unit}
}

set failed 0
set limit [search clean {}]
if {abs($limit - $expected_limit) > 1e-6} {
  puts "FAIL the search gives [format %.6f $limit] ns, the session [format %.6f $expected_limit] ns"
  incr failed
} else {
  puts "pass the search repeats the session's setup of [format %.2f [expr {$limit * 1000}]] ps"
}

# deliberate test bug in a copy of the circuit: a current that grows with the cube of Q's swing
# once the clock has risen, which no time step can follow
if {[catch {search stuck {"bstuck out_Q 0 i = 1e9*(v(out_Q)-0.3)^3*(time>0.9n)"}} message]} {
  puts "pass a search that does not converge stops the reader: [lindex [split $message \n] 0]"
} else {
  puts "FAIL a search that does not converge returned $message"
  incr failed
}
exit [expr {$failed > 0}]
