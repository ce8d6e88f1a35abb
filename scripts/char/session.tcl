# usage: tclsh scripts/char/session.tcl CORNER RUN_DIR NETLIST_DIR CELL...
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc ns {value} { format %.6gn $value }

proc full_vector {inputs partial} {
  set vector {}
  foreach pin $inputs { lappend vector $pin [dict get $partial $pin] }
  return $vector
}

# fixtures: one per input vector for leakage, one per sensitised arc for the tables
proc plan_fixtures {cells} {
  set fixtures {}
  foreach cell $cells {
    set info [cell_info $cell]
    set inputs [dict get $info inputs]
    set number 0
    foreach vector [input_vectors $inputs] {
      lappend fixtures [dict create cell $cell kind leakage name l[incr number] vector $vector]
    }
    if {[is_physical $cell]} continue
    set number 0
    foreach arc [sensitised $cell] {
      dict set arc cell $cell
      dict set arc kind arc
      dict set arc name f[incr number]
      lappend fixtures $arc
    }
  }
  return $fixtures
}

proc fixture_id {fixture} { return "[dict get $fixture cell]_[dict get $fixture name]" }

proc fixture_netlist {fixture ports} {
  set id [fixture_id $fixture]
  set info [cell_info [dict get $fixture cell]]
  set inputs [dict get $info inputs]
  set outputs [dict keys [dict get $info outputs]]
  set lines [list "vdd_$id vdd_$id 0 {vdd}"]
  set high hi
  if {[dict get $fixture kind] eq "leakage"} {
    set levels [dict get $fixture vector]
    set high hi_$id
    lappend lines "vhi_$id hi_$id 0 {vdd}"
  } else {
    set levels [dict get $fixture side]
    lappend lines "vin_$id in_$id 0 pwl(0 0 1n 0)"
  }
  set nodes {}
  foreach port $ports {
    if {$port eq "VDD"} {
      lappend nodes vdd_$id
    } elseif {$port eq "VSS"} {
      lappend nodes 0
    } elseif {[dict get $fixture kind] eq "arc" && $port eq [dict get $fixture pin]} {
      lappend nodes in_$id
    } elseif {$port in $inputs} {
      lappend nodes [expr {[dict get $levels $port] ? $high : "0"}]
    } elseif {$port in $outputs} {
      lappend nodes ${port}_$id
      if {[dict get $fixture kind] eq "arc"} {
        lappend lines "c${port}_$id ${port}_$id 0 1f"
      }
    } else {
      error "[dict get $fixture cell] port $port is neither a pin nor a rail"
    }
  }
  lappend lines "x$id $nodes [dict get $fixture cell]"
  return $lines
}

# expected output time constant in ns
proc time_constant {fixture corner load} {
  set drive [dict get [cell_info [dict get $fixture cell]] drive]
  expr {$drive * [dict get $corner slow] * ($load + 0.005)}
}

proc edge_measures {id output sense vdd t2} {
  set half [expr {$vdd / 2}]
  set low [expr {0.2 * $vdd}]
  set high [expr {0.8 * $vdd}]
  set measures {}
  foreach {input_edge start} [list rise 0 fall $t2] {
    set positive [expr {$sense eq "positive_unate"}]
    set output_edge [expr {($input_edge eq "rise") == $positive ? "rise" : "fall"}]
    set td "td=[ns $start]"
    lappend measures d$input_edge "trig v(in_$id) val=$half $input_edge=1 $td targ v(${output}_$id) val=$half $output_edge=1 $td"
    if {$output_edge eq "rise"} {
      lappend measures s$input_edge "trig v(${output}_$id) val=$low rise=1 $td targ v(${output}_$id) val=$high rise=1 $td"
    } else {
      lappend measures s$input_edge "trig v(${output}_$id) val=$high fall=1 $td targ v(${output}_$id) val=$low fall=1 $td"
    }
  }
  return $measures
}

proc write_session {corner_name cells netlist_dir run_dir} {
  global env
  set corner [corner_info $corner_name]
  set vdd [dict get $corner vdd]
  set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
  set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
  set fixtures [plan_fixtures $cells]
  set slews [slew_index]
  set loads [load_index]

  set deck [list "retally characterisation, corner $corner_name" \
    ".lib $models mos_[dict get $corner process]"]
  foreach cell $cells {
    set netlist [file normalize [file join $netlist_dir $cell.spice]]
    if {![file exists $netlist]} { error "no extracted netlist $netlist" }
    lappend deck ".include $netlist"
    set ports($cell) [subckt_ports $netlist $cell]
  }
  # a tight truncation error keeps the internal energy of large loads within 1 %
  lappend deck ".options trtol=1" ".param vdd=$vdd" ".temp [dict get $corner temp]" "vhi hi 0 {vdd}"
  foreach fixture $fixtures {
    lappend deck {*}[fixture_netlist $fixture $ports([dict get $fixture cell])]
  }

  lappend deck .control "pre_set num_threads=1" "pre_osdi $osdi/psp103.osdi" "pre_osdi $osdi/psp103_nqs.osdi" \
    "set rndseed=1" "set width=200"

  # only what the measurements read, to keep memory flat as the library grows
  set saved {}
  foreach fixture $fixtures {
    set id [fixture_id $fixture]
    lappend saved "i(vdd_$id)"
    if {[dict get $fixture kind] eq "leakage"} {
      lappend saved "i(vhi_$id)"
    } else {
      lappend saved "i(vin_$id)" "v(in_$id)" "v([dict get $fixture output]_$id)"
    }
  }
  lappend deck "save [join $saved]"
  set expected {}
  set count 0

  # leakage per input vector
  lappend deck op
  foreach fixture $fixtures {
    if {[dict get $fixture kind] ne "leakage"} continue
    set id [fixture_id $fixture]
    set key "$id.i"
    lappend deck "let m[incr count] = i(vdd_$id) + i(vhi_$id)" "echo \"@m $key \$&m$count\""
    lappend expected $key
  }
  lappend deck "destroy all"

  # tables, every fixture at once at each grid point
  set arcs [lmap fixture $fixtures {
    if {[dict get $fixture kind] ne "arc"} continue
    set fixture
  }]
  if {[llength $arcs]} {
    for {set i 0} {$i < [llength $slews]} {incr i} {
      set ramp [expr {[lindex $slews $i] / 0.6}]
      for {set j 0} {$j < [llength $loads]} {incr j} {
        set load [lindex $loads $j]
        set settle [max_of [lmap fixture $arcs { time_constant $fixture $corner $load }]]
        set fastest [lindex [lsort -real [lmap fixture $arcs { time_constant $fixture $corner $load }]] 0]
        set t1 0.05
        set half [expr {$ramp + 10 * $settle + 0.2}]
        set t2 [expr {$t1 + $half}]
        set stop [expr {$t2 + $half}]
        set step [expr {max(0.0005, $fastest / 10)}]
        foreach fixture $arcs {
          set id [fixture_id $fixture]
          set output [dict get $fixture output]
          lappend deck "alter c${output}_$id [format %.6gf [expr {$load * 1000}]]"
          lappend deck "alter @vin_$id\[pwl\] = \[ 0 0 [ns $t1] 0 [ns [expr {$t1 + $ramp}]] $vdd [ns $t2] $vdd [ns [expr {$t2 + $ramp}]] 0 \]"
        }
        lappend deck "tran [ns $step] [ns $stop]"
        foreach fixture $arcs {
          set id [fixture_id $fixture]
          set output [dict get $fixture output]
          set measures [edge_measures $id $output [dict get $fixture sense] $vdd $t2]
          lappend measures \
            erise "integ i(vdd_$id) from=0 to=[ns $t2]" \
            efall "integ i(vdd_$id) from=[ns $t2] to=[ns $stop]" \
            qrise "integ i(vin_$id) from=0 to=[ns $t2]" \
            qfall "integ i(vin_$id) from=[ns $t2] to=[ns $stop]" \
            vrise "find v(${output}_$id) at=[ns $t2]" \
            vfall "find v(${output}_$id) at=[ns [expr {$stop - 0.001}]]"
          foreach {quantity measure} $measures {
            set key "$id.$i.$j.$quantity"
            lappend deck "meas tran m[incr count] $measure" "echo \"@m $key \$&m$count\""
            lappend expected $key
          }
        }
        lappend deck "destroy all"
        dict set windows $i $j [dict create t1 $t1 t2 $t2 stop $stop]
      }
    }
  } else {
    set windows {}
  }
  lappend deck .endc .end
  write_file [file join $run_dir session.sp] "[join $deck \n]\n"
  return [dict create fixtures $fixtures expected $expected windows $windows]
}

proc run_session {run_dir} {
  set start [clock milliseconds]
  set status [catch {
    exec ngspice -b session.sp >& [file join $run_dir session.out]
  } message]
  if {$status} {
    error "ngspice failed in $run_dir: $message"
  }
  expr {([clock milliseconds] - $start) / 1000.0}
}

# supply energy in pJ, leakage in pW, charge as capacitance in pF
proc reduce {plan values corner_name} {
  set corner [corner_info $corner_name]
  set vdd [dict get $corner vdd]
  set slews [slew_index]
  set loads [load_index]
  set fixtures [dict get $plan fixtures]
  set results [dict create]

  foreach fixture $fixtures {
    if {[dict get $fixture kind] ne "leakage"} continue
    set cell [dict get $fixture cell]
    set power [expr {-$vdd * [dict get $values "[fixture_id $fixture].i"] * 1e12}]
    dict set results $cell leakage [when_of [dict get $fixture vector]] $power
  }

  foreach fixture $fixtures {
    if {[dict get $fixture kind] ne "arc"} continue
    set cell [dict get $fixture cell]
    set info [cell_info $cell]
    set inputs [dict get $info inputs]
    set id [fixture_id $fixture]
    set pin [dict get $fixture pin]
    set output [dict get $fixture output]
    set positive [expr {[dict get $fixture sense] eq "positive_unate"}]
    set low_state [full_vector $inputs [dict merge [dict get $fixture side] [list $pin 0]]]
    set high_state [full_vector $inputs [dict merge [dict get $fixture side] [list $pin 1]]]
    set leak_low [expr {[dict get $results $cell leakage [when_of $low_state]] * 1e-12}]
    set leak_high [expr {[dict get $results $cell leakage [when_of $high_state]] * 1e-12}]
    set table [dict create]
    for {set i 0} {$i < [llength $slews]} {incr i} {
      for {set j 0} {$j < [llength $loads]} {incr j} {
        set window [dict get $plan windows $i $j]
        dict with window {}
        set load [expr {[lindex $loads $j] * 1e-12}]
        set get [list apply {{values key} { dict get $values $key }} $values]
        foreach edge {rise fall} {
          set output_rises [expr {($edge eq "rise") == $positive}]
          set final [{*}$get "$id.$i.$j.v$edge"]
          set target [expr {$output_rises ? $vdd : 0.0}]
          if {abs($final - $target) > 0.02 * $vdd} {
            error "$id at slew $i load $j: $output is [format %.3f $final] V at the end of the input $edge, not settled"
          }
          set span [expr {$edge eq "rise" ? $t2 : $stop - $t2}]
          set leak [expr {$edge eq "rise" ? $leak_low * $t1 + $leak_high * ($t2 - $t1) : $leak_low * ($stop - $t2)}]
          set supply [expr {-$vdd * [{*}$get "$id.$i.$j.e$edge"] - $leak * 1e-9}]
          if {$output_rises} { set supply [expr {$supply - $load * $vdd * $vdd}] }
          set out [expr {$output_rises ? "rise" : "fall"}]
          dict set table cell_$out $i $j [expr {[{*}$get "$id.$i.$j.d$edge"] * 1e9}]
          dict set table ${out}_transition $i $j [expr {[{*}$get "$id.$i.$j.s$edge"] * 1e9}]
          dict set table ${out}_power $i $j [expr {$supply * 1e12}]
          set charge [{*}$get "$id.$i.$j.q$edge"]
          dict set table ${edge}_capacitance $i $j [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
        }
      }
    }
    dict set fixture table $table
    set arcs [expr {[dict exists $results $cell arcs] ? [dict get $results $cell arcs] : {}}]
    lappend arcs $fixture
    dict set results $cell arcs $arcs
  }
  return $results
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
  set values [read_measures [read_file session.out] [dict get $plan expected]]
  set results [reduce $plan $values $corner_name]
  set version [lindex [regexp -inline {ngspice-\S+} [exec ngspice --version]] 0]
  set meta [dict create corner $corner_name seconds $seconds transients [expr {[llength [dict get $plan windows]] ? 25 : 0}] \
    measurements [llength [dict get $plan expected]] simulator $version]
  write_file results.tcl [format_results $results $meta]
  puts "characterised [join $cells {, }] at $corner_name in $seconds s"
}
