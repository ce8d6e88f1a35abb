# flip-flops: clock-to-output tables, setup, hold and pulse width by bracketed bisection, pin energies

# searches step on a lattice of this many ns, and end once the bracket is this many steps wide
set search_unit 0.00125
set search_final 8

# a bracket around a neighbour's limit is this many steps to each side, or this many around a
# limit predicted from two or three neighbours, and is widened at most this often
set bracket_plain 32
set bracket_predicted 8
set search_widenings 5

# largest time step of a search transient in ns, where it exceeds the tables' own; a search judges
# only when the output crosses, and against the tables' own step DFF_X1's limits moved by at most
# one final bracket
set search_step 0.015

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
  if {![dict exists $ff latches]} { error "$cell names no latch nodes to set for its leakage" }
  dict create clock [dict get $ff clock] data [dict get $ff data] polarity $polarity tied $tied \
    latches [dict get $ff latches]
}

proc ramp_of {slew} { expr {$slew / 0.6} }

# time for an output to settle through a load, and for a latch to settle inside the cell, in ns
proc ff_settle {cell corner load} {
  global settle_constants
  set drive [dict get [cell_info $cell] drive]
  set slow [dict get $corner slow]
  expr {$settle_constants * $drive * $slow * ($load + 0.005) + 0.3 * $slow + 0.2}
}

proc ff_inner {corner} { expr {0.3 * [dict get $corner slow]} }

proc ff_step {cell corner load {ramp 0}} {
  set drive [dict get [cell_info $cell] drive]
  time_step [expr {$drive * [dict get $corner slow] * ($load + 0.005)}] $ramp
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

# the measured outputs at the load, every other output at the least load
proc ff_loads {flop outputs load} {
  set lines {}
  foreach other [dict keys [dict get $flop polarity]] {
    set value [expr {$other in $outputs ? $load : [lindex [load_index] 0]}]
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

# clock-to-output run at a clock slew and load (ns, pF): the clock loads 0, then captures 1 at t1 and 0 at t2
proc ff_table_plan {cell corner slew load} {
  set r0 [ramp_of [lindex [slew_index] 0]]
  set rc [ramp_of $slew]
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
    data [list [list $data1 $r0 1] [list $data2 $r0 0]] step [ff_step $cell $corner $load $rc]
}

# one run measures every output of the set; reference runs keep the judged output's delays for the searches
proc ff_table_lines {cell corner flop outputs slew load key countVar {reference ""}} {
  upvar $countVar count
  set vdd [dict get $corner vdd]
  set plan [ff_table_plan $cell $corner $slew $load]
  dict with plan {}
  set lines [ff_loads $flop $outputs $load]
  lappend lines "alter @vclk\[pwl\] = \[ [pwl_text $vdd 0 $clock] \]" "alter @vd\[pwl\] = \[ [pwl_text $vdd 0 $data] \]"
  lappend lines "echo \"@run $cell\"" "tran [ns $step] [ns $stop]"
  foreach output $outputs {
    set positive [dict get $flop polarity $output]
    foreach time [list $t1 $t2] captured {1 0} name {1 2} {
      set out_edge [expr {$captured == $positive ? "rise" : "fall"}]
      lassign [ff_edge_measures $output $time $rc $out_edge $vdd] delay slew_measure
      lappend lines {*}[ff_measure $key.$output.d$name $delay count]
      if {$reference ne ""} { lappend lines "set ${reference}_$captured = \"\$&m$count\"" }
      lappend lines {*}[ff_measure $key.$output.s$name $slew_measure count]
    }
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

proc ff_table_keys {flop outputs key} {
  set keys [list $key.e1 $key.e2]
  foreach output $outputs { foreach name {d1 s1 d2 s2} { lappend keys $key.$output.$name } }
  foreach other [dict keys [dict get $flop polarity]] { lappend keys $key.v0$other $key.v1$other $key.v2$other }
  return $keys
}

# times shared by the runs at the least load: the fastest ramp, the settling times, and the loading
# pulse's rising and falling edges; the pulse stays high for the latch's settling time and 0.2 ns more
proc ff_base {cell corner} {
  set r0 [ramp_of [lindex [slew_index] 0]]
  set load [lindex [load_index] 0]
  set settle [ff_settle $cell $corner $load]
  set inner [ff_inner $corner]
  set start [expr {0.05 + $r0 / 2}]
  dict create r0 $r0 load $load settle $settle inner $inner start $start \
    fall [expr {$start + $r0 + $inner + 0.2}]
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
    stop [expr {$edge2 + $ramp / 2 + $settle}] step [ff_step $cell $corner $load $ramp] load $load
}

proc ff_pin_lines {cell corner flop kind level i key countVar} {
  upvar $countVar count
  set plan [ff_pin_plan $cell $corner $kind $level $i]
  dict with plan {}
  set vdd [dict get $corner vdd]
  set source [expr {$kind eq "quiet" ? "vclk" : "vd"}]
  set lines [ff_loads $flop {} $load]
  lappend lines "alter @vclk\[pwl\] = \[ [pwl_text $vdd 0 $clock] \]" "alter @vd\[pwl\] = \[ [pwl_text $vdd $data_start $data] \]"
  lappend lines "echo \"@run $cell\"" "tran [ns $step] [ns $stop]"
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

# leakage: one copy of the flip-flop for each state in the operating point, with its latch nodes set
# by .nodeset, because without them a latch can rest at its metastable point
proc ff_leak_state {flop clock_level data_level stored} {
  set levels [dict create]
  foreach {latch content} [list master [expr {$clock_level ? $stored : $data_level}] slave $stored] {
    foreach {node polarity} [dict get $flop latches $latch] {
      dict set levels $node [expr {$polarity ? $content : !$content}]
    }
  }
  return $levels
}

proc ff_leak_lines {cell flop ports vdd id clock_level data_level stored} {
  set map [dict create [dict get $flop clock] [expr {$clock_level ? "hi_$id" : "0"}] \
    [dict get $flop data] [expr {$data_level ? "hi_$id" : "0"}]]
  dict for {pin level} [dict get $flop tied] { dict set map $pin [expr {$level ? "vdd_$id" : "0"}] }
  foreach output [dict keys [dict get $flop polarity]] { dict set map $output ${output}_$id }
  set lines [list "vdd_$id vdd_$id 0 {vdd}" "vhi_$id hi_$id 0 {vdd}" "x$id [cell_nodes $cell $ports $map vdd_$id] $cell"]
  set sets [dict map {node level} [ff_leak_state $flop $clock_level $data_level $stored] {
    expr {$level ? $vdd : 0}
  }]
  lappend lines ".nodeset [join [lmap {node value} $sets { string cat "v(x$id.$node)=$value" }]]"
}

# the latch nodes and outputs that the operating point must hold in each state, as name and node
proc ff_leak_probes {flop id} {
  set probes {}
  foreach latch {master slave} {
    foreach node [dict keys [dict get $flop latches $latch]] { lappend probes $node x$id.$node }
  }
  foreach output [dict keys [dict get $flop polarity]] { lappend probes $output ${output}_$id }
  return $probes
}

# bisection searches on a lattice of search_unit ns: a step at k passes when the output crosses half
# the supply within push_out of its settled delay and both outputs end within a tenth of the supply of
# their rails, and the limit is the passing end of the last bracket
proc ff_search_plan {cell corner kind edge d_slew c_slew} {
  global search_unit
  set base [ff_base $cell $corner]
  dict with base {}
  set slow [dict get $corner slow]
  set rc [ramp_of $c_slew]
  set rd [ramp_of $d_slew]
  set free [expr {$fall + $r0 / 2}]
  set plan [dict create kind $kind rc $rc rd $rd load $load settle $settle inner $inner free $free \
    step [expr {max([ff_step $cell $corner $load], $::search_step)}] clock [list [list $start $r0 1]] data {}]
  if {$kind in {setup hold}} {
    # setup: data reaches the captured level at clock - x; hold: it leaves it at clock + x
    dict set plan captured [expr {($kind eq "setup") == ($edge eq "rise")}]
    dict lappend plan clock [list $fall $r0 0]
    # the captured level arrives this long before the clock in a hold step, or earlier where x is negative
    dict set plan arrival [expr {$rd / 2 + $rc / 2 + 0.4 * $slow}]
    set half [expr {round((($rc + $rd) / 4 + 0.2 * $slow) / $search_unit)}]
    dict set plan seed [list [expr {-$half}] $half]
    dict set plan least ""
  } else {
    # high: a pulse from a low clock that must capture; low: a gap in a high clock before the capturing edge
    set captured [expr {$edge eq "rise"}]
    dict set plan captured $captured
    if {$kind eq "high"} {
      set data_edge [expr {$fall + $r0}]
      dict lappend plan clock [list $fall $r0 0]
      dict set plan clock_edge [expr {$data_edge + $r0 / 2 + $inner + $rc / 2}]
    } else {
      set data_edge [expr {$start + $r0 + $inner}]
      dict set plan clock_edge [expr {max($start + $r0 / 2 + $settle, $data_edge + $r0 / 2) + 0.05 + $rc / 2}]
    }
    dict set plan data [list [list $data_edge $r0 $captured]]
    dict set plan seed [list 0 [expr {round(($rc + 0.5 * $slow) / $search_unit)}]]
    dict set plan least 0
  }
  return $plan
}

# the control-language lines that set the step's times in s from x in s, and the judged time check
proc ff_step_times {plan reference} {
  global push_out
  dict with plan {}
  set ns {{value} { format %.9g [expr {$value * 1e-9}] }}
  set rc_s [apply $ns $rc]
  set rd_s [apply $ns $rd]
  set late "[expr {1 + $push_out}] * $reference"
  switch $kind {
    setup {
      set lines [list "let t_a = [apply $ns [expr {$inner + $rd / 2}]] + t_x" "let t_b = [apply $ns [expr {$rc / 2}]]" \
        "let t_ce = [apply $ns [expr {$free + 0.05}]] + (t_a + t_b + abs(t_a - t_b)) / 2" \
        "let t_e0 = t_ce - t_x - $rd_s / 2" "let t_e1 = t_ce - t_x + $rd_s / 2" "let t_check = t_ce + $late" \
        "let t_a = t_ce + $rc_s / 2" "let t_b = t_e1"]
    }
    hold {
      set lines [list "let t_a = [apply $ns $arrival]" "let t_b = [apply $ns [expr {$rd + 0.05}]] - t_x" \
        "let t_lead = (t_a + t_b + abs(t_a - t_b)) / 2" \
        "let t_a = [apply $ns [expr {$free + $inner + $rd / 2}]] + t_lead" "let t_b = [apply $ns [expr {$free + 0.05 + $rc / 2}]]" \
        "let t_ce = (t_a + t_b + abs(t_a - t_b)) / 2" \
        "let t_a0 = t_ce - t_lead - $rd_s / 2" "let t_a1 = t_ce - t_lead + $rd_s / 2" \
        "let t_e0 = t_ce + t_x - $rd_s / 2" "let t_e1 = t_ce + t_x + $rd_s / 2" "let t_check = t_ce + $late" \
        "let t_a = t_ce + $rc_s / 2" "let t_b = t_e1"]
    }
    default {
      # the two clock edges are full ramps that meet at a peak when the pulse is shorter than a ramp
      set lines [list "let t_u = (t_x + $rc_s - abs(t_x - $rc_s)) / 2" \
        "let t_p1 = [apply $ns [expr {$clock_edge - $rc / 2}]]" "let t_p2 = t_p1 + ($rc_s + t_u) / 2" \
        "let t_p3 = t_p2 + t_x - t_u + 2e-13" "let t_p4 = t_p3 + t_p2 - t_p1"]
      if {$kind eq "high"} {
        lappend lines "let t_check = [apply $ns $clock_edge] + $late"
      } else {
        lappend lines "let t_check = [apply $ns $clock_edge] + t_x + $late"
      }
      lappend lines "let t_a = t_p4" "let t_b = t_p4"
    }
  }
  lappend lines "let t_a = (t_a + t_b + abs(t_a - t_b)) / 2" "let t_stop = (t_a + t_check + abs(t_a - t_check)) / 2 + [apply $ns $settle]" \
    "let t_final = t_stop - 1e-12"
}

# the same judged time in Tcl, in s, for the replay
proc ff_check_time {plan x reference} {
  global push_out
  dict with plan {}
  set x_ns [expr {$x * 1e9}]
  switch $kind {
    setup { set edge [expr {$free + 0.05 + max($inner + $rd / 2 + $x_ns, $rc / 2)}] }
    hold {
      set lead [expr {max($arrival, $rd + 0.05 - $x_ns)}]
      set edge [expr {max($free + $inner + $rd / 2 + $lead, $free + 0.05 + $rc / 2)}]
    }
    high { set edge $clock_edge }
    low { set edge [expr {$clock_edge + $x_ns}] }
  }
  expr {$edge * 1e-9 + (1 + $push_out) * $reference}
}

proc ff_step_sources {plan vdd} {
  dict with plan {}
  set start [expr {$captured ? 0 : $vdd}]
  set level [expr {$captured ? $vdd : 0}]
  set fixed_clock [pwl_text $vdd 0 $clock]
  switch $kind {
    setup {
      set clock_text "$fixed_clock \$&t_c0 0 \$&t_c1 $vdd"
      set data_text "0 $start \$&t_e0 $start \$&t_e1 $level"
    }
    hold {
      set clock_text "$fixed_clock \$&t_c0 0 \$&t_c1 $vdd"
      set data_text "0 $start \$&t_a0 $start \$&t_a1 $level \$&t_e0 $level \$&t_e1 $start"
    }
    default {
      set rest [expr {$kind eq "high" ? 0 : $vdd}]
      set sign [expr {$kind eq "high" ? 1 : -1}]
      set clock_text "$fixed_clock \$&t_p1 $rest \$&t_p2 \$&t_peak \$&t_p3 \$&t_peak \$&t_p4 $rest"
      set data_text [pwl_text $vdd [expr {!$captured}] $data]
      return [list [list "let t_peak = $rest + $sign * $vdd * (0.5 + t_u / (2 * [format %.9g [expr {$rc * 1e-9}]]))"] $clock_text $data_text]
    }
  }
  set rc_s [format %.9g [expr {$rc * 1e-9}]]
  list [list "let t_c0 = t_ce - $rc_s / 2" "let t_c1 = t_ce + $rc_s / 2"] $clock_text $data_text
}

# one step of a flip-flop search at t_k, which records its figures under the step number t_n and sets
# the shell variable pass; every vector that outlives the transient is made before it, in the const plot
proc ff_step_lines {cell corner flop plan id reference countVar} {
  upvar $countVar count
  global search_unit
  set vdd [dict get $corner vdd]
  set outputs [dict get $flop polarity]
  set judged [lindex [dict keys $outputs] 0]
  set captured [dict get $plan captured]
  lassign [ff_step_sources $plan $vdd] extra clock_text data_text
  set lines [list "let t_x = t_k * [format %.9g [expr {$search_unit * 1e-9}]]" {*}[ff_step_times $plan $reference] {*}$extra \
    "alter @vclk\[pwl\] = \[ $clock_text \]" "alter @vd\[pwl\] = \[ $data_text \]" \
    "echo \"@run $cell\"" "tran [ns [dict get $plan step]] \$&t_stop" "echo \"@m $id.k.\$&t_n \$&t_k\"" "echo \"@m $id.time.\$&t_n \$&t_check\""]
  incr count
  lappend lines "meas tran m$count find v(out_$judged) at=\$&t_check" "echo \"@m $id.check.\$&t_n \$&m$count\""
  set terms [list "(m$count [expr {[dict get $outputs $judged] == $captured ? "gt" : "lt"}] [expr {$vdd / 2}])"]
  foreach {output positive} $outputs {
    incr count
    lappend lines "meas tran m$count find v(out_$output) at=\$&t_final" "echo \"@m $id.$output.\$&t_n \$&m$count\""
    lappend terms [expr {$positive == $captured ? "(m$count gt [expr {0.9 * $vdd}])" : "(m$count lt [expr {0.1 * $vdd}])"}]
  }
  lappend lines "let t_pass = [join $terms { & }]" "set pass = \"\$&t_pass\"" "destroy all"
}

# where a search starts: a seed bracket, a neighbour's limit, or a limit predicted from neighbours;
# d and c are positions along the table's D and CLK slews, which slews holds
proc bracket_rule {slews d c} {
  if {$d == 0 && $c == 0} { return {seed} }
  # along a line: from the point before, or by extrapolation from the two before
  set line [expr {$c > 0 ? "c" : "d"}]
  if {$line eq "c" && $d > 0} {
    return [list parallelogram [list $d [expr {$c - 1}]] [list [expr {$d - 1}] $c] [list [expr {$d - 1}] [expr {$c - 1}]]]
  }
  set at [expr {$line eq "c" ? $c : $d}]
  set previous [expr {$line eq "c" ? [list $d [expr {$c - 1}]] : [list [expr {$d - 1}] $c]}]
  if {$at == 1} { return [list plain $previous] }
  set before [expr {$line eq "c" ? [list $d [expr {$c - 2}]] : [list [expr {$d - 2}] $c]}]
  # limits grow about as the square root of a slew, so the prediction is linear in it
  set values [lmap slew [lindex $slews [expr {$line eq "c" ? 1 : 0}]] { expr {sqrt($slew)} }]
  set s0 [lindex $values [expr {$at - 2}]]
  set s1 [lindex $values [expr {$at - 1}]]
  set s2 [lindex $values $at]
  lassign [rational [expr {($s2 - $s1) / ($s1 - $s0)}]] num den
  list extrapolate $previous $before $num $den
}

# the fraction with a denominator up to 8 nearest a value
proc rational {value} {
  set best {}
  for {set den 1} {$den <= 8} {incr den} {
    set num [expr {round($value * $den)}]
    set error [expr {abs(double($num) / $den - $value)}]
    if {$best eq {} || $error < [lindex $best 2] - 1e-12} { set best [list $num $den $error] }
  }
  lrange $best 0 1
}

# the starting bracket as control-language expressions of earlier limits, or as numbers from them
proc bracket_start {rule plan limits} {
  global bracket_plain bracket_predicted
  set kind [lindex $rule 0]
  if {$kind eq "seed"} { return [dict get $plan seed] }
  set get {{limits point} {
    if {![dict exists $limits $point]} { error "no limit at [join $point {, }] to start from" }
    dict get $limits $point
  }}
  switch $kind {
    plain {
      set operands [list [apply $get $limits [lindex $rule 1]]]
      set center [lindex $operands 0]
      set half $bracket_plain
    }
    extrapolate {
      lassign $rule - previous before num den
      set operands [list [apply $get $limits $previous] [apply $get $limits $before]]
      lassign $operands last first
      set center "$last + floor((($last - $first) * $num) / $den.0 + 0.5)"
      set half $bracket_predicted
    }
    parallelogram {
      set operands [lmap point [lrange $rule 1 3] { apply $get $limits $point }]
      lassign $operands side across corner
      set center "$side + $across - $corner"
      set half $bracket_predicted
    }
  }
  # limits from a replay give a number, limit names an expression for ngspice
  if {[llength [lmap operand $operands { expr {[string is integer -strict $operand] ? [continue] : $operand} }]] == 0} {
    set center [expr "int($center)"]
  }
  set least [dict get $plan least]
  if {[string is integer -strict $center]} {
    set low [expr {$center - $half}]
    if {$least ne "" && $low < $least} { set low $least }
    return [list $low [expr {$center + $half}]]
  }
  set low "($center) - $half"
  if {$least ne ""} { set low "(($low) + $least + abs(($low) - $least)) / 2" }
  list $low "($center) + $half"
}

# the control-language search: ends of the bracket first, widened where the limit lies outside, then
# bisection down to search_final; body runs one step at t_k with step number t_n and sets pass
proc search_lines {id start least variable body} {
  global search_final search_widenings
  lassign $start low high
  set lines [list "let t_lo = $low" "let t_hi = $high" "let t_lo_known = 0" "let t_hi_known = 0" "let t_widened = 0" \
    "let t_n = 0" "let t_searching = 1" "while t_searching > 0" \
    "if t_hi_known eq 0" "let t_k = t_hi" "let t_phase = 1" "else" "if t_lo_known eq 0" "let t_k = t_lo" "let t_phase = 2" "else" \
    "let t_k = floor((t_lo + t_hi) / 2)" "let t_phase = 3" "end" "end" {*}$body \
    "let t_width = t_hi - t_lo" \
    "if t_phase eq 1" "if \$pass" "let t_hi_known = 1" "else" "let t_lo = t_hi" "let t_hi = t_hi + 2 * t_width" \
    "let t_lo_known = 1" "let t_widened = t_widened + 1" "end" "end" \
    "if t_phase eq 2" "if \$pass" "let t_hi = t_lo" "let t_lo = t_lo - 2 * t_width" "let t_hi_known = 1" "let t_lo_known = 0" \
    "let t_widened = t_widened + 1" "else" "let t_lo_known = 1" "end" "end" \
    "if t_phase eq 3" "if \$pass" "let t_hi = t_k" "else" "let t_lo = t_k" "end" "end" "let t_n = t_n + 1"]
  if {$least ne ""} {
    lappend lines "if t_lo < $least" "if t_hi le $least" \
      "echo \"Error: $id passes at its least value, so its limit cannot be bracketed\"" "quit 1" "end" \
      "let t_lo = $least" "end"
  }
  lappend lines "if t_widened > $search_widenings" \
    "echo \"Error: $id did not bracket its limit in $search_widenings widenings\"" "quit 1" "end" \
    "if t_hi_known & t_lo_known & (t_hi - t_lo le $search_final)" "let t_searching = 0" "end" "end" \
    "echo \"@m $id.steps \$&t_n\"" "echo \"@m $id.limit \$&t_hi\"" "let $variable = t_hi"
}

# keys of a search that ran n steps: each step's point, judged time and voltages, then the count and limit
proc search_keys {id outputs steps} {
  set keys [list $id.steps $id.limit]
  for {set n 0} {$n < $steps} {incr n} {
    lappend keys {*}[lmap name [concat k time check $outputs] { string cat $id.$name.$n }]
  }
  return $keys
}

# the same search in Tcl from the recorded steps; judge returns whether step n passed
proc search_replay {values id start least judge} {
  global search_final search_widenings
  lassign $start lo hi
  set lo_known 0
  set hi_known 0
  set widened 0
  if {![dict exists $values $id.steps]} { error "$id: ngspice printed no step count" }
  set steps [dict get $values $id.steps]
  for {set n 0} {!($hi_known && $lo_known && $hi - $lo <= $search_final)} {incr n} {
    if {$n >= $steps} { error "$id: ngspice stopped after $steps steps, the search asks for more" }
    if {!$hi_known} {
      set k $hi
      set phase 1
    } elseif {!$lo_known} {
      set k $lo
      set phase 2
    } else {
      set k [expr {($lo + $hi) / 2}]
      set phase 3
    }
    if {![dict exists $values $id.k.$n]} { error "$id: step $n has no k" }
    if {[dict get $values $id.k.$n] != $k} { error "$id: step $n ran at k = [dict get $values $id.k.$n], the search asks for $k" }
    set pass [{*}$judge $n $k]
    set width [expr {$hi - $lo}]
    switch $phase {
      1 {
        if {$pass} {
          set hi_known 1
        } else {
          set lo $hi
          set hi [expr {$hi + 2 * $width}]
          set lo_known 1
          incr widened
        }
      }
      2 {
        if {$pass} {
          set hi $lo
          set lo [expr {$lo - 2 * $width}]
          set hi_known 1
          set lo_known 0
          incr widened
        } else {
          set lo_known 1
        }
      }
      3 { if {$pass} { set hi $k } else { set lo $k } }
    }
    if {$least ne "" && $lo < $least} {
      if {$hi <= $least} { error "$id: passes at its least value, so its limit cannot be bracketed" }
      set lo $least
    }
    if {$widened > $search_widenings} { error "$id: did not bracket its limit in $search_widenings widenings" }
  }
  if {$n != $steps} { error "$id: ngspice ran $steps steps, the search ends after $n" }
  if {![dict exists $values $id.limit] || [dict get $values $id.limit] != $hi} {
    error "$id: ngspice ended its search at [expr {[dict exists $values $id.limit] ? [dict get $values $id.limit] : "nothing"}], the steps give $hi"
  }
  return $hi
}

# a flip-flop step passes on its recorded voltages, judged at the time that the plan gives
proc ff_judge {values id plan outputs vdd reference n k} {
  global search_unit
  set captured [dict get $plan captured]
  set judged [lindex [dict keys $outputs] 0]
  foreach name [concat time check [dict keys $outputs]] {
    if {![dict exists $values $id.$name.$n]} { error "$id: step $n has no $name" }
  }
  set time [ff_check_time $plan [expr {$k * $search_unit * 1e-9}] $reference]
  if {abs([dict get $values $id.time.$n] - $time) > 1e-5 * $time} {
    error "$id: step $n judged the output at [dict get $values $id.time.$n] s, not at $time s"
  }
  set check [dict get $values $id.check.$n]
  set pass [expr {[dict get $outputs $judged] == $captured ? $check > $vdd / 2 : $check < $vdd / 2}]
  dict for {output positive} $outputs {
    set final [dict get $values $id.$output.$n]
    if {$positive == $captured ? $final <= 0.9 * $vdd : $final >= 0.1 * $vdd} { set pass 0 }
  }
  return $pass
}

# the tables of searches, each a list of {d c} points in the order that they are searched
proc ff_search_tables {cell} {
  set grid [cell_grid $cell]
  set index [constraint_index]
  set tables {}
  foreach kind {setup hold} {
    set points {}
    foreach d [dict get $grid constraints] { foreach c [dict get $grid constraints] { lappend points [list $d $c] } }
    foreach edge {rise fall} { lappend tables [list $kind $edge $points] }
  }
  foreach kind {high low} {
    set points [lmap c [dict get $grid widths] { list 0 $c }]
    foreach edge {rise fall} { lappend tables [list $kind $edge $points] }
  }
  return $tables
}

# rule of each point, in positions along the table's own lists of D and CLK slews
proc ff_rules {points} {
  set d_values [lsort -integer -unique [lmap point $points { lindex $point 0 }]]
  set c_values [lsort -integer -unique [lmap point $points { lindex $point 1 }]]
  set index [constraint_index]
  set slews [list [lmap d $d_values { lindex $index $d }] [lmap c $c_values { lindex $index $c }]]
  set rules {}
  foreach point $points {
    lassign $point d c
    set rule [bracket_rule $slews [lsearch $d_values $d] [lsearch $c_values $c]]
    # back from positions to the table's points
    set mapped [list [lindex $rule 0]]
    foreach part [lrange $rule 1 end] {
      if {[llength $part] == 2} {
        lappend mapped [list [lindex $d_values [lindex $part 0]] [lindex $c_values [lindex $part 1]]]
      } else {
        lappend mapped $part
      }
    }
    lappend rules $point $mapped
  }
  return $rules
}

# the first point of a table starts from the same point of the other edge's table where that has run
proc ff_start {rule plan limits done kind point} {
  if {$rule eq "seed" && [dict exists $done $kind]} {
    return [bracket_start [list plain $point] $plan [dict get $done $kind]]
  }
  bracket_start $rule $plan $limits
}

proc ff_limit_name {kind edge point} { return "lim_${kind}_${edge}_[join $point _]" }

# every run of one flip-flop, in one circuit
proc ff_deck {cell corner netlist ports run_dir countVar} {
  upvar $countVar count
  set flop [ff_info $cell]
  set outputs [dict get $flop polarity]
  set judged [lindex [dict keys $outputs] 0]
  set grid [cell_grid $cell]
  set slews [slew_index]
  set loads [load_index]
  write_file [file join $run_dir $cell.cir] "[join [ff_circuit $cell $corner $netlist $ports] \n]\n"
  set saved [list "i(vdd)" "i(vclk)" "i(vd)" "v(clk)" "v(d)"]
  foreach output [dict keys $outputs] { lappend saved "v(out_$output)" }
  set deck [list "echo \"@cell $cell\"" rusage "source $cell.cir" "save [join $saved]"]
  set expected {}

  foreach set [output_sets $cell $netlist] {
    foreach j [dict get $grid slews] {
      foreach k [dict get $grid loads] {
        set key $cell.[join $set +].$j.$k
        lappend deck {*}[ff_table_lines $cell $corner $flop $set [lindex $slews $j] [lindex $loads $k] $key count]
        lappend expected {*}[ff_table_keys $flop $set $key]
      }
    }
  }

  # the judged output's settled delays at each clock slew of the searches, at the least load
  set clock_points [lsort -integer -unique [concat [dict get $grid constraints] [dict get $grid widths]]]
  foreach c $clock_points {
    set key $cell.ref.$c
    lappend deck {*}[ff_table_lines $cell $corner $flop [list $judged] [lindex [constraint_index] $c] [lindex $loads 0] $key count ref_$c]
    lappend expected {*}[ff_table_keys $flop [list $judged] $key]
  }

  foreach kind {quiet hidden} {
    foreach level {0 1} {
      foreach i [dict get $grid slews] {
        set key $cell.$kind$level.$i
        lappend deck {*}[ff_pin_lines $cell $corner $flop $kind $level $i $key count]
        lappend expected $key.e1 $key.e2 $key.q1 $key.q2
        foreach output [dict keys $outputs] { lappend expected $key.v0$output $key.v1$output $key.v2$output }
      }
    }
  }

  set searches {}
  set done [dict create]
  foreach table [ff_search_tables $cell] {
    lassign $table kind edge points
    set rules [ff_rules $points]
    set names [dict create]
    foreach point $points {
      dict set names $point [ff_limit_name $kind $edge $point]
    }
    foreach point $points {
      lassign $point d c
      set plan [ff_search_plan $cell $corner $kind $edge [lindex [constraint_index] $d] [lindex [constraint_index] $c]]
      set id $cell.$kind.$edge.$d.$c
      set reference "\$ref_${c}_[dict get $plan captured]"
      set start [ff_start [dict get $rules $point] $plan $names $done $kind $point]
      set body [ff_step_lines $cell $corner $flop $plan $id $reference count]
      lappend deck {*}[search_lines $id $start [dict get $plan least] [dict get $names $point] $body]
      lappend searches $id
    }
    dict set done $kind $names
  }
  lappend deck remcirc
  list $deck $expected $searches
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

# leakage of each state from the operating point, after checking that every latch node and output
# holds the level it was set to
proc ff_leakage_reduce {cell corner_name values} {
  set vdd [dict get [corner_info $corner_name] vdd]
  set flop [ff_info $cell]
  set leakage [dict create]
  foreach state [ff_states] {
    lassign $state clock_level data_level stored
    set id [ff_leak_id $cell $state]
    set levels [ff_leak_state $flop {*}$state]
    dict for {output positive} [dict get $flop polarity] {
      dict set levels $output [expr {$positive == $stored}]
    }
    dict for {node level} $levels {
      if {[ff_settled "$id.$node" $node [dict get $values $id.v.$node] $vdd] != $level} {
        error "$id: $node does not hold $level in the operating point"
      }
    }
    set power [expr {-$vdd * [dict get $values $id.i] * 1e12}]
    dict set leakage [ff_state_when $flop {*}$state] $power
  }
  return $leakage
}

proc ff_leak_id {cell state} { return "${cell}_leak[join $state {}]" }

proc ff_reduce {cell corner_name values netlist} {
  global search_unit
  set corner [corner_info $corner_name]
  set vdd [dict get $corner vdd]
  set flop [ff_info $cell]
  set outputs [dict get $flop polarity]
  set judged [lindex [dict keys $outputs] 0]
  set grid [cell_grid $cell]
  set slews [slew_index]
  set loads [load_index]
  set result [dict create leakage [ff_leakage_reduce $cell $corner_name $values]]
  set leakage [dict get $result leakage]

  # clock to output; the energy leaves out leakage and the charge of every load that rose
  set tables [dict create]
  foreach set [output_sets $cell $netlist] {
    foreach j [dict get $grid slews] {
      foreach k [dict get $grid loads] {
        set key $cell.[join $set +].$j.$k
        set plan [ff_table_plan $cell $corner [lindex $slews $j] [lindex $loads $k]]
        foreach name {1 2} captured {1 0} before {v0 v1} after {v1 v2} \
            from [list [expr {[dict get $plan t1] - [dict get $plan rc] / 2}] [expr {[dict get $plan t2] - [dict get $plan rc] / 2}]] \
            to [list [expr {[dict get $plan fall2] - [dict get $plan r0] / 2}] [dict get $plan stop]] {
          foreach {other other_positive} $outputs {
            set final [ff_settled $key $other [dict get $values $key.$after$other] $vdd]
            if {$final != ($other_positive == $captured)} { error "$key: $other did not take the captured $captured" }
          }
          set supply [expr {-$vdd * [dict get $values $key.e$name] - [ff_leakage $leakage $flop 1 $captured $captured] * 1e-12 * ($to - $from) * 1e-9}]
          set supply [expr {$supply - [load_energy $values $key [dict keys $outputs] $set [lindex $loads $k] $before $after $vdd]}]
          foreach output $set {
            set edge [expr {$captured == [dict get $outputs $output] ? "rise" : "fall"}]
            dict set tables $output cell_$edge $j $k [expr {[dict get $values $key.$output.d$name] * 1e9}]
            dict set tables $output ${edge}_transition $j $k [expr {[dict get $values $key.$output.s$name] * 1e9}]
            dict set tables $output ${edge}_power $j $k [expr {$supply * 1e12}]
          }
        }
      }
    }
  }
  set arcs {}
  foreach output [dict keys $outputs] {
    lappend arcs [dict create cell $cell output $output pin [dict get $flop clock] sense non_unate \
      type rising_edge when "" table [dict get $tables $output]]
  }
  dict set result arcs $arcs

  # pins: capacitance from the charge of the middle slew, energy per slew
  set middle [expr {[llength $slews] / 2}]
  foreach {kind pin} [list quiet [dict get $flop clock] hidden [dict get $flop data]] {
    foreach level {0 1} {
      set power [dict create]
      foreach i [dict get $grid slews] {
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
          if {$i == $middle} {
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

  # the clock-to-output delays that the searches judge against
  set references [dict create]
  set clock_points [lsort -integer -unique [concat [dict get $grid constraints] [dict get $grid widths]]]
  foreach c $clock_points {
    set key $cell.ref.$c
    foreach name {1 2} captured {1 0} after {v1 v2} {
      foreach {other other_positive} $outputs {
        if {[ff_settled $key $other [dict get $values $key.$after$other] $vdd] != ($other_positive == $captured)} {
          error "$key: $other did not take the captured $captured"
        }
      }
      dict set references $c $captured [dict get $values $key.$judged.d$name]
    }
  }

  # constraints and pulse widths, each the passing end of its search
  set done [dict create]
  foreach table [ff_search_tables $cell] {
    lassign $table kind edge points
    set rules [ff_rules $points]
    set limits [dict create]
    foreach point $points {
      lassign $point d c
      set plan [ff_search_plan $cell $corner $kind $edge [lindex [constraint_index] $d] [lindex [constraint_index] $c]]
      set id $cell.$kind.$edge.$d.$c
      set reference [dict get $references $c [dict get $plan captured]]
      set start [ff_start [dict get $rules $point] $plan $limits $done $kind $point]
      set judge [list ff_judge $values $id $plan $outputs $vdd $reference]
      set limit [search_replay $values $id $start [dict get $plan least] $judge]
      dict set limits $point $limit
      if {$kind in {setup hold}} {
        dict set result searches $kind $edge $d $c [expr {$limit * $search_unit}]
      } else {
        dict set result searches $kind $edge $c [expr {$limit * $search_unit}]
      }
    }
    dict set done $kind $limits
  }
  return $result
}

proc ff_leakage {leakage flop clock_level data_level stored} {
  dict get $leakage [ff_state_when $flop $clock_level $data_level $stored]
}
