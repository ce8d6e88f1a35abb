# the slow and fast groups of a cell at 215.6 ps and 17.32 fF against a second ngspice run set up by
# hand in tests/cases/groups, which runs each side state with a rising and then a falling input
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/char/lib.tcl
source $root/scripts/char/libread.tcl
source $root/scripts/char/datasheet.tcl
source $root/tests/control.tcl

proc fail {message} { puts stderr $message; exit 1 }

# each run of the deck as the group's pin, when and the table that each input edge gives
set expected {
  XNOR2_X1 {
    pin A output Y
    runs {
      B=0 {when !B a_rise cell_fall a_fall cell_rise}
      B=1.2 {when B a_rise cell_rise a_fall cell_fall}
    }
  }
  MAJ3_X1 {
    pin A output Y
    runs {
      C=0 {when B&!C a_rise cell_fall a_fall cell_rise}
      C=1.2 {when !B&C a_rise cell_fall a_fall cell_rise}
    }
  }
}
set tolerance 0.005

lassign $argv cell liberty work
if {![dict exists $expected $cell]} { fail "no hand-set runs for $cell" }
if {![file exists $liberty]} { fail "no $liberty" }
set library [lib_parse [read_file $liberty]]
set deck [file join $root tests cases groups $cell.sp]
set netlists [file join $root build extracted]
if {![file exists [file join $netlists $cell.spice]]} { fail "no extracted netlist of $cell" }

file mkdir $work
write_file [file join $work circuit.sp] [string map [list \{PDK_ROOT\} $env(PDK_ROOT) \{NETLISTS\} $netlists] [read_file $deck]]
set output [run_control $work "hand-set groups of $cell" {}]
if {![string match *@d* $output]} { fail "ngspice printed no delay: [string range $output 0 400]" }

set measured [dict create]
foreach line [split $output \n] {
  if {[regexp {^@d (\S+) (\S+) (\S+)$} $line -> state edge value]} {
    if {![string is double -strict $value] || $value <= 0} { fail "$cell $state $edge: ngspice gave '$value'" }
    dict set measured $state $edge $value
  }
}

set case [dict get $expected $cell]
set groups [timing_groups $library $cell [dict get $case output]]
set slew [lindex [slew_index] 2]
set load [lindex [load_index] 2]
dict for {state run} [dict get $case runs] {
  set found {}
  foreach group $groups {
    if {[dict get $group pin] eq [dict get $case pin] && [dict get $group when] eq [dict get $run when]} { lappend found $group }
  }
  if {[llength $found] != 1} { fail "$cell: [llength $found] groups from [dict get $case pin] when [dict get $run when]" }
  foreach edge {a_rise a_fall} {
    if {![dict exists $measured $state $edge]} { fail "$cell $state: ngspice printed no $edge" }
    set hand [dict get $measured $state $edge]
    set table [dict get $run $edge]
    set listed [lib_lookup [dict get [lindex $found 0] tables $table] $slew $load]
    set error [expr {abs($listed - $hand * 1e9) / ($hand * 1e9)}]
    puts [format "%s %s %s: %s %.1f ps, hand-set run %.1f ps" $cell $state $edge $table [expr {$listed * 1000}] [expr {$hand * 1e12}]]
    if {$error > $tolerance} { fail "$cell $state $edge: $table is [format %.1f [expr {$error * 100}]] % off the hand-set run" }
  }
}
