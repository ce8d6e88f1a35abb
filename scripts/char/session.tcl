# usage: tclsh scripts/char/session.tcl CORNER RUN_DIR NETLIST_DIR CELL...
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] sequential.tcl]

# side states are ranked at these grid points, in this order, before the tables are run
set rank_points {{1 1} {4 0} {4 4}}

# the slowest state at a ranking point joins its group's candidates unless a candidate kept before
# gives this share of its delay there
set candidate_share 0.99

# the output must end within this share of VDD of its rail
set settle_share 0.01

proc ns {value} { format %.6gn $value }

proc full_vector {inputs partial} {
  set vector {}
  foreach pin $inputs { lappend vector $pin [dict get $partial $pin] }
  return $vector
}

# the sense in which each output follows the pin in a side state, for the outputs that it moves
proc moved_outputs {cell pin side outputs} {
  set info [cell_info $cell]
  set moved [dict create]
  foreach output $outputs {
    set function [dict get $info outputs $output]
    set low [logic_eval $function [concat $side [list $pin 0]]]
    set high [logic_eval $function [concat $side [list $pin 1]]]
    if {$low != $high} { dict set moved $output [expr {$high ? "positive_unate" : "negative_unate"}] }
  }
  return $moved
}

# one fixture for each pin and set of outputs measured together: its side states, each run once for
# every output that it moves, and its groups, each an output and sense with the states that sensitise it
proc plan_fixtures {cells netlists} {
  set fixtures {}
  foreach cell $cells {
    if {[is_physical $cell] || [is_sequential $cell]} continue
    set info [cell_info $cell]
    set sets [output_sets $cell [dict get $netlists $cell]]
    foreach pin [dict get $info inputs] {
      set sides [lsearch -all -inline -exact -not [dict get $info inputs] $pin]
      foreach outputs $sets {
        set id [expr {[llength $sets] == 1 ? "${cell}_$pin" : "${cell}_${pin}_[lindex $outputs 0]"}]
        set states {}
        set keys {}
        set members [dict create]
        foreach side [input_vectors $sides] {
          set moved [moved_outputs $cell $pin $side $outputs]
          if {![dict size $moved]} continue
          set k [llength $states]
          lappend states [dict create side $side moved $moved]
          dict for {output sense} $moved {
            set key [list $output $sense]
            if {$key ni $keys} { lappend keys $key }
            dict lappend members $key $k
          }
        }
        if {![llength $states]} continue
        set groups {}
        set number 0
        foreach key $keys {
          lassign $key output sense
          set other [list $output [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]]
          set several [expr {[dict exists $info fast_groups] && [llength [dict get $members $key]] > 1}]
          lappend groups [dict create name g[incr number] output $output sense $sense \
            states [dict get $members $key] both [expr {$other in $keys || $several}]]
        }
        lappend fixtures [dict create cell $cell pin $pin id $id outputs $outputs states $states groups $groups]
      }
    }
  }
  return $fixtures
}

proc ranked_states {fixture} {
  set ranked {}
  foreach group [dict get $fixture groups] {
    if {[llength [dict get $group states]] > 1} { lappend ranked {*}[dict get $group states] }
  }
  lsort -integer -unique $ranked
}

proc plan_leakage {cells} {
  set fixtures {}
  foreach cell $cells {
    if {[is_sequential $cell]} continue
    set number 0
    foreach vector [input_vectors [dict get [cell_info $cell] inputs]] {
      lappend fixtures [dict create cell $cell name l[incr number] vector $vector]
    }
  }
  return $fixtures
}

proc item_id {item} { return "[dict get $item cell]_[dict get $item name]" }

proc deck_header {title corner netlists} {
  global env
  set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
  set lines [list $title ".lib $models mos_[dict get $corner process]"]
  foreach netlist $netlists { lappend lines ".include $netlist" }
  # a tight truncation error keeps the internal energy of large loads within a few percent
  lappend lines ".options trtol=1" ".param vdd=[dict get $corner vdd]" ".temp [dict get $corner temp]"
}

proc cell_nodes {cell ports map {supply vdd}} {
  lmap port $ports {
    if {$port eq "VDD"} {
      string cat $supply
    } elseif {$port eq "VSS"} {
      string cat 0
    } elseif {[dict exists $map $port]} {
      dict get $map $port
    } else {
      error "$cell port $port is neither a pin nor a rail"
    }
  }
}

# leakage: every input vector of every combinational cell, each with its own supplies, in one
# operating point
proc leakage_circuit {fixtures corner netlists ports} {
  set lines [deck_header "retally leakage fixtures" $corner $netlists]
  foreach fixture $fixtures {
    set id [item_id $fixture]
    set cell [dict get $fixture cell]
    set info [cell_info $cell]
    set map [dict create]
    foreach {pin value} [dict get $fixture vector] {
      dict set map $pin [expr {$value ? "hi_$id" : "0"}]
    }
    foreach output [dict keys [dict get $info outputs]] { dict set map $output ${output}_$id }
    lappend lines "vdd_$id vdd_$id 0 {vdd}" "vhi_$id hi_$id 0 {vdd}"
    lappend lines "x$id [cell_nodes $cell [dict get $ports $cell] $map vdd_$id] $cell"
  }
  lappend lines .end
}

# every state of every flip-flop with its latch nodes set, in an operating point of its own: beside
# the combinational cells the first solution failed, and gmin stepping dropped the node settings
proc flop_leakage_circuit {flops corner netlists ports} {
  set lines [deck_header "retally flip-flop leakage" $corner $netlists]
  foreach cell $flops {
    foreach state [ff_states] {
      lappend lines {*}[ff_leak_lines $cell [ff_info $cell] [dict get $ports $cell] [dict get $corner vdd] \
        [ff_leak_id $cell $state] {*}$state]
    }
  }
  lappend lines .end
}

# one fixture: the switching pin, a dc source on every side pin, a load on every output
proc fixture_circuit {fixture corner netlist ports} {
  set cell [dict get $fixture cell]
  set info [cell_info $cell]
  set lines [deck_header "retally $cell [dict get $fixture pin] to [join [dict get $fixture outputs] {, }]" \
    $corner [list $netlist]]
  if {[dict exists $info options]} { lappend lines ".options [dict get $info options]" }
  lappend lines "vdd vdd 0 {vdd}" "vin in 0 pwl(0 0 1n 0)"
  set map [dict create [dict get $fixture pin] in]
  foreach pin [dict get $info inputs] {
    if {$pin eq [dict get $fixture pin]} continue
    dict set map $pin side_$pin
    lappend lines "vside_$pin side_$pin 0 dc 0"
  }
  foreach output [dict keys [dict get $info outputs]] {
    dict set map $output out_$output
    lappend lines "cload_$output out_$output 0 [lindex [load_index] 0]p"
  }
  lappend lines "xdut [cell_nodes $cell $ports $map] $cell" .end
}

# the cell's allowance in ns at tt for its own stages beyond the output time constants, for one pin
# where cells.tcl gives one for each pin
proc inner_allowance {info pin} {
  if {![dict exists $info inner]} { return 0.2 }
  set inner [dict get $info inner]
  if {[llength $inner] == 1} { return $inner }
  if {![dict exists $inner $pin]} { error "no allowance for pin $pin in cells.tcl" }
  dict get $inner $pin
}

# window of one transient, in ns: each half lasts until the output has had its allowance and seven
# time constants after the input has passed 80 % of its ramp, and at least until the ramp's end and
# five time constants later
proc window {cell pin corner slew load} {
  global settle_constants
  set info [cell_info $cell]
  set drive [dict get $info drive]
  set slow [dict get $corner slow]
  set inner [expr {[inner_allowance $info $pin] * $slow}]
  set constant [expr {$drive * $slow * ($load + 0.005)}]
  set ramp [expr {$slew / 0.6}]
  set t1 0.05
  set half [expr {max(0.8 * $ramp + $settle_constants * $constant + $inner, $ramp + 5 * $constant + 0.05 * $slow)}]
  set t2 [expr {$t1 + $half}]
  dict create ramp $ramp t1 $t1 t2 $t2 stop [expr {$t2 + $half}] step [time_step $constant $ramp]
}

# one transient runs a side state at one grid point from the operating point, with both input edges,
# with the rising edge alone, or with the falling edge alone after a rising edge on the fastest slew
# and its own half window; a falling edge always follows a rising one, because internal nodes that the
# rising edge left charged move the falling delay by up to 5 % against a falling edge from the
# operating point, where the slew of that rising edge moves it by less than 0.4 %
proc run_times {fixture corner i j part} {
  set cell [dict get $fixture cell]
  set pin [dict get $fixture pin]
  set load [lindex [load_index] $j]
  set window [window $cell $pin $corner [lindex [slew_index] $i] $load]
  dict with window {}
  set times [dict create start $t1 middle $t2 end $stop ramp $ramp first $ramp step $step]
  if {$part eq "fall"} {
    # the falling half begins where a run on the fastest slew would begin it
    set fast [window $cell $pin $corner [lindex [slew_index] 0] $load]
    set middle [dict get $fast t2]
    dict set times middle $middle
    dict set times end [expr {$middle + $stop - $t2}]
    dict set times first [dict get $fast ramp]
  }
  return $times
}

proc stimulus {fixture corner i j part vdd} {
  set times [run_times $fixture $corner $i $j $part]
  dict with times {}
  set load [lindex [load_index] $j]
  set lines {}
  foreach output [dict get $fixture outputs] {
    lappend lines "alter cload_$output [format %.6gf [expr {$load * 1000}]]"
  }
  set rise [list [ns $start] 0 [ns [expr {$start + $first}]] $vdd]
  if {$part eq "rise"} {
    lappend lines "alter @vin\[pwl\] = \[ 0 0 $rise \]" "tran [ns $step] [ns [expr {$middle + 0.001}]]"
  } else {
    lappend lines "alter @vin\[pwl\] = \[ 0 0 $rise [ns $middle] $vdd [ns [expr {$middle + $ramp}]] 0 \]" \
      "tran [ns $step] [ns $end]"
  }
  return $lines
}

# delay and slew of every output that the state moves, for the measured edges
proc delay_measures {moved vdd middle part} {
  set half [expr {$vdd / 2}]
  set low [expr {0.2 * $vdd}]
  set high [expr {0.8 * $vdd}]
  set edges [dict get {both {rise fall} rise rise fall fall} $part]
  set measures {}
  dict for {output sense} $moved {
    set node out_$output
    set positive [expr {$sense eq "positive_unate"}]
    foreach input_edge $edges {
      set from [expr {$input_edge eq "fall" ? $middle : 0}]
      set output_edge [expr {($input_edge eq "rise") == $positive ? "rise" : "fall"}]
      set td "td=[ns $from]"
      lappend measures $output.d$input_edge "trig v(in) val=$half $input_edge=1 $td targ v($node) val=$half $output_edge=1 $td"
      if {$output_edge eq "rise"} {
        lappend measures $output.s$input_edge "trig v($node) val=$low rise=1 $td targ v($node) val=$high rise=1 $td"
      } else {
        lappend measures $output.s$input_edge "trig v($node) val=$high fall=1 $td targ v($node) val=$low fall=1 $td"
      }
    }
  }
  return $measures
}

proc side_lines {fixture k vdd} {
  set side [dict get [lindex [dict get $fixture states] $k] side]
  lmap {pin value} $side { string cat "alter vside_$pin dc = " [expr {$value ? $vdd : 0}] }
}

# figures of one run: delays and slews, supply energy and input charge of each half, and every output
# at the start and end of each half
proc run_measures {fixture k corner i j part} {
  set times [run_times $fixture $corner $i $j $part]
  dict with times {}
  set measures [delay_measures [dict get [lindex [dict get $fixture states] $k] moved] [dict get $corner vdd] $middle $part]
  set outputs [dict keys [dict get [cell_info [dict get $fixture cell]] outputs]]
  # the input's charge gives the pin capacitance, at the middle slew and the least load alone
  set charge [expr {$i == 2 && $j == 0}]
  if {$part in {both rise}} {
    lappend measures erise "integ i(vdd) from=0 to=[ns $middle]"
    if {$charge} { lappend measures qrise "integ i(vin) from=0 to=[ns $middle]" }
    foreach output $outputs {
      lappend measures v0$output "find v(out_$output) at=[ns $start]" v1$output "find v(out_$output) at=[ns $middle]"
    }
  }
  if {$part eq "fall"} {
    foreach output $outputs { lappend measures v1$output "find v(out_$output) at=[ns $middle]" }
  }
  if {$part in {both fall}} {
    lappend measures efall "integ i(vdd) from=[ns $middle] to=[ns $end]"
    if {$charge} { lappend measures qfall "integ i(vin) from=[ns $middle] to=[ns $end]" }
    foreach output $outputs { lappend measures v2$output "find v(out_$output) at=[ns [expr {$end - 0.001}]]" }
  }
  return $measures
}

proc run_keys {fixture k corner i j part} {
  set id [dict get $fixture id]
  lmap {quantity measure} [run_measures $fixture $k $corner $i $j $part] { string cat "$id.$k.$i.$j.$quantity" }
}

# one transient; extra holds lines to follow a measurement, with @m for its name
proc run_lines {fixture k corner i j part countVar {extra {}}} {
  upvar $countVar count
  set id [dict get $fixture id]
  set vdd [dict get $corner vdd]
  set lines [list "echo \"@run [dict get $fixture cell]\"" {*}[stimulus $fixture $corner $i $j $part $vdd]]
  foreach {quantity measure} [run_measures $fixture $k $corner $i $j $part] {
    lappend lines "meas tran m[incr count] $measure" "echo \"@m $id.$k.$i.$j.$quantity \$&m$count\""
    if {[dict exists $extra $quantity]} { lappend lines {*}[string map [list @m m$count] [dict get $extra $quantity]] }
  }
  lappend lines "destroy all"
}

# the grid points of a state's tables that its ranking runs have not given already
proc table_points {fixture k} {
  global rank_points
  set grid [cell_grid [dict get $fixture cell]]
  set points {}
  foreach i [dict get $grid slews] {
    foreach j [dict get $grid loads] {
      if {$k in [ranked_states $fixture] && [list $i $j] in $rank_points} continue
      lappend points [list $i $j]
    }
  }
  return $points
}

proc table_runs {fixture k corner part countVar} {
  upvar $countVar count
  set lines [side_lines $fixture $k [dict get $corner vdd]]
  foreach point [table_points $fixture $k] {
    lappend lines {*}[run_lines $fixture $k $corner {*}$point $part count]
  }
  return $lines
}

proc table_keys {fixture k corner part} {
  set keys {}
  foreach point [table_points $fixture $k] { lappend keys {*}[run_keys $fixture $k $corner {*}$point $part] }
  return $keys
}

# ranking: each state of a group with several runs both edges at the ranking points, which are points
# of its tables too; then each group's fastest state, where the pin drives the output with both
# senses, and for either input edge its candidates, the slowest state at each ranking point unless
# a candidate kept before comes within the candidate share of it; delays and choices are shell
# variables, because vectors made after a transient go with it
proc rank_lines {fixture corner countVar expectedVar} {
  upvar $countVar count $expectedVar expected
  global rank_points candidate_share
  set id [dict get $fixture id]
  set vdd [dict get $corner vdd]
  set lines {}
  foreach k [ranked_states $fixture] {
    lappend lines {*}[side_lines $fixture $k $vdd]
    set moved [dict get [lindex [dict get $fixture states] $k] moved]
    foreach point $rank_points n [positions $rank_points] {
      set extra [dict create]
      dict for {output sense} $moved {
        foreach edge {rise fall} {
          dict set extra $output.d$edge [list "set r_${edge}_${k}_${output}_$n = \"\$&@m\""]
        }
      }
      lappend lines {*}[run_lines $fixture $k $corner {*}$point both count $extra]
      lappend expected {*}[run_keys $fixture $k $corner {*}$point both]
    }
  }
  set points [positions $rank_points]
  foreach group [dict get $fixture groups] {
    set states [dict get $group states]
    if {[llength $states] == 1} continue
    set name [dict get $group name]
    set output [dict get $group output]
    if {[dict get $group both]} {
      set sums [lmap k $states {
        join [lmap n $points { string cat "\$r_rise_${k}_${output}_$n + \$r_fall_${k}_${output}_$n" }] " + "
      }]
      set fast [choice_variable $name fast]
      lappend lines "set $fast = [lindex $states 0]" "let t_low = [lindex $sums 0]"
      foreach k [lrange $states 1 end] sum [lrange $sums 1 end] {
        lappend lines "let t_candidate = $sum" "if t_candidate < t_low" "set $fast = $k" "let t_low = t_candidate" end
      }
      lappend lines "echo \"@m $id.choice.$name.fast \$$fast\""
      lappend expected $id.choice.$name.fast
    }
    foreach edge {rise fall} {
      foreach n $points {
        set choice [choice_variable $name $edge.$n]
        lappend lines "set $choice = -1" "let t_top = -1e30"
        foreach k $states {
          lappend lines "let t_candidate = \$r_${edge}_${k}_${output}_$n"
          if {[dict get $group both]} { lappend lines "if \$[choice_variable $name fast] eq $k" "let t_candidate = -1e30" end }
          lappend lines "if t_candidate > t_top" "set $choice = $k" "let t_top = t_candidate" end
        }
        foreach before [lrange $points 0 [expr {$n - 1}]] {
          foreach k $states {
            lappend lines "if \$[choice_variable $name $edge.$before] eq $k" \
              "if \$r_${edge}_${k}_${output}_$n >= $candidate_share * t_top" "set $choice = -1" end end
          }
        }
        lappend lines "echo \"@m $id.choice.$name.$edge.$n \$$choice\""
        lappend expected $id.choice.$name.$edge.$n
      }
    }
  }
  return $lines
}

# the choices of a group with several states: its fastest state where it has a fast group, and its
# candidate at each ranking point for either input edge, each a shell variable of the session
proc choice_variable {name key} { string cat c_${name}_ [string map {. _} $key] }

proc choice_keys {group} {
  global rank_points
  set keys [expr {[dict get $group both] ? "fast" : ""}]
  foreach edge {rise fall} {
    foreach n [positions $rank_points] { lappend keys $edge.$n }
  }
  return $keys
}

# whether a state's tables are run for an input edge: where a group holds it alone, or where the
# ranking kept it for a group, as a control-language test of the choices or, from the choices that
# ngspice printed, as a number
proc needed {fixture k edge {choices ""}} {
  set terms {}
  foreach group [dict get $fixture groups] {
    set states [dict get $group states]
    if {$k ni $states} continue
    if {[llength $states] == 1} { return 1 }
    set name [dict get $group name]
    foreach key [choice_keys $group] {
      if {$key ne "fast" && ![string match $edge.* $key]} continue
      if {$choices eq ""} {
        lappend terms "(\$[choice_variable $name $key] eq $k)"
      } elseif {[dict get $choices $name.$key] == $k} {
        return 1
      }
    }
  }
  if {$choices ne "" || ![llength $terms]} { return 0 }
  join $terms " | "
}

# an operating point of one circuit, written from its lines, saving only the vectors that its
# measures, {key expression}, read
proc op_lines {run_dir circuit text measures countVar expectedVar} {
  upvar $countVar count $expectedVar expected
  write_file [file join $run_dir $circuit] "[join $text \n]\n"
  set saved [lsort -unique [regexp -all -inline {[iv]\([^)]*\)} [dict values $measures]]]
  set lines [list "source $circuit" "save [join $saved]" op]
  foreach {key measure} $measures {
    lappend lines "let m[incr count] = $measure" "echo \"@m $key \$&m$count\""
    lappend expected $key
  }
  lappend lines "destroy all" remcirc
}

proc write_session {corner_name cells netlist_dir run_dir} {
  global env
  set corner [corner_info $corner_name]
  set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

  set netlists {}
  foreach cell $cells {
    set netlist [file normalize [file join $netlist_dir $cell.spice]]
    if {![file exists $netlist]} { error "no extracted netlist $netlist" }
    dict set netlists $cell $netlist
    set ports($cell) [subckt_ports $netlist $cell]
  }
  set fixtures [plan_fixtures $cells $netlists]
  set leakage [plan_leakage $cells]
  set sequential [lmap cell $cells { expr {[is_sequential $cell] ? $cell : [continue]} }]

  set deck [list "* retally characterisation, corner $corner_name" .control \
    "pre_set num_threads=1" "pre_osdi $osdi/psp103.osdi" "pre_osdi $osdi/psp103_nqs.osdi" \
    "set rndseed=1" "set width=200" "echo \"@cell leakage\"" rusage]
  set expected {}
  set count 0

  # leakage of every combinational vector in one operating point, and of every flip-flop state in another
  if {[llength $leakage]} {
    set measures {}
    foreach fixture $leakage {
      set id [item_id $fixture]
      lappend measures $id.i "i(vdd_$id) + i(vhi_$id)"
    }
    set text [leakage_circuit $leakage $corner [dict values $netlists] [array get ports]]
    lappend deck {*}[op_lines $run_dir leakage.cir $text $measures count expected]
  }
  if {[llength $sequential]} {
    set measures {}
    foreach cell $sequential {
      set flop [ff_info $cell]
      foreach state [ff_states] {
        set id [ff_leak_id $cell $state]
        lappend measures $id.i "i(vdd_$id) + i(vhi_$id)"
        foreach {name probe} [ff_leak_probes $flop $id] { lappend measures $id.v.$name "v($probe)" }
      }
    }
    set text [flop_leakage_circuit $sequential $corner [dict values $netlists] [array get ports]]
    lappend deck {*}[op_lines $run_dir flops.cir $text $measures count expected]
  }

  set conditional [dict create]
  set current ""
  foreach fixture $fixtures {
    set id [dict get $fixture id]
    set cell [dict get $fixture cell]
    if {$cell ne $current} {
      lappend deck "echo \"@cell $cell\"" rusage
      set current $cell
    }
    write_file [file join $run_dir $id.cir] "[join [fixture_circuit $fixture $corner [dict get $netlists $cell] $ports($cell)] \n]\n"
    lappend deck "source $id.cir"
    set saved [list "i(vdd)" "i(vin)" "v(in)"]
    foreach output [dict keys [dict get [cell_info $cell] outputs]] { lappend saved "v(out_$output)" }
    lappend deck "save [join $saved]"
    lappend deck {*}[rank_lines $fixture $corner count expected]
    for {set k 0} {$k < [llength [dict get $fixture states]]} {incr k} {
      set rise [needed $fixture $k rise]
      set fall [needed $fixture $k fall]
      if {$rise eq "1" && $fall eq "1"} {
        lappend deck {*}[table_runs $fixture $k $corner both count]
        lappend expected {*}[table_keys $fixture $k $corner both]
        continue
      }
      lappend deck "let t_need = $rise" "set need_rise = \"\$&t_need\"" "let t_need = $fall" "set need_fall = \"\$&t_need\""
      foreach part {both rise fall} test {{$need_rise & $need_fall} {$need_rise & ($need_fall eq 0)} {($need_rise eq 0) & $need_fall}} {
        lappend deck "if $test" {*}[table_runs $fixture $k $corner $part count] end
        dict set conditional $id $k $part [table_keys $fixture $k $corner $part]
      }
    }
    lappend deck remcirc
  }

  set searches {}
  foreach cell $sequential {
    lassign [ff_deck $cell $corner [dict get $netlists $cell] $ports($cell) $run_dir count] lines keys ids
    lappend deck {*}$lines
    lappend expected {*}$keys
    lappend searches {*}[lmap id $ids { list $id [dict keys [dict get [ff_info $cell] polarity]] }]
  }
  lappend deck "echo \"@cell end\"" rusage .endc .end
  write_file [file join $run_dir session.sp] "[join $deck \n]\n"
  dict create corner $corner_name fixtures $fixtures leakage $leakage expected $expected conditional $conditional \
    sequential $sequential searches $searches netlists $netlists cells $cells
}

proc printed {text key} {
  if {![regexp -line "^@m [string map {. \\.} $key] (\\S+)\\s*\$" $text -> value]} {
    error "ngspice output has no $key"
  }
  return $value
}

# keys that depend on what ngspice chose: the tables of the states and edges that a ranking kept, and
# the steps of each search
proc expected_keys {plan text} {
  set expected [dict get $plan expected]
  foreach fixture [dict get $plan fixtures] {
    set id [dict get $fixture id]
    if {![dict exists [dict get $plan conditional] $id]} continue
    set choices [dict create]
    foreach group [dict get $fixture groups] {
      if {[llength [dict get $group states]] == 1} continue
      foreach key [choice_keys $group] {
        dict set choices [dict get $group name].$key [printed $text $id.choice.[dict get $group name].$key]
      }
    }
    dict for {k parts} [dict get $plan conditional $id] {
      set rise [needed $fixture $k rise $choices]
      set fall [needed $fixture $k fall $choices]
      set part [expr {$rise && $fall ? "both" : $rise ? "rise" : $fall ? "fall" : ""}]
      if {$part ne ""} { lappend expected {*}[dict get $parts $part] }
    }
  }
  foreach search [dict get $plan searches] {
    lassign $search id outputs
    set steps [printed $text $id.steps]
    if {![string is integer -strict $steps] || $steps < 0} { error "$id: ngspice printed '$steps' steps" }
    lappend expected {*}[search_keys $id $outputs $steps]
  }
  return $expected
}

proc run_session {run_dir} {
  set start [clock milliseconds]
  if {[catch { exec ngspice -b session.sp >& [file join $run_dir session.out] } message]} {
    set reason $message
    foreach line [split [read_file [file join $run_dir session.out]] \n] {
      if {[string match "Error*" $line]} {
        set reason $line
        break
      }
    }
    error "ngspice failed in $run_dir: $reason"
  }
  expr {([clock milliseconds] - $start) / 1000.0}
}

# seconds of each part of the session, from the elapsed times that ngspice printed at its start
proc part_seconds {text} {
  set marks {}
  set name ""
  foreach line [split $text \n] {
    if {[regexp {^@cell (\S+)} $line -> name]} continue
    if {$name ne "" && [regexp {^Total elapsed time \(seconds\) = (\S+)} $line -> seconds]} {
      lappend marks $name $seconds
      set name ""
    }
  }
  if {[lindex $marks end-1] ne "end"} { error "ngspice output has no elapsed time at its end" }
  set parts [dict create]
  foreach {name seconds} [lrange $marks 0 end-2] {next_name next} [lrange $marks 2 end] {
    dict set parts $name [expr {$next - $seconds}]
  }
  return $parts
}

# transients of each cell, from the line that ngspice printed before each
proc transient_counts {plan text} {
  set counts [dict create]
  foreach cell [dict get $plan cells] { dict set counts $cell 0 }
  foreach line [split $text \n] {
    if {[regexp {^@run (\S+)\s*$} $line -> cell]} {
      if {![dict exists $counts $cell]} { error "ngspice output has a run of $cell, which the session does not hold" }
      dict incr counts $cell
    }
  }
  return $counts
}

proc rank_sums {fixture group values edges} {
  global rank_points
  set id [dict get $fixture id]
  set output [dict get $group output]
  set sums {}
  foreach k [dict get $group states] {
    set sum 0.0
    foreach point $rank_points {
      lassign $point i j
      foreach edge $edges {
        set sum [expr {$sum + [dict get $values "$id.$k.$i.$j.$output.d$edge"]}]
      }
    }
    lappend sums $sum
  }
  return $sums
}

proc kept_state {fixture group values key} {
  set id [dict get $fixture id]
  set states [dict get $group states]
  set choice [dict get $values "$id.choice.[dict get $group name].$key"]
  if {$choice != int($choice) || (int($choice) ni $states && int($choice) != -1)} {
    error "$id [dict get $group name]: ngspice kept side state '$choice', none of $states, for $key"
  }
  expr {int($choice)}
}

# the candidates that ngspice kept for an input edge, checked point by point against the measured
# delays: each the slowest state there, leaving out the state that a group of its own holds, unless
# a candidate kept before gives the candidate share of that delay; ngspice compares six-digit
# copies, so a near tie may go either way
proc check_candidates {fixture group values edge {exclude -1}} {
  global rank_points candidate_share
  set fixture_id [dict get $fixture id]
  set id "$fixture_id [dict get $group name]"
  set states [dict get $group states]
  set output [dict get $group output]
  set tie 1e-5
  set kept {}
  foreach point $rank_points n [positions $rank_points] {
    lassign $point i j
    set delays [dict create]
    foreach k $states {
      if {$k != $exclude} { dict set delays $k [dict get $values "$fixture_id.$k.$i.$j.$output.d$edge"] }
    }
    set top [max_of [dict values $delays]]
    set slowest [lindex [dict keys $delays] [index_of_max [dict values $delays]]]
    set best_kept [expr {[llength $kept] ? [max_of [lmap k $kept { dict get $delays $k }]] : -1e30}]
    set choice [kept_state $fixture $group $values $edge.$n]
    if {$choice == -1} {
      if {$best_kept < $candidate_share * $top * (1 - $tie)} {
        error "$id: ngspice kept no candidate for the input $edge at ranking point $n, but state $slowest is slower than every candidate"
      }
      continue
    }
    if {$choice == $exclude} { error "$id: ngspice kept the fastest state $choice for the input $edge too" }
    if {[dict get $delays $choice] < $top * (1 - $tie)} {
      error "$id: ngspice kept side state $choice for the input $edge at ranking point $n, but state $slowest is slower"
    }
    if {$best_kept >= $candidate_share * [dict get $delays $choice] * (1 + $tie)} {
      error "$id: ngspice kept side state $choice for the input $edge at ranking point $n, where a candidate kept before comes within [expr {100 * $candidate_share}] % of it"
    }
    if {$choice ni $kept} { lappend kept $choice }
  }
  return $kept
}

proc check_fastest {fixture group values} {
  set id "[dict get $fixture id] [dict get $group name]"
  set states [dict get $group states]
  set sums [rank_sums $fixture $group $values {rise fall}]
  set choice [kept_state $fixture $group $values fast]
  set fastest [lindex $states [index_of_min $sums]]
  if {[lindex $sums [lsearch $states $choice]] > [lindex $sums [lsearch $states $fastest]] * (1 + 1e-5)} {
    error "$id: ngspice kept side state $choice as the fastest, but state $fastest is faster"
  }
  return $choice
}

proc when_of_states {states} {
  set terms [lmap state $states { when_of $state }]
  if {[llength $terms] == 1} { return [lindex $terms 0] }
  join [lmap term $terms { string cat ( $term ) }] " | "
}

# supply energy in pJ, leakage in pW, charge as capacitance in pF
proc reduce {plan values} {
  set vdd [dict get [corner_info [dict get $plan corner]] vdd]
  set results [dict create]

  foreach fixture [dict get $plan leakage] {
    set power [expr {-$vdd * [dict get $values "[item_id $fixture].i"] * 1e12}]
    dict set results [dict get $fixture cell] leakage [when_of [dict get $fixture vector]] $power
  }

  foreach fixture [dict get $plan fixtures] {
    set cell [dict get $fixture cell]
    set sides [lmap state [dict get $fixture states] { dict get $state side }]
    foreach group [dict get $fixture groups] {
      set states [dict get $group states]

      # each run is the state of the rising and of the falling input; a slow group with several
      # candidates gets an arc for each, and the Liberty writer takes each entry from the slowest
      if {[llength $states] == 1} {
        set runs [dict create slow [list [list [lindex $states 0] [lindex $states 0]]]]
        set fastest -1
      } else {
        set fastest [expr {[dict get $group both] ? [check_fastest $fixture $group $values] : -1}]
        set rises [check_candidates $fixture $group $values rise $fastest]
        set falls [check_candidates $fixture $group $values fall $fastest]
        set pairs {}
        for {set m 0} {$m < max([llength $rises], [llength $falls])} {incr m} {
          lappend pairs [list [lindex $rises [expr {min($m, [llength $rises] - 1)}]] \
            [lindex $falls [expr {min($m, [llength $falls] - 1)}]]]
        }
        set runs [dict create slow $pairs]
        if {$fastest >= 0} { dict set runs fast [list [list $fastest $fastest]] }
      }

      dict for {kind pairs} $runs {
        if {$kind eq "fast"} {
          set allowed [list $fastest]
        } else {
          set allowed [lsearch -all -inline -exact -not $states $fastest]
        }
        set when [expr {[dict get $group both] ? [when_of_states [lmap k $allowed { lindex $sides $k }]] : ""}]
        foreach run $pairs {
          lassign $run rise_run fall_run
          set arc [dict create cell $cell output [dict get $group output] pin [dict get $fixture pin] \
            sense [dict get $group sense] side [lindex $sides $rise_run] side_fall [lindex $sides $fall_run] \
            states [lmap k $allowed { lindex $sides $k }] when $when \
            table [arc_table $fixture $group $plan $values $results $rise_run $fall_run]]
          set arcs [expr {[dict exists $results $cell arcs] ? [dict get $results $cell arcs] : {}}]
          lappend arcs $arc
          dict set results $cell arcs $arcs
        }
      }
    }
  }
  foreach cell [dict get $plan sequential] {
    set data [ff_reduce $cell [dict get $plan corner] $values [dict get $plan netlists $cell]]
    dict set results $cell $data
  }
  return $results
}

# tables of one group from the runs of its rising and falling input, each a side state
proc arc_table {fixture group plan values results rise_run fall_run} {
  global settle_share
  set corner [corner_info [dict get $plan corner]]
  set vdd [dict get $corner vdd]
  set cell [dict get $fixture cell]
  set grid [cell_grid $cell]
  set info [cell_info $cell]
  set inputs [dict get $info inputs]
  set id [dict get $fixture id]
  set pin [dict get $fixture pin]
  set output [dict get $group output]
  set positive [expr {[dict get $group sense] eq "positive_unate"}]
  set table [dict create]
  foreach edge {rise fall} k [list $rise_run $fall_run] {
    set side [dict get [lindex [dict get $fixture states] $k] side]
    set low_state [full_vector $inputs [dict merge $side [list $pin 0]]]
    set high_state [full_vector $inputs [dict merge $side [list $pin 1]]]
    set leak_low [expr {[dict get $results $cell leakage [when_of $low_state]] * 1e-12}]
    set leak_high [expr {[dict get $results $cell leakage [when_of $high_state]] * 1e-12}]
    set output_rises [expr {($edge eq "rise") == $positive}]
    set out [expr {$output_rises ? "rise" : "fall"}]
    set before [expr {$edge eq "rise" ? "v0" : "v1"}]
    set after [expr {$edge eq "rise" ? "v1" : "v2"}]
    set starting [expr {$edge eq "rise" ? $low_state : $high_state}]
    set ending [expr {$edge eq "rise" ? $high_state : $low_state}]
    foreach i [dict get $grid slews] {
      foreach j [dict get $grid loads] {
        set window [window $cell [dict get $fixture pin] $corner [lindex [slew_index] $i] [lindex [load_index] $j]]
        dict with window {}
        set key "$id.$k.$i.$j"

        # every output must start and end the half at the levels that its function gives
        foreach {other function} [dict get $info outputs] {
          foreach level {before after} vector [list $starting $ending] where {start end} {
            set value [dict get $values $key.[set $level]$other]
            set target [expr {[logic_eval $function $vector] ? $vdd : 0.0}]
            if {abs($value - $target) > $settle_share * $vdd} {
              error "$id at slew $i load $j: $other is [format %.4f $value] V at the $where of the input $edge, not settled"
            }
          }
        }
        set leak [expr {$edge eq "rise" ? $leak_low * $t1 + $leak_high * ($t2 - $t1) : $leak_low * ($stop - $t2)}]
        set supply [expr {-$vdd * [dict get $values $key.e$edge] - $leak * 1e-9}]

        # the charge that the supply put on each load is the load's, not the cell's
        set supply [expr {$supply - [load_energy $values $key [dict keys [dict get $info outputs]] \
          [dict get $fixture outputs] [lindex [load_index] $j] $before $after $vdd]}]
        dict set table cell_$out $i $j [expr {[dict get $values $key.$output.d$edge] * 1e9}]
        dict set table ${out}_transition $i $j [expr {[dict get $values $key.$output.s$edge] * 1e9}]
        dict set table ${out}_power $i $j [expr {$supply * 1e12}]
        if {$i == 2 && $j == 0} {
          set charge [dict get $values $key.q$edge]
          dict set table ${edge}_capacitance $i $j [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
        }
      }
    }
  }
  return $table
}

proc format_results {results meta} {
  set text "# written by scripts/char/session.tcl\n"
  append text "meta [list $meta]\n"
  dict for {cell data} $results {
    append text "cell [list $cell] {\n"
    dict for {key value} $data {
      if {$key eq "arcs"} {
        append text "  arcs {\n"
        foreach arc $value { append text "    [list $arc]\n" }
        append text "  }\n"
      } else {
        append text "  [list $key] [list $value]\n"
      }
    }
    append text "}\n"
  }
  return $text
}

# timing groups that the Liberty writes for a cell: one for each output, pin, sense and when, and for a
# flip-flop its outputs and checks
proc group_count {cell data} {
  if {[is_physical $cell]} { return 0 }
  set keys {}
  foreach arc [expr {[dict exists $data arcs] ? [dict get $data arcs] : {}}] {
    lappend keys [list [dict get $arc output] [dict get $arc pin] [dict get $arc sense] [dict get $arc when]]
  }
  set count [llength [lsort -unique $keys]]
  if {[is_sequential $cell]} {
    incr count 2
    if {[llength [dict get [cell_grid $cell] widths]]} { incr count }
  }
  return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] < 4} {
    puts stderr "usage: tclsh scripts/char/session.tcl CORNER RUN_DIR NETLIST_DIR CELL..."
    exit 2
  }
  set cells [lassign $argv corner_name run_dir netlist_dir]
  file delete -force $run_dir
  file mkdir $run_dir
  set plan [write_session $corner_name $cells $netlist_dir $run_dir]
  cd $run_dir
  set seconds [run_session .]
  set text [read_file session.out]
  set values [read_measures $text [expected_keys $plan $text]]
  set results [reduce $plan $values]
  set version [lindex [regexp -inline {ngspice-\S+} [exec ngspice --version]] 0]
  set parts [part_seconds $text]
  set counts [transient_counts $plan $text]
  set per_cell [dict create]
  foreach cell $cells {
    set part [expr {[dict exists $parts $cell] ? [dict get $parts $cell] : 0.0}]
    dict set per_cell $cell [dict create groups [group_count $cell [dict get $results $cell]] \
      transients [dict get $counts $cell] seconds [format %.1f $part]]
  }
  set transients [tcl::mathop::+ {*}[lmap cell $cells { dict get $counts $cell }]]
  set meta [dict create corner $corner_name seconds $seconds transients $transients \
    measurements [dict size $values] simulator $version leakage_seconds [format %.1f [dict get $parts leakage]] \
    cells $per_cell]
  write_file results.tcl [format_results $results $meta]
  puts "characterised [join $cells {, }] at $corner_name: $transients transients in $seconds s"
  dict for {cell figures} $per_cell {
    puts "  $cell: [dict get $figures groups] groups, [dict get $figures transients] transients, [dict get $figures seconds] s"
  }
}
