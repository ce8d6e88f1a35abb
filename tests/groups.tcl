# the tt Liberty gives FA_X1 S a slow and a fast group for every pin and sense, with whens that split its side states
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/char/lib.tcl
source $root/scripts/char/libread.tcl
source $root/scripts/char/datasheet.tcl

proc fail {message} { puts stderr $message; exit 1 }

lassign $argv liberty
if {![file exists $liberty]} { fail "no $liberty" }
set library [lib_parse [read_file $liberty]]
set inputs {A B CI}
foreach pin $inputs {
  foreach sense {positive_unate negative_unate} {
    set groups {}
    foreach group [timing_groups $library FA_X1 S] {
      if {[dict get $group pin] eq $pin && [dict get $group sense] eq $sense} { lappend groups $group }
    }
    if {[llength $groups] != 2} { fail "FA_X1 $pin to S, $sense: [llength $groups] groups, expected 2" }

    # each side state of the sense in exactly one group
    set others [lsearch -all -inline -exact -not $inputs $pin]
    foreach side [input_vectors $others] {
      set low [logic_eval {A ^ B ^ CI} [concat $side [list $pin 0]]]
      set high [logic_eval {A ^ B ^ CI} [concat $side [list $pin 1]]]
      if {($high > $low) != ($sense eq "positive_unate")} continue
      set holders 0
      foreach group $groups {
        if {[logic_eval [dict get $group when] $side]} { incr holders }
      }
      if {$holders != 1} { fail "FA_X1 $pin to S, $sense: side state [when_of $side] in $holders groups" }
    }

    set delays [lmap group $groups { lindex [dict get $group tables cell_rise values] 2 2 }]
    if {[lindex $delays 0] == [lindex $delays 1]} { fail "FA_X1 $pin to S, $sense: both groups give [lindex $delays 0] ns" }
    puts "FA_X1 $pin to S, $sense: [join [lmap group $groups delay $delays { format "%s %.1f ps" [dict get $group when] [expr {$delay * 1000}] }] {, }]"
  }
}
