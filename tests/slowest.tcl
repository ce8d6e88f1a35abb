# every timing group of a pin against each side state that its when covers, run one by one on the
# extracted netlist at one slew and load: a late table must lie within 5 % or 2 ps of the slowest
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/char/lib.tcl
source $root/scripts/char/libread.tcl
source $root/scripts/char/datasheet.tcl
source $root/tests/control.tcl

set tolerance_share 0.05
set tolerance_ns 0.002

# pins and outputs of each cell, run at 2.5 ns and 1 fF
set cases {
  CMP42_X1 {pin X1 outputs {CARRY SUM} slew 2.5 load 0.001 settle 3}
}

# the problem with a table entry against the delays of the states that its group covers, or nothing
proc judge {entry delays} {
  global tolerance_share tolerance_ns
  if {![llength $delays]} { return "no side state to compare with" }
  foreach value [concat [list $entry] $delays] {
    if {![is_finite $value] || $value <= 0} { return "'$value' is no delay" }
  }
  set slowest [max_of $delays]
  set bound [expr {max($tolerance_share * $slowest, $tolerance_ns)}]
  if {abs($entry - $slowest) > $bound} {
    return [format "table %.1f ps, slowest state %.1f ps" [expr {$entry * 1000}] [expr {$slowest * 1000}]]
  }
  return ""
}

proc library_number {library name} {
  set value [lib_attribute $library $name]
  if {![string is double -strict $value]} { error "liberty: $name is '$value'" }
  return $value
}

# side states of the other inputs that a group's when covers, each of which must move the output in
# the group's sense
proc covered_states {function pin inputs group} {
  set others [lsearch -all -inline -exact -not $inputs $pin]
  set covered {}
  foreach side [input_vectors $others] {
    set low [logic_eval $function [concat $side [list $pin 0]]]
    set high [logic_eval $function [concat $side [list $pin 1]]]
    set when [dict get $group when]
    if {$when ne "" && ![logic_eval $when $side]} continue
    if {$low == $high} {
      if {$when ne ""} { error "$pin: when '$when' covers [when_of $side], in which $pin does not move the output" }
      continue
    }
    if {($high ? "positive_unate" : "negative_unate") ne [dict get $group sense]} {
      if {$when ne ""} { error "$pin: when '$when' covers [when_of $side], in which the output has the other sense" }
      continue
    }
    lappend covered $side
  }
  return $covered
}

proc fail {message} { puts stderr $message; exit 1 }

# a side state as a name that ngspice echoes as one word
proc state_name {side} { string map {& _ ! n} [when_of $side] }

if {[lindex $argv 0] eq "judge"} {
  source $root/tests/runner.tcl
  case "judge: 4.9 % under the slowest" { same [judge 0.951 {1.0}] "" }
  fails "judge: 5.1 % under the slowest" "table 949.0 ps, slowest state 1000.0 ps" { error [judge 0.949 {1.0}] }
  fails "judge: 5.1 % over the slowest" "table 1051.0 ps*" { error [judge 1.051 {1.0}] }
  case "judge: 1.9 ps under a fast state, 6.3 %" { same [judge 0.0281 {0.030}] "" }
  fails "judge: 2.1 ps under a fast state" "table 27.9 ps*" { error [judge 0.0279 {0.030}] }
  fails "judge: the slowest state last" "*slowest state 1000.0 ps" { error [judge 0.93 {0.9 0.94 1.0}] }
  fails "judge: the slowest state first" "*slowest state 1000.0 ps" { error [judge 0.93 {1.0 0.94 0.9}] }
  case "judge: the slowest state met, slowest first and last" {
    same [judge 0.99 {1.0 0.9}] ""
    same [judge 0.99 {0.9 1.0}] ""
  }
  fails "judge: no side state" "no side state*" { error [judge 0.9 {}] }
  fails "judge: a delay that ngspice did not give" "'nan' is no delay" { error [judge 0.9 {1.0 nan}] }
  fails "judge: a negative entry" "'-0.9' is no delay" { error [judge -0.9 {1.0}] }
  finish
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tests/slowest.tcl CELL LIBERTY PROCESS NETLIST WORK_DIR, or tclsh tests/slowest.tcl judge"
    exit 2
  }
  lassign $argv cell liberty process netlist work
  if {![dict exists $cases $cell]} { fail "no case for $cell" }
  foreach path [list $liberty $netlist] {
    if {![file exists $path]} { fail "no $path" }
  }
  dict with cases $cell {}
  if {[catch {
    set library [lib_parse [read_file $liberty]]
    set vdd [library_number $library nom_voltage]
    set temp [library_number $library nom_temperature]
    set middle [expr {[library_number $library input_threshold_pct_rise] / 100.0}]
    set swing [expr {([library_number $library slew_upper_threshold_pct_rise] \
      - [library_number $library slew_lower_threshold_pct_rise]) / 100.0}]
    set cell_group [lib_group $library cell $cell]
    set inputs {}
    set functions [dict create]
    foreach group [lib_groups $cell_group pin] {
      set direction [lib_attribute $group direction]
      if {$direction eq "input"} { lappend inputs [dict get $group name] }
      if {$direction eq "output"} { dict set functions [dict get $group name] [lib_attribute $group function] }
    }
    set groups {}
    foreach output $outputs {
      foreach group [timing_groups $library $cell $output] {
        if {[dict get $group pin] ne $pin} continue
        dict set group output $output
        dict set group states [covered_states [dict get $functions $output] $pin $inputs $group]
        lappend groups $group
      }
    }
  } message]} {
    fail "$liberty: $message"
  }
  if {![llength $groups]} { fail "$cell: no timing group from $pin to $outputs" }

  # one transient for each side state, a rising and then a falling input
  set states [lsort -unique [concat {*}[lmap group $groups { dict get $group states }]]]
  set ramp [expr {$slew / $swing}]
  set t1 0.1
  set t2 [expr {$t1 + $ramp + $settle}]
  set stop [expr {$t2 + $ramp + $settle}]
  set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
  set map [dict create VDD vdd VSS 0 $pin in]
  set lines [list "$cell $pin at $slew ns and $load pF" ".lib $models mos_$process" ".include $netlist" \
    ".temp $temp" "vdd vdd 0 $vdd" "vin in 0 pwl(0 0 ${t1}n 0 [expr {$t1 + $ramp}]n $vdd ${t2}n $vdd [expr {$t2 + $ramp}]n 0)"]
  foreach input $inputs {
    if {$input eq $pin} continue
    dict set map $input side_$input
    lappend lines "v$input side_$input 0 0"
  }
  foreach output [dict keys $functions] {
    dict set map $output out_$output
    lappend lines "c$output out_$output 0 ${load}p"
  }
  set ports [subckt_ports $netlist $cell]
  foreach port $ports {
    if {![dict exists $map $port]} { fail "$cell port $port is neither a pin nor a rail" }
  }
  lappend lines "xdut [lmap port $ports { dict get $map $port }] $cell" .end
  file mkdir $work
  write_file [file join $work circuit.sp] "[join $lines \n]\n"

  set control {}
  set threshold [expr {$middle * $vdd}]
  foreach side $states {
    set name [state_name $side]
    foreach {input value} $side { lappend control "alter v$input dc = [expr {$value * $vdd}]" }
    lappend control "tran 10p ${stop}n 0 10p"
    foreach output $outputs {
      foreach edge {rise fall} from [list 0 $t2] {
        lappend control "meas tran d trig v(in) val=$threshold $edge=1 td=${from}n targ v(out_$output) val=$threshold cross=1 td=${from}n" \
          "echo \"@d $name $output $edge \$&d\""
      }
      foreach at [list $t2 $stop] {
        lappend control "meas tran v find v(out_$output) at=[expr {$at - 0.001}]n" "echo \"@v $name $output $at \$&v\""
      }
    }
    lappend control "destroy all"
  }
  set output [run_control $work "$cell $pin side states one by one" $control]
  write_file [file join $work run.out] $output

  set measured [dict create]
  foreach line [split $output \n] {
    if {[regexp {^@(d|v) (\S+) (\S+) (\S+) (\S+)$} $line -> kind name output what value]} {
      if {![is_finite $value]} { fail "$cell $name $output: ngspice gave '$value' in '$line'" }
      dict set measured $kind $name $output $what $value
    }
  }

  # every output ends each half at the level that its function gives
  foreach side $states {
    set name [state_name $side]
    foreach output $outputs {
      foreach at [list $t2 $stop] level {1 0} {
        if {![dict exists $measured v $name $output $at]} { fail "$cell $name: ngspice printed no level of $output" }
        set target [expr {[logic_eval [dict get $functions $output] [concat $side [list $pin $level]]] ? $vdd : 0}]
        if {abs([dict get $measured v $name $output $at] - $target) > 0.01 * $vdd} {
          fail "$cell $name: $output has not settled at $at ns"
        }
      }
    }
  }

  set problems 0
  foreach group $groups {
    set output [dict get $group output]
    set positive [expr {[dict get $group sense] eq "positive_unate"}]
    set when [expr {[dict get $group when] eq "" ? "no when" : "when [dict get $group when]"}]
    foreach table {cell_rise cell_fall} {
      set edge [expr {($table eq "cell_rise") == $positive ? "rise" : "fall"}]
      set delays {}
      foreach side [dict get $group states] {
        set name [state_name $side]
        if {![dict exists $measured d $name $output $edge]} { fail "$cell $name: ngspice printed no delay of $output" }
        lappend delays [expr {[dict get $measured d $name $output $edge] * 1e9}]
      }
      set entry [lib_lookup [dict get $group tables $table] $slew $load]
      set problem [judge $entry $delays]
      set slowest [lindex [dict get $group states] [index_of_max $delays]]
      puts [format "%s %s to %s %s, %s: %.1f ps, slowest of %d states %.1f ps (%s)" $cell $pin $output $table $when \
        [expr {$entry * 1000}] [llength $delays] [expr {[max_of $delays] * 1000}] [when_of $slowest]]
      if {$problem ne ""} {
        puts "  FAIL $problem"
        incr problems
      }
    }
  }
  if {$problems} { fail "$problems of [expr {2 * [llength $groups]}] tables lie outside 5 % or 2 ps of their slowest state" }
}
