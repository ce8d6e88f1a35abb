# usage: tclsh scripts/char/session.tcl CORNER RUN_DIR NETLIST_DIR CELL...
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] sequential.tcl]

# side states are ranked at these grid points before the tables are run
set rank_points {{1 1} {3 3}}

# the output must end within this share of VDD of its rail
set settle_share 0.01

proc ns {value} { format %.6gn $value }

proc full_vector {inputs partial} {
  set vector {}
  foreach pin $inputs { lappend vector $pin [dict get $partial $pin] }
  return $vector
}

# one group for each pin, output and sense, holding the side states that sensitise it
proc plan_groups {cells} {
  set groups {}
  foreach cell $cells {
    if {[is_physical $cell] || [is_sequential $cell]} continue
    set keys {}
    set states [dict create]
    foreach arc [sensitised $cell] {
      set key [list [dict get $arc output] [dict get $arc pin] [dict get $arc sense]]
      if {$key ni $keys} { lappend keys $key }
      dict lappend states $key [dict get $arc side]
    }
    set number 0
    foreach key $keys {
      lassign $key output pin sense
      set other [list $output $pin [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]]
      lappend groups [dict create cell $cell name g[incr number] output $output pin $pin sense $sense \
        states [dict get $states $key] both [expr {$other in $keys}]]
    }
  }
  return $groups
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

# leakage: every input vector of every cell in one circuit, each with its own supplies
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

# one arc group: the switching pin, a dc source on every side pin, a load on every output
proc group_circuit {group corner netlist ports} {
  set cell [dict get $group cell]
  set info [cell_info $cell]
  set lines [deck_header "retally [dict get $group cell] [dict get $group pin] to [dict get $group output]" \
    $corner [list $netlist]]
  lappend lines "vdd vdd 0 {vdd}" "vin in 0 pwl(0 0 1n 0)"
  set map [dict create [dict get $group pin] in]
  foreach pin [dict get $info inputs] {
    if {$pin eq [dict get $group pin]} continue
    dict set map $pin side_$pin
    lappend lines "vside_$pin side_$pin 0 dc 0"
  }
  foreach output [dict keys [dict get $info outputs]] {
    dict set map $output out_$output
    lappend lines "cload_$output out_$output 0 [lindex [load_index] 0]p"
  }
  lappend lines "xdut [cell_nodes $cell $ports $map] $cell" .end
}

# window of one transient, in ns
proc window {group corner slew load} {
  set drive [dict get [cell_info [dict get $group cell]] drive]
  set constant [expr {$drive * [dict get $corner slow] * ($load + 0.005)}]
  set ramp [expr {$slew / 0.6}]
  set t1 0.05
  set half [expr {$ramp + 10 * $constant + 0.2}]
  set t2 [expr {$t1 + $half}]
  dict create ramp $ramp t1 $t1 t2 $t2 stop [expr {$t2 + $half}] step [expr {max(0.0005, $constant / 10)}]
}

proc stimulus {group window load vdd} {
  dict with window {}
  set lines [list "alter cload_[dict get $group output] [format %.6gf [expr {$load * 1000}]]"]
  lappend lines "alter @vin\[pwl\] = \[ 0 0 [ns $t1] 0 [ns [expr {$t1 + $ramp}]] $vdd [ns $t2] $vdd [ns [expr {$t2 + $ramp}]] 0 \]"
  lappend lines "tran [ns $step] [ns $stop]"
}

proc delay_measures {group vdd t2} {
  set half [expr {$vdd / 2}]
  set low [expr {0.2 * $vdd}]
  set high [expr {0.8 * $vdd}]
  set output out_[dict get $group output]
  set positive [expr {[dict get $group sense] eq "positive_unate"}]
  set measures {}
  foreach {input_edge start} [list rise 0 fall $t2] {
    set output_edge [expr {($input_edge eq "rise") == $positive ? "rise" : "fall"}]
    set td "td=[ns $start]"
    lappend measures d$input_edge "trig v(in) val=$half $input_edge=1 $td targ v($output) val=$half $output_edge=1 $td"
    if {$output_edge eq "rise"} {
      lappend measures s$input_edge "trig v($output) val=$low rise=1 $td targ v($output) val=$high rise=1 $td"
    } else {
      lappend measures s$input_edge "trig v($output) val=$high fall=1 $td targ v($output) val=$low fall=1 $td"
    }
  }
  return $measures
}

proc side_levels {sides levels choice} {
  set lines {}
  foreach pin $sides {
    lappend lines "compose levels values [join [dict get $levels $pin]]" "let level = levels\[$choice\]" \
      "alter vside_$pin dc = \$&level"
  }
  return $lines
}

proc table_measures {group corner i j} {
  set info [cell_info [dict get $group cell]]
  set vdd [dict get $corner vdd]
  set window [window $group $corner [lindex [slew_index] $i] [lindex [load_index] $j]]
  dict with window {}
  set measures [delay_measures $group $vdd $t2]
  lappend measures \
    erise "integ i(vdd) from=0 to=[ns $t2]" \
    efall "integ i(vdd) from=[ns $t2] to=[ns $stop]" \
    qrise "integ i(vin) from=0 to=[ns $t2]" \
    qfall "integ i(vin) from=[ns $t2] to=[ns $stop]"
  foreach output [dict keys [dict get $info outputs]] {
    lappend measures \
      v0$output "find v(out_$output) at=[ns $t1]" \
      v1$output "find v(out_$output) at=[ns $t2]" \
      v2$output "find v(out_$output) at=[ns [expr {$stop - 0.001}]]"
  }
  return $measures
}

proc table_keys {group corner id prefix} {
  set keys {}
  for {set i 0} {$i < [llength [slew_index]]} {incr i} {
    for {set j 0} {$j < [llength [load_index]]} {incr j} {
      foreach {quantity measure} [table_measures $group $corner $i $j] {
        lappend keys "$id.$prefix$i.$j.$quantity"
      }
    }
  }
  return $keys
}

proc table_runs {group corner id prefix countVar} {
  upvar $countVar count
  set lines {}
  for {set i 0} {$i < [llength [slew_index]]} {incr i} {
    for {set j 0} {$j < [llength [load_index]]} {incr j} {
      set load [lindex [load_index] $j]
      set window [window $group $corner [lindex [slew_index] $i] $load]
      lappend lines {*}[stimulus $group $window $load [dict get $corner vdd]]
      foreach {quantity measure} [table_measures $group $corner $i $j] {
        lappend lines "meas tran m[incr count] $measure" "echo \"@m $id.$prefix$i.$j.$quantity \$&m$count\""
      }
      lappend lines "destroy all"
    }
  }
  return $lines
}

proc write_session {corner_name cells netlist_dir run_dir} {
  global env rank_points
  set corner [corner_info $corner_name]
  set vdd [dict get $corner vdd]
  set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
  set slews [slew_index]
  set loads [load_index]
  set groups [plan_groups $cells]
  set leakage [plan_leakage $cells]

  set netlists {}
  foreach cell $cells {
    set netlist [file normalize [file join $netlist_dir $cell.spice]]
    if {![file exists $netlist]} { error "no extracted netlist $netlist" }
    dict set netlists $cell $netlist
    set ports($cell) [subckt_ports $netlist $cell]
  }

  set deck [list "* retally characterisation, corner $corner_name" .control \
    "pre_set num_threads=1" "pre_osdi $osdi/psp103.osdi" "pre_osdi $osdi/psp103_nqs.osdi" \
    "set rndseed=1" "set width=200"]
  set expected {}
  set count 0

  # leakage per input vector
  write_file [file join $run_dir leakage.cir] "[join [leakage_circuit $leakage $corner [dict values $netlists] [array get ports]] \n]\n"
  lappend deck "source leakage.cir"
  set saved {}
  foreach fixture $leakage {
    lappend saved "i(vdd_[item_id $fixture])" "i(vhi_[item_id $fixture])"
  }
  lappend deck "save [join $saved]" op
  foreach fixture $leakage {
    set id [item_id $fixture]
    lappend deck "let m[incr count] = i(vdd_$id) + i(vhi_$id)" "echo \"@m $id.i \$&m$count\""
    lappend expected $id.i
  }
  lappend deck "destroy all" remcirc

  set conditional [dict create]
  foreach group $groups {
    set id [item_id $group]
    set cell [dict get $group cell]
    set info [cell_info $cell]
    set states [dict get $group states]
    set sides [lsearch -all -inline -exact -not [dict get $info inputs] [dict get $group pin]]
    write_file [file join $run_dir $id.cir] "[join [group_circuit $group $corner [dict get $netlists $cell] $ports($cell)] \n]\n"
    lappend deck "source $id.cir"
    set saved [list "i(vdd)" "i(vin)" "v(in)"]
    foreach output [dict keys [dict get $info outputs]] { lappend saved "v(out_$output)" }
    lappend deck "save [join $saved]"

    # rank the side states by the sum of their delays for each input edge, and keep the slowest
    set levels [dict create]
    foreach pin $sides {
      dict set levels $pin [lmap state $states { expr {[dict get $state $pin] ? $vdd : 0} }]
    }
    if {[llength $states] > 1} {
      for {set k 0} {$k < [llength $states]} {incr k} {
        foreach pin $sides { lappend deck "alter vside_$pin dc = [lindex [dict get $levels $pin] $k]" }
        lappend deck "set rise_$k = 0" "set fall_$k = 0"
        foreach point $rank_points {
          lassign $point i j
          set load [lindex $loads $j]
          set window [window $group $corner [lindex $slews $i] $load]
          lappend deck {*}[stimulus $group $window $load $vdd]
          foreach {quantity measure} [delay_measures $group $vdd [dict get $window t2]] {
            if {![string match d* $quantity]} continue
            set edge [string range $quantity 1 end]
            set key "$id.rank.$k.$i.$j.$quantity"
            lappend deck "meas tran m[incr count] $measure" "echo \"@m $key \$&m$count\"" \
              "let sum = \$${edge}_$k + m$count" "set ${edge}_$k = \$&sum"
            lappend expected $key
          }
          lappend deck "destroy all"
        }
      }
      # a pin that drives the output with both senses also gets its fastest state in a group of its own
      set split [dict get $group both]
      if {$split} {
        lappend deck "let fastest = 0" "let low = \$rise_0 + \$fall_0"
        for {set k 1} {$k < [llength $states]} {incr k} {
          lappend deck "let candidate = \$rise_$k + \$fall_$k" "if candidate < low" "let fastest = $k" "let low = candidate" end
        }
        lappend deck "echo \"@m $id.choice.fast \$&fastest\""
        lappend expected $id.choice.fast
      }
      foreach edge {rise fall} {
        lappend deck "let best_$edge = -1" "let top = -1e30"
        for {set k 0} {$k < [llength $states]} {incr k} {
          lappend deck "let candidate = \$${edge}_$k"
          if {$split} { lappend deck "if fastest eq $k" "let candidate = -1e30" end }
          lappend deck "if candidate > top" "let best_$edge = $k" "let top = candidate" end
        }
        lappend deck "echo \"@m $id.choice.$edge \$&best_$edge\""
        lappend expected $id.choice.$edge
      }
      lappend deck {*}[side_levels $sides $levels best_rise]
      lappend deck {*}[table_runs $group $corner $id "" count]
      lappend deck "if best_fall ne best_rise" {*}[side_levels $sides $levels best_fall]
      lappend deck {*}[table_runs $group $corner $id fall. count] end
      dict set conditional $id [table_keys $group $corner $id fall.]
      if {$split} {
        lappend deck {*}[side_levels $sides $levels fastest]
        lappend deck {*}[table_runs $group $corner $id fast. count]
        lappend expected {*}[table_keys $group $corner $id fast.]
      }
    } else {
      foreach pin $sides { lappend deck "alter vside_$pin dc = [lindex [dict get $levels $pin] 0]" }
      lappend deck {*}[table_runs $group $corner $id "" count]
    }
    lappend expected {*}[table_keys $group $corner $id ""]
    lappend deck remcirc
  }

  set sequential [lmap cell $cells { expr {[is_sequential $cell] ? $cell : [continue]} }]
  foreach cell $sequential {
    lassign [ff_deck $cell $corner [dict get $netlists $cell] $ports($cell) $run_dir count] lines keys
    lappend deck {*}$lines
    lappend expected {*}$keys
  }
  lappend deck .endc .end
  write_file [file join $run_dir session.sp] "[join $deck \n]\n"
  dict create corner $corner_name groups $groups leakage $leakage expected $expected conditional $conditional \
    sequential $sequential
}

# the second table run of a group is made only where the edges keep different side states
proc expected_keys {plan text} {
  set expected [dict get $plan expected]
  dict for {id keys} [dict get $plan conditional] {
    set choices {}
    foreach edge {rise fall} {
      if {![regexp -line "^@m $id\\.choice\\.$edge (\\S+)\\s*\$" $text -> value]} {
        error "ngspice output has no side state for $id on the input $edge"
      }
      lappend choices $value
    }
    if {[lindex $choices 0] != [lindex $choices 1]} { lappend expected {*}$keys }
  }
  return $expected
}

proc run_session {run_dir} {
  set start [clock milliseconds]
  if {[catch { exec ngspice -b session.sp >& [file join $run_dir session.out] } message]} {
    error "ngspice failed in $run_dir: $message"
  }
  expr {([clock milliseconds] - $start) / 1000.0}
}

proc rank_sums {group values edges} {
  global rank_points
  set id [item_id $group]
  set sums {}
  for {set k 0} {$k < [llength [dict get $group states]]} {incr k} {
    set sum 0.0
    foreach point $rank_points {
      lassign $point i j
      foreach edge $edges {
        set sum [expr {$sum + [dict get $values "$id.rank.$k.$i.$j.d$edge"]}]
      }
    }
    lappend sums $sum
  }
  return $sums
}

proc kept_state {group values key} {
  set id [item_id $group]
  set count [llength [dict get $group states]]
  set choice [dict get $values "$id.choice.$key"]
  if {$choice != int($choice) || $choice < 0 || $choice >= $count} {
    error "$id: ngspice kept side state '$choice' of $count for the input $key"
  }
  expr {int($choice)}
}

# the state that ngspice kept for an input edge must be the slowest by the measured delays,
# leaving out the state that a group of its own holds
proc check_choice {group values edge {exclude -1}} {
  set id [item_id $group]
  set sums [rank_sums $group $values $edge]
  set choice [kept_state $group $values $edge]
  if {$choice == $exclude} { error "$id: ngspice kept the fastest state $choice for the input $edge too" }
  set others [lmap sum $sums { expr {[incr k] - 1 == $exclude ? -1e30 : $sum} }]
  set slowest [index_of_max $others]
  # ngspice compares six-digit copies, so a near tie may go either way
  if {[lindex $sums $choice] < [lindex $sums $slowest] * (1 - 1e-5)} {
    error "$id: ngspice kept side state $choice for the input $edge, but state $slowest is slower"
  }
  return $choice
}

proc check_fastest {group values} {
  set id [item_id $group]
  set sums [rank_sums $group $values {rise fall}]
  set choice [kept_state $group $values fast]
  set fastest [index_of_min $sums]
  if {[lindex $sums $choice] > [lindex $sums $fastest] * (1 + 1e-5)} {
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

  foreach group [dict get $plan groups] {
    set cell [dict get $group cell]
    set states [dict get $group states]

    # each run is the side state and the key prefix of the rising and of the falling input
    if {[llength $states] == 1} {
      set runs [dict create slow [list [list [lindex $states 0] ""] [list [lindex $states 0] ""]]]
      set fastest -1
    } else {
      set fastest [expr {[dict get $group both] ? [check_fastest $group $values] : -1}]
      set rise [check_choice $group $values rise $fastest]
      set fall [check_choice $group $values fall $fastest]
      set runs [dict create slow [list [list [lindex $states $rise] ""] \
        [list [lindex $states $fall] [expr {$fall == $rise ? "" : "fall."}]]]]
      if {$fastest >= 0} {
        dict set runs fast [list [list [lindex $states $fastest] fast.] [list [lindex $states $fastest] fast.]]
      }
    }

    dict for {kind run} $runs {
      lassign $run rise_run fall_run
      if {$kind eq "fast"} {
        set allowed [list [lindex $states $fastest]]
      } else {
        set allowed [lsearch -all -inline -exact -not $states [lindex $states $fastest]]
      }
      set when [expr {[dict get $group both] ? [when_of_states $allowed] : ""}]
      set arc [dict create cell $cell output [dict get $group output] pin [dict get $group pin] \
        sense [dict get $group sense] side [lindex $rise_run 0] side_fall [lindex $fall_run 0] \
        states $allowed when $when table [arc_table $group $plan $values $results $rise_run $fall_run]]
      set arcs [expr {[dict exists $results $cell arcs] ? [dict get $results $cell arcs] : {}}]
      lappend arcs $arc
      dict set results $cell arcs $arcs
    }
  }
  foreach cell [dict get $plan sequential] {
    dict set results $cell [ff_reduce $cell [dict get $plan corner] $values]
  }
  return $results
}

# tables of one group from the runs of its rising and falling input, each a side state and a key prefix
proc arc_table {group plan values results rise_run fall_run} {
  global settle_share
  set corner [corner_info [dict get $plan corner]]
  set vdd [dict get $corner vdd]
  set slews [slew_index]
  set loads [load_index]
  set cell [dict get $group cell]
  set info [cell_info $cell]
  set inputs [dict get $info inputs]
  set id [item_id $group]
  set pin [dict get $group pin]
  set output [dict get $group output]
  set positive [expr {[dict get $group sense] eq "positive_unate"}]
  set table [dict create]
  foreach edge {rise fall} run [list $rise_run $fall_run] {
    lassign $run side prefix
    set low_state [full_vector $inputs [dict merge $side [list $pin 0]]]
    set high_state [full_vector $inputs [dict merge $side [list $pin 1]]]
    set leak_low [expr {[dict get $results $cell leakage [when_of $low_state]] * 1e-12}]
    set leak_high [expr {[dict get $results $cell leakage [when_of $high_state]] * 1e-12}]
    set output_rises [expr {($edge eq "rise") == $positive}]
    set out [expr {$output_rises ? "rise" : "fall"}]
    set before [expr {$edge eq "rise" ? "v0" : "v1"}]
    set after [expr {$edge eq "rise" ? "v1" : "v2"}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
      for {set j 0} {$j < [llength $loads]} {incr j} {
        set window [window $group $corner [lindex $slews $i] [lindex $loads $j]]
        dict with window {}
        set key "$id.$prefix$i.$j"
        set final [dict get $values $key.$after$output]
        set target [expr {$output_rises ? $vdd : 0.0}]
        if {abs($final - $target) > $settle_share * $vdd} {
          error "$id at slew $i load $j: $output is [format %.4f $final] V at the end of the input $edge, not settled"
        }
        set leak [expr {$edge eq "rise" ? $leak_low * $t1 + $leak_high * ($t2 - $t1) : $leak_low * ($stop - $t2)}]
        set supply [expr {-$vdd * [dict get $values $key.e$edge] - $leak * 1e-9}]

        # the charge that the supply put on each load is the load's, not the cell's
        set supply [expr {$supply - [load_energy $values $key [dict keys [dict get $info outputs]] $output [lindex $loads $j] $before $after $vdd]}]
        dict set table cell_$out $i $j [expr {[dict get $values $key.d$edge] * 1e9}]
        dict set table ${out}_transition $i $j [expr {[dict get $values $key.s$edge] * 1e9}]
        dict set table ${out}_power $i $j [expr {$supply * 1e12}]
        set charge [dict get $values $key.q$edge]
        dict set table ${edge}_capacitance $i $j [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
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
  set transients [llength [dict keys $values *.drise]]
  foreach pattern {*.d1 *.q1 *.leak.*.vdd *.s?.k} { incr transients [llength [dict keys $values $pattern]] }
  set meta [dict create corner $corner_name seconds $seconds transients $transients \
    measurements [llength [dict get $plan expected]] simulator $version]
  write_file results.tcl [format_results $results $meta]
  puts "characterised [join $cells {, }] at $corner_name: $transients transients in $seconds s"
}
