# flip-flops: clock-to-output tables, setup, hold and pulse width by bisection, pin energies, leakage per state

# steps of every bisection, over 256 units of its range
set search_steps 8

# a step fails once the output crosses later than this share above its settled clock-to-output delay
set push_out 0.10

proc is_sequential {cell} { dict exists [cell_info $cell] ff }

# clock and data pins, and each output's polarity to the stored state
proc ff_info {cell} {
  set info [cell_info $cell]
  set ff [dict get $info ff]
  set polarity [dict create]
  foreach {output function} [dict get $info outputs] {
    if {$function eq [dict get $ff state]} {
      dict set polarity $output 1
    } elseif {$function eq [dict get $ff inverse]} {
      dict set polarity $output 0
    } else {
      error "$cell output $output is '$function', neither [dict get $ff state] nor [dict get $ff inverse]"
    }
  }
  if {[lsort [dict get $info inputs]] ne [lsort [list [dict get $ff clock] [dict get $ff data]]]} {
    error "$cell inputs [dict get $info inputs] are not its clock and data pins"
  }
  set tied [expr {[dict exists $ff tied] ? [dict get $ff tied] : {}}]
  dict create clock [dict get $ff clock] data [dict get $ff data] polarity $polarity tied $tied
}

proc ramp_of {slew} { expr {$slew / 0.6} }

# time for an output to settle through a load, and for a latch to settle inside the cell, in ns
proc ff_settle {cell corner load} {
  set drive [dict get [cell_info $cell] drive]
  set slow [dict get $corner slow]
  expr {10 * $drive * $slow * ($load + 0.005) + 0.3 * $slow + 0.2}
}

proc ff_inner {corner} { expr {0.3 * [dict get $corner slow]} }

proc ff_step {cell corner load} {
  set drive [dict get [cell_info $cell] drive]
  expr {max(0.0005, $drive * [dict get $corner slow] * ($load + 0.005) / 10)}
}

# a piecewise-linear source from its start level and edges {50 % time, full ramp, level}, levels 0 or 1
proc pwl_text {vdd start edges} {
  set level [format %.6g [expr {$start * $vdd}]]
  set points [list 0 $level]
  set last 0.0
  foreach edge $edges {
    lassign $edge time ramp next
    set begin [expr {$time - $ramp / 2}]
    if {$begin < $last} { error "edges overlap at [format %.4g $time] ns" }
    set next [format %.6g [expr {$next * $vdd}]]
    lappend points [ns $begin] $level [ns [expr {$time + $ramp / 2}]] $next
    set last [expr {$time + $ramp / 2}]
    set level $next
  }
  join $points
}

proc ff_circuit {cell corner netlist ports} {
  set flop [ff_info $cell]
  set lines [deck_header "retally $cell clocked" $corner [list $netlist]]
  lappend lines "vdd vdd 0 {vdd}" "vclk clk 0 pwl(0 0 1n 0)" "vd d 0 pwl(0 0 1n 0)"
  set map [dict create [dict get $flop clock] clk [dict get $flop data] d]
  dict for {pin level} [dict get $flop tied] { dict set map $pin [expr {$level ? "vdd" : "0"}] }
  foreach output [dict keys [dict get $flop polarity]] {
    dict set map $output out_$output
    lappend lines "cload_$output out_$output 0 [lindex [load_index] 0]p"
  }
  lappend lines "xdut [cell_nodes $cell $ports $map] $cell" .end
}

proc ff_loads {flop output load} {
  set lines {}
  foreach other [dict keys [dict get $flop polarity]] {
    set value [expr {$other eq $output ? $load : [lindex [load_index] 0]}]
    lappend lines "alter cload_$other [format %.6gf [expr {$value * 1000}]]"
  }
  return $lines
}

proc ff_measure {key measure countVar} {
  upvar $countVar count
  list "meas tran m[incr count] $measure" "echo \"@m $key \$&m$count\""
}

proc ff_edge_measures {output time ramp out_edge vdd} {
  set half [expr {$vdd / 2}]
  set td "td=[ns [expr {$time - $ramp / 2}]]"
  set delay "trig v(clk) val=$half rise=1 $td targ v(out_$output) val=$half $out_edge=1 $td"
  if {$out_edge eq "rise"} {
    set slew "trig v(out_$output) val=[expr {0.2 * $vdd}] rise=1 $td targ v(out_$output) val=[expr {0.8 * $vdd}] rise=1 $td"
  } else {
    set slew "trig v(out_$output) val=[expr {0.8 * $vdd}] fall=1 $td targ v(out_$output) val=[expr {0.2 * $vdd}] fall=1 $td"
  }
  list $delay $slew
}

# clock-to-output table run: the clock loads 0, then captures 1 at t1 and 0 at t2
proc ff_table_plan {cell corner output j k} {
  set slews [slew_index]
  set r0 [ramp_of [lindex $slews 0]]
  set rc [ramp_of [lindex $slews $j]]
  set load [lindex [load_index] $k]
  set settle [ff_settle $cell $corner $load]
  set inner [ff_inner $corner]
  set start [expr {0.05 + $r0 / 2}]
  set fall1 [expr {$start + $r0 + $settle}]
  set data1 [expr {$start + $r0 + $inner}]
  set t1 [expr {max($fall1, $data1) + $r0 / 2 + $inner + $rc / 2}]
  set fall2 [expr {$t1 + $rc / 2 + $settle + $r0 / 2}]
  set data2 [expr {$fall2 + $r0}]
  set t2 [expr {$data2 + $r0 / 2 + $inner + $rc / 2}]
  set stop [expr {$t2 + $rc / 2 + $settle}]
  dict create t1 $t1 t2 $t2 fall2 $fall2 stop $stop rc $rc r0 $r0 load $load \
    clock [list [list $start $r0 1] [list $fall1 $r0 0] [list $t1 $rc 1] [list $fall2 $r0 0] [list $t2 $rc 1]] \
    data [list [list $data1 $r0 1] [list $data2 $r0 0]] step [ff_step $cell $corner $load]
}

proc ff_table_lines {cell corner flop output j k key countVar} {
  upvar $countVar count
  set vdd [dict get $corner vdd]
  set plan [ff_table_plan $cell $corner $output $j $k]
  dict with plan {}
  set lines [ff_loads $flop $output $load]
  lappend lines "alter @vclk\[pwl\] = \[ [pwl_text $vdd 0 $clock] \]" "alter @vd\[pwl\] = \[ [pwl_text $vdd 0 $data] \]"
  lappend lines "tran [ns $step] [ns $stop]"
  set positive [dict get $flop polarity $output]
  foreach time [list $t1 $t2] captured {1 0} name {1 2} {
    set out_edge [expr {$captured == $positive ? "rise" : "fall"}]
    lassign [ff_edge_measures $output $time $rc $out_edge $vdd] delay slew
    lappend lines {*}[ff_measure $key.d$name $delay count]
    if {$k == 0} { lappend lines "set ref_${output}_${j}_$captured = \"\$&m$count\"" }
    lappend lines {*}[ff_measure $key.s$name $slew count]
  }
  set after1 [expr {$fall2 - $r0 / 2}]
  lappend lines {*}[ff_measure $key.e1 "integ i(vdd) from=[ns [expr {$t1 - $rc / 2}]] to=[ns $after1]" count]
  lappend lines {*}[ff_measure $key.e2 "integ i(vdd) from=[ns [expr {$t2 - $rc / 2}]] to=[ns $stop]" count]
  foreach other [dict keys [dict get $flop polarity]] {
    foreach name {v0 v1 v2} time [list [expr {$t1 - $rc / 2}] $after1 [expr {$stop - 0.001}]] {
      lappend lines {*}[ff_measure $key.$name$other "find v(out_$other) at=[ns $time]" count]
    }
  }
  lappend lines "destroy all"
}

# times shared by the runs at the least load: the fastest ramp, the settling times, and the loading
# pulse's rising and falling edges
proc ff_base {cell corner} {
  set r0 [ramp_of [lindex [slew_index] 0]]
  set load [lindex [load_index] 0]
  set settle [ff_settle $cell $corner $load]
  set start [expr {0.05 + $r0 / 2}]
  dict create r0 $r0 load $load settle $settle inner [ff_inner $corner] start $start \
    fall [expr {$start + $r0 + $settle}]
}

# clock edges that capture nothing (quiet), and data edges under a steady clock (hidden)
proc ff_pin_plan {cell corner kind level i} {
  set base [ff_base $cell $corner]
  dict with base {}
  set ramp [ramp_of [lindex [slew_index] $i]]
  set clock [list [list $start $r0 1]]
  set data {}
  set data_start 0
  if {$kind eq "quiet"} {
    lappend clock [list $fall $r0 0]
    set data_start $level
    set edge1 [expr {$fall + $r0 / 2 + $inner + $ramp / 2}]
    set edge2 [expr {$edge1 + $ramp + $settle}]
    lappend clock [list $edge1 $ramp 1] [list $edge2 $ramp 0]
  } else {
    if {!$level} { lappend clock [list $fall $r0 0] }
    set edge1 [expr {$fall + $r0 / 2 + $inner + $ramp / 2}]
    set edge2 [expr {$edge1 + $ramp + $settle}]
    lappend data [list $edge1 $ramp 1] [list $edge2 $ramp 0]
  }
  dict create clock $clock data $data data_start $data_start edge1 $edge1 edge2 $edge2 ramp $ramp \
    stop [expr {$edge2 + $ramp / 2 + $settle}] step [ff_step $cell $corner $load] load $load
}

proc ff_pin_lines {cell corner flop kind level i key countVar} {
  upvar $countVar count
  set plan [ff_pin_plan $cell $corner $kind $level $i]
  dict with plan {}
  set vdd [dict get $corner vdd]
  set source [expr {$kind eq "quiet" ? "vclk" : "vd"}]
  set lines [ff_loads $flop "" $load]
  lappend lines "alter @vclk\[pwl\] = \[ [pwl_text $vdd 0 $clock] \]" "alter @vd\[pwl\] = \[ [pwl_text $vdd $data_start $data] \]"
  lappend lines "tran [ns $step] [ns $stop]"
  set from1 [ns [expr {$edge1 - $ramp / 2}]]
  set from2 [ns [expr {$edge2 - $ramp / 2}]]
  lappend lines {*}[ff_measure $key.e1 "integ i(vdd) from=$from1 to=$from2" count] \
    {*}[ff_measure $key.e2 "integ i(vdd) from=$from2 to=[ns $stop]" count] \
    {*}[ff_measure $key.q1 "integ i($source) from=$from1 to=$from2" count] \
    {*}[ff_measure $key.q2 "integ i($source) from=$from2 to=[ns $stop]" count]
  foreach output [dict keys [dict get $flop polarity]] {
    foreach name {v0 v1 v2} time [list [expr {$edge1 - $ramp / 2}] [expr {$edge2 - $ramp / 2}] [expr {$stop - 0.001}]] {
      lappend lines {*}[ff_measure $key.$name$output "find v(out_$output) at=[ns $time]" count]
    }
  }
  lappend lines "destroy all"
}

# leakage: the state is clocked in, then the supply current is averaged at 1 ms, because nodes
# between two off transistors settle through leakage alone over tens of microseconds; a second
# average half way shows whether it has settled
set leak_stop 1e6

proc ff_leak_lines {cell corner flop clock_level data_level stored key countVar} {
  upvar $countVar count
  global leak_stop
  set vdd [dict get $corner vdd]
  set base [ff_base $cell $corner]
  dict with base {}
  set clock [list [list $start $r0 1]]
  if {!$clock_level} { lappend clock [list $fall $r0 0] }
  set data {}
  set change [expr {$fall + $r0 + $inner}]
  if {$data_level != $stored} { lappend data [list $change $r0 $data_level] }
  set lines [ff_loads $flop "" $load]
  lappend lines "alter @vclk\[pwl\] = \[ [pwl_text $vdd 0 $clock] \]" "alter @vd\[pwl\] = \[ [pwl_text $vdd $stored $data] \]"
  lappend lines "tran [ns [expr {$leak_stop / 400}]] [ns $leak_stop]"
  set window "from=[ns [expr {0.97 * $leak_stop}]] to=[ns $leak_stop]"
  foreach source {vdd vclk vd} {
    lappend lines {*}[ff_measure $key.$source "avg i($source) $window" count]
  }
  lappend lines {*}[ff_measure $key.half "avg i(vdd) from=[ns [expr {0.47 * $leak_stop}]] to=[ns [expr {0.5 * $leak_stop}]]" count]
  foreach output [dict keys [dict get $flop polarity]] {
    lappend lines {*}[ff_measure $key.v$output "find v(out_$output) at=[ns [expr {0.99 * $leak_stop}]]" count]
  }
  lappend lines "destroy all"
}

# bisection searches: the variable is low + k * unit ns, k an integer from 0 to 256, and a step
# passes when the output crosses half the supply within push_out of its settled delay and both
# outputs end within a tenth of the supply of their rails
proc ff_search_plan {cell corner kind edge i j} {
  set base [ff_base $cell $corner]
  dict with base {}
  set slow [dict get $corner slow]
  set rc [ramp_of [lindex [slew_index] $j]]
  set rd [ramp_of [lindex [slew_index] $i]]
  set data {}
  if {$kind in {setup hold}} {
    # setup: data reaches the captured level at clock - x; hold: it leaves it at clock + x
    set captured [expr {($kind eq "setup") == ($edge eq "rise")}]
    set range [expr {($rc + $rd) / 4 + 0.4 * $slow}]
    set low [expr {-$range}]
    set high $range
    set clock_edge [expr {$fall + $r0 / 2 + max($inner + $range + ($kind eq "hold" ? 1.5 : 0.5) * $rd, $rc / 2) + 0.05}]
    set clock [list [list $start $r0 1] [list $fall $r0 0] [list $clock_edge $rc 1]]
    if {$kind eq "hold"} { lappend data [list [expr {$clock_edge - $range - $rd - 0.05}] $rd $captured] }
    set stop [expr {$clock_edge + max($range + $rd / 2, $rc / 2) + $settle}]
  } else {
    # high: a pulse from a low clock that must capture; low: a gap in a high clock before the capturing edge
    set captured [expr {$edge eq "rise"}]
    set low 0.0
    set high [expr {$rc + 0.5 * $slow}]
    if {$kind eq "high"} {
      set data_edge [expr {$fall + $r0}]
      set clock_edge [expr {$data_edge + $r0 / 2 + $inner + $rc / 2}]
      set clock [list [list $start $r0 1] [list $fall $r0 0]]
    } else {
      set data_edge [expr {$start + $r0 + $inner}]
      set clock_edge [expr {max($start + $r0 / 2 + $settle, $data_edge + $r0 / 2) + 0.05 + $rc / 2}]
      set clock [list [list $start $r0 1]]
    }
    lappend data [list $data_edge $r0 $captured]
    set stop [expr {$clock_edge + $high + $rc / 2 + $settle}]
  }
  set unit [expr {($high - $low) / 256.0}]
  dict create kind $kind captured $captured low $low unit $unit \
    clock_edge $clock_edge clock $clock data $data stop $stop rc $rc rd $rd load $load \
    step [expr {max([ff_step $cell $corner $load], $unit / 2)}]
}

# the sources of one step, with the times that move with x (in s) computed by ngspice
proc ff_step_sources {plan vdd} {
  dict with plan {}
  set start [expr {$captured ? 0 : $vdd}]
  set level [expr {$captured ? $vdd : 0}]
  set lets {}
  set fixed_clock [pwl_text $vdd 0 $clock]
  set fixed_data [pwl_text $vdd [expr {!$captured}] $data]
  switch $kind {
    setup {
      lappend lets "let e0 = [expr {($clock_edge - $rd / 2) * 1e-9}] - x" "let e1 = [expr {($clock_edge + $rd / 2) * 1e-9}] - x"
      set data_text "0 $start \$&e0 $start \$&e1 $level"
      set clock_text $fixed_clock
    }
    hold {
      lappend lets "let e0 = [expr {($clock_edge - $rd / 2) * 1e-9}] + x" "let e1 = [expr {($clock_edge + $rd / 2) * 1e-9}] + x"
      set data_text "$fixed_data \$&e0 $level \$&e1 $start"
      set clock_text $fixed_clock
    }
    default {
      # the two clock edges are full ramps that meet at a peak when the pulse is shorter than a ramp
      set ramp [expr {$rc * 1e-9}]
      set rest [expr {$kind eq "high" ? 0 : $vdd}]
      set sign [expr {$kind eq "high" ? 1 : -1}]
      lappend lets "let u = (x + $ramp - abs(x - $ramp)) / 2" \
        "let p1 = [expr {($clock_edge - $rc / 2) * 1e-9}]" "let p2 = p1 + ($ramp + u) / 2" \
        "let p3 = p2 + x - u + 1e-15" "let p4 = p3 + p2 - p1" \
        "let peak = $rest + $sign * $vdd * (0.5 + u / (2 * $ramp))"
      set clock_text "$fixed_clock \$&p1 $rest \$&p2 \$&peak \$&p3 \$&peak \$&p4 $rest"
      set data_text $fixed_data
    }
  }
  list $lets $clock_text $data_text
}

# time at which the judged output must have crossed half the supply, in s
proc ff_check_time {plan reference} {
  dict with plan {}
  set base [expr {$clock_edge * 1e-9}]
  if {$kind eq "low"} { return "$base + x + [expr {1 + $::push_out}] * $reference" }
  return "$base + [expr {1 + $::push_out}] * $reference"
}

proc ff_search_lines {cell corner flop plan id reference countVar} {
  upvar $countVar count
  global search_steps
  set vdd [dict get $corner vdd]
  dict with plan {}
  lassign [ff_step_sources $plan $vdd] lets clock_text data_text
  set outputs [dict get $flop polarity]
  set judged [lindex [dict keys $outputs] 0]
  set name [string map {. _} $id]
  set lines [ff_loads $flop "" $load]
  lappend lines "set lo_$name = 0" "set hi_$name = 256"
  for {set s 0} {$s < $search_steps} {incr s} {
    lappend lines "let k = (\$lo_$name + \$hi_$name) / 2" "set k_$name = \"\$&k\"" \
      "let x = ([format %.9g $low] + \$k_$name * [format %.9g $unit]) * 1e-9" {*}$lets \
      "let check = [ff_check_time $plan $reference]" \
      "alter @vclk\[pwl\] = \[ $clock_text \]" "alter @vd\[pwl\] = \[ $data_text \]" \
      "tran [ns $step] [ns $stop]" "echo \"@m $id.s$s.k \$k_$name\"" "echo \"@m $id.s$s.time \$&check\""
    set end [ns [expr {$stop - 0.001}]]
    lappend lines {*}[ff_measure $id.s$s.check "find v(out_$judged) at=\$&check" count]
    set terms [list "(m$count [expr {[dict get $outputs $judged] == $captured ? "gt" : "lt"}] [expr {$vdd / 2}])"]
    foreach {output positive} $outputs {
      lappend lines {*}[ff_measure $id.s$s.$output "find v(out_$output) at=$end" count]
      lappend terms [expr {$positive == $captured ? "(m$count gt [expr {0.9 * $vdd}])" : "(m$count lt [expr {0.1 * $vdd}])"}]
    }
    lappend lines "let pass = [join $terms { & }]" "if pass" "set hi_$name = \$k_$name" "else" "set lo_$name = \$k_$name" end \
      "destroy all"
  }
  lappend lines "echo \"@m $id.limit \$hi_$name\""
}

# figures that one search prints: each step's point, judging time and voltages, and the limit
proc ff_search_keys {id outputs} {
  global search_steps
  set keys {}
  for {set s 0} {$s < $search_steps} {incr s} {
    lappend keys {*}[lmap name [concat k time check [dict keys $outputs]] { string cat $id.s$s.$name }]
  }
  lappend keys $id.limit
}

# the same search from the recorded steps; the passing end of the last interval is the limit
proc ff_search_replay {values id plan outputs vdd reference} {
  global search_steps
  set captured [dict get $plan captured]
  set judged [lindex [dict keys $outputs] 0]
  set lo 0
  set hi 256
  set passes 0
  for {set s 0} {$s < $search_steps} {incr s} {
    set k [expr {($lo + $hi) / 2}]
    foreach name [concat k time check [dict keys $outputs]] {
      if {![dict exists $values $id.s$s.$name]} { error "$id: step $s has no $name" }
    }
    if {[dict get $values $id.s$s.k] != $k} {
      error "$id: step $s ran at k = [dict get $values $id.s$s.k], the bisection asks for $k"
    }
    set x [expr {([dict get $plan low] + $k * [dict get $plan unit]) * 1e-9}]
    set time [expr {[dict get $plan clock_edge] * 1e-9 + ([dict get $plan kind] eq "low" ? $x : 0) + (1 + $::push_out) * $reference}]
    if {abs([dict get $values $id.s$s.time] - $time) > 1e-5 * $time} {
      error "$id: step $s judged the output at [dict get $values $id.s$s.time] s, not at $time s"
    }
    set check [dict get $values $id.s$s.check]
    set pass [expr {[dict get $outputs $judged] == $captured ? $check > $vdd / 2 : $check < $vdd / 2}]
    dict for {output positive} $outputs {
      set final [dict get $values $id.s$s.$output]
      set high [expr {$positive == $captured}]
      if {$high ? $final <= 0.9 * $vdd : $final >= 0.1 * $vdd} { set pass 0 }
    }
    if {$pass} {
      set hi $k
      incr passes
    } else {
      set lo $k
    }
  }
  if {$passes == 0} { error "$id: every step failed, so the limit lies above the search range" }
  if {$passes == $search_steps} { error "$id: every step passed, so the limit may lie below the search range" }
  if {![dict exists $values $id.limit] || [dict get $values $id.limit] != $hi} {
    error "$id: ngspice ended its search at [expr {[dict exists $values $id.limit] ? [dict get $values $id.limit] : "nothing"}], the steps give $hi"
  }
  expr {[dict get $plan low] + $hi * [dict get $plan unit]}
}

# every run of one flip-flop, in one circuit
proc ff_deck {cell corner netlist ports run_dir countVar} {
  upvar $countVar count
  set flop [ff_info $cell]
  set outputs [dict get $flop polarity]
  set vdd [dict get $corner vdd]
  set slews [slew_index]
  set loads [load_index]
  write_file [file join $run_dir $cell.cir] "[join [ff_circuit $cell $corner $netlist $ports] \n]\n"
  set saved [list "i(vdd)" "i(vclk)" "i(vd)" "v(clk)" "v(d)"]
  foreach output [dict keys $outputs] { lappend saved "v(out_$output)" }
  set deck [list "source $cell.cir" "save [join $saved]"]
  set expected {}

  foreach output [dict keys $outputs] {
    for {set j 0} {$j < [llength $slews]} {incr j} {
      for {set k 0} {$k < [llength $loads]} {incr k} {
        set key $cell.$output.$j.$k
        lappend deck {*}[ff_table_lines $cell $corner $flop $output $j $k $key count]
        lappend expected {*}[lmap name {d1 s1 d2 s2 e1 e2} { string cat $key.$name }]
        foreach other [dict keys $outputs] { lappend expected $key.v0$other $key.v1$other $key.v2$other }
      }
    }
  }

  foreach kind {quiet hidden} {
    foreach level {0 1} {
      for {set i 0} {$i < [llength $slews]} {incr i} {
        set key $cell.$kind$level.$i
        lappend deck {*}[ff_pin_lines $cell $corner $flop $kind $level $i $key count]
        lappend expected $key.e1 $key.e2 $key.q1 $key.q2
        foreach output [dict keys $outputs] { lappend expected $key.v0$output $key.v1$output $key.v2$output }
      }
    }
  }

  foreach state [ff_states] {
    lassign $state clock_level data_level stored
    set key $cell.leak.$clock_level$data_level$stored
    lappend deck {*}[ff_leak_lines $cell $corner $flop $clock_level $data_level $stored $key count]
    lappend expected $key.vdd $key.vclk $key.vd $key.half
    foreach output [dict keys $outputs] { lappend expected $key.v$output }
  }

  set judged [lindex [dict keys $outputs] 0]
  foreach {kind i_count} [list setup [llength $slews] hold [llength $slews] high 1 low 1] {
    foreach edge {rise fall} {
      for {set i 0} {$i < $i_count} {incr i} {
        for {set j 0} {$j < [llength $slews]} {incr j} {
          set plan [ff_search_plan $cell $corner $kind $edge $i $j]
          set id $cell.$kind.$edge.$i.$j
          set reference "\$ref_${judged}_${j}_[dict get $plan captured]"
          lappend deck {*}[ff_search_lines $cell $corner $flop $plan $id $reference count]
          lappend expected {*}[ff_search_keys $id $outputs]
        }
      }
    }
  }
  lappend deck remcirc
  list $deck $expected
}

# clock, data and stored levels of every state
proc ff_states {} {
  set states {}
  foreach clock_level {0 1} { foreach data_level {0 1} { foreach stored {0 1} { lappend states [list $clock_level $data_level $stored] } } }
  return $states
}

proc ff_state_when {flop clock_level data_level stored} {
  set judged [lindex [dict keys [dict get $flop polarity]] 0]
  when_of [list [dict get $flop clock] $clock_level [dict get $flop data] $data_level $judged $stored]
}

proc ff_settled {key output value vdd} {
  global settle_share
  if {abs($value) > $settle_share * $vdd && abs($value - $vdd) > $settle_share * $vdd} {
    error "$key: $output is [format %.4f $value] V, not at a rail"
  }
  expr {$value > $vdd / 2}
}

proc ff_reduce {cell corner_name values} {
  global settle_share
  set corner [corner_info $corner_name]
  set vdd [dict get $corner vdd]
  set flop [ff_info $cell]
  set outputs [dict get $flop polarity]
  set judged [lindex [dict keys $outputs] 0]
  set slews [slew_index]
  set loads [load_index]
  set result [dict create]

  # leakage, with the power that the inputs' sources deliver
  foreach state [ff_states] {
    lassign $state clock_level data_level stored
    set key $cell.leak.$clock_level$data_level$stored
    foreach {output positive} $outputs {
      if {[ff_settled $key $output [dict get $values $key.v$output] $vdd] != ($positive == $stored)} {
        error "$key: $output does not hold the stored $stored"
      }
    }
    leak_settled $key [dict get $values $key.half] [dict get $values $key.vdd]
    set power [expr {-$vdd * ([dict get $values $key.vdd] + $clock_level * [dict get $values $key.vclk] \
      + $data_level * [dict get $values $key.vd]) * 1e12}]
    dict set result leakage [ff_state_when $flop $clock_level $data_level $stored] $power
  }
  set leakage [dict get $result leakage]

  # clock to output; the energy leaves out leakage and the charge of every load that rose
  set arcs {}
  foreach {output positive} $outputs {
    set table [dict create]
    for {set j 0} {$j < [llength $slews]} {incr j} {
      for {set k 0} {$k < [llength $loads]} {incr k} {
        set key $cell.$output.$j.$k
        set plan [ff_table_plan $cell $corner $output $j $k]
        foreach name {1 2} captured {1 0} before {v0 v1} after {v1 v2} \
            from [list [expr {[dict get $plan t1] - [dict get $plan rc] / 2}] [expr {[dict get $plan t2] - [dict get $plan rc] / 2}]] \
            to [list [expr {[dict get $plan fall2] - [dict get $plan r0] / 2}] [dict get $plan stop]] {
          set edge [expr {$captured == $positive ? "rise" : "fall"}]
          foreach {other other_positive} $outputs {
            set final [ff_settled $key $other [dict get $values $key.$after$other] $vdd]
            if {$final != ($other_positive == $captured)} { error "$key: $other did not take the captured $captured" }
          }
          set supply [expr {-$vdd * [dict get $values $key.e$name] - [ff_leakage $leakage $flop 1 $captured $captured] * 1e-12 * ($to - $from) * 1e-9}]
          set supply [expr {$supply - [load_energy $values $key [dict keys $outputs] $output [lindex $loads $k] $before $after $vdd]}]
          dict set table cell_$edge $j $k [expr {[dict get $values $key.d$name] * 1e9}]
          dict set table ${edge}_transition $j $k [expr {[dict get $values $key.s$name] * 1e9}]
          dict set table ${edge}_power $j $k [expr {$supply * 1e12}]
        }
      }
    }
    lappend arcs [dict create cell $cell output $output pin [dict get $flop clock] sense non_unate \
      type rising_edge when "" table $table]
  }
  dict set result arcs $arcs

  # pins: capacitance from the charge of the middle slew, energy per slew
  foreach {kind pin} [list quiet [dict get $flop clock] hidden [dict get $flop data]] {
    foreach level {0 1} {
      set power [dict create]
      for {set i 0} {$i < [llength $slews]} {incr i} {
        set key $cell.$kind$level.$i
        set plan [ff_pin_plan $cell $corner $kind $level $i]
        set stored [expr {$kind eq "quiet" ? $level : 0}]
        foreach {output positive} $outputs {
          foreach name {v0 v1 v2} {
            if {[ff_settled $key $output [dict get $values $key.$name$output] $vdd] != ($positive == $stored)} {
              error "$key: $output moved"
            }
          }
        }
        set edge1 [dict get $plan edge1]
        set edge2 [dict get $plan edge2]
        set ramp [dict get $plan ramp]
        foreach name {1 2} edge {rise fall} length [list [expr {$edge2 - $edge1}] [expr {[dict get $plan stop] - $edge2 + $ramp / 2}]] {
          set high [expr {$edge eq "rise"}]
          if {$kind eq "quiet"} {
            set state [list $high $level $stored]
          } else {
            set state [list $level $high $stored]
          }
          set leak [ff_leakage $leakage $flop {*}$state]
          set supply [expr {-$vdd * [dict get $values $key.e$name] - $leak * 1e-12 * $length * 1e-9}]
          dict set power ${edge}_power $i [expr {$supply * 1e12}]
          if {$i == 2} {
            set charge [dict get $values $key.q$name]
            dict set result pins $pin capacitance $level $edge [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
          }
        }
      }
      if {$kind eq "quiet"} {
        set when [when_of [list [dict get $flop data] $level $judged $level]]
      } else {
        set when [when_of [list [dict get $flop clock] $level]]
      }
      dict set result pins $pin power $when $power
    }
  }

  # constraints and pulse widths, each the passing end of its search
  foreach kind {setup hold high low} {
    foreach edge {rise fall} {
      set i_count [expr {$kind in {setup hold} ? [llength $slews] : 1}]
      for {set i 0} {$i < $i_count} {incr i} {
        for {set j 0} {$j < [llength $slews]} {incr j} {
          set plan [ff_search_plan $cell $corner $kind $edge $i $j]
          set id $cell.$kind.$edge.$i.$j
          set reference [expr {[dict get $values $cell.$judged.$j.0.d[expr {[dict get $plan captured] ? 1 : 2}]]}]
          set limit [ff_search_replay $values $id $plan $outputs $vdd $reference]
          dict set result searches $kind $edge $i $j $limit
        }
      }
    }
  }
  return $result
}

# the supply current half way and at the end of a leakage run must agree within 2 % or 1 pA
proc leak_settled {key half current} {
  if {abs($half - $current) > 0.02 * abs($current) + 1e-12} {
    error "$key: the supply current has not settled ([format %.4g $half] A half way, [format %.4g $current] A at the end)"
  }
}

proc ff_leakage {leakage flop clock_level data_level stored} {
  dict get $leakage [ff_state_when $flop $clock_level $data_level $stored]
}
