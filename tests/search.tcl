# bracketed searches in ngspice's control language on steps that pass from a set k up, each
# replayed in Tcl from what ngspice printed
set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 tests
source $root/scripts/char/session.tcl

set work [file normalize [lindex $argv 0]]
file delete -force $work
file mkdir $work

source $root/tests/runner.tcl

# a step at t_k that passes from the limit up, printing what it judged
proc synthetic_body {id limit} {
  list "echo \"@m $id.k.\$&t_n \$&t_k\"" "let t_pass = t_k ge $limit" "set pass = \"\$&t_pass\"" \
    "echo \"@m $id.pass.\$&t_n \$pass\""
}

proc synthetic_judge {values id n k} {
  if {![dict exists $values $id.pass.$n]} { error "$id: step $n has no pass" }
  dict get $values $id.pass.$n
}

# searches, each {id start least limit}, run in one session; start may name lim_ID, the limit of an earlier one
proc run_searches {name searches} {
  global work
  set deck [list "* search test $name" "v1 a 0 1" "r1 a 0 1" .control op]
  foreach search $searches {
    lassign $search id start least limit
    lappend deck {*}[search_lines $id $start $least lim_$id [synthetic_body $id $limit]]
  }
  lappend deck .endc .end
  set dir $work/$name
  file mkdir $dir
  write_file $dir/session.sp "[join $deck \n]\n"
  cd $dir
  run_session $dir
  set text [read_file $dir/session.out]
  set expected {}
  foreach search $searches {
    set id [lindex $search 0]
    set steps [printed $text $id.steps]
    lappend expected {*}[lmap key [search_keys $id {} $steps] { expr {[string match *.time.* $key] || [string match *.check.* $key] ? [continue] : $key} }]
    for {set n 0} {$n < $steps} {incr n} { lappend expected $id.pass.$n }
  }
  read_measures $text $expected
}

# the limit of each search as ngspice and the replay give it, checked against the step's own limit
proc search_case {name searches} {
  if {[catch {
    set values [run_searches [string map {" " _ , ""} $name] $searches]
    set limits [dict create]
    foreach search $searches {
      lassign $search id start least limit
      set start [lmap end $start { expr [string map $limits $end] }]
      set found [search_replay $values $id $start $least [list synthetic_judge $values $id]]
      dict set limits lim_$id $found
      if {$found < $limit || $found - $limit >= $::search_final} {
        error "$id: the search ended at $found, the limit is $limit"
      }
      if {[dict get $values $id.limit] != $found} { error "$id: ngspice ended at [dict get $values $id.limit]" }
    }
  } message]} {
    report $name $message
  } else {
    report $name ""
  }
}

# the session must stop with an error line that names the search
proc stops {name pattern searches} {
  if {![catch { run_searches [string map {" " _ , ""} $name] $searches } message]} {
    report $name "the session ran to its end"
  } elseif {![string match $pattern $message]} {
    report $name "stopped for another reason: $message"
  } else {
    report $name ""
  }
}

search_case "limit inside the bracket" {{A {0 64} "" 37}}
search_case "limit just above the bracket" {{A {0 64} "" 65}}
search_case "limit just below the bracket" {{A {0 64} "" 0}}
search_case "limit at the upper end" {{A {0 64} "" 64}}

# widening up from {0 32}: five widenings reach 32 * 63 = 2016, four reach 32 * 31 = 992
search_case "limit that needs the last allowed widening up" {{A {0 32} "" 2016}}
stops "limit that needs one more widening up" "*A did not bracket its limit in 5 widenings*" {{A {0 32} "" 2017}}

# widening down from {0 32}: five widenings reach 32 - 32 * 63 = -1984
search_case "limit that needs the last allowed widening down" {{A {0 32} "" -1983}}
stops "limit that needs one more widening down" "*A did not bracket its limit in 5 widenings*" {{A {0 32} "" -1984}}

# a bracket of 16 to each side of the neighbour's limit, as bracket_start makes it
search_case "neighbour's limit below this one" {{A {0 64} "" 37} {B {{(lim_A) - 16} {(lim_A) + 16}} "" 52}}
search_case "neighbour's limit above this one" {{A {0 64} "" 37} {B {{(lim_A) - 16} {(lim_A) + 16}} "" 22}}
search_case "neighbour's limit far below this one" {{A {0 64} "" 37} {B {{(lim_A) - 16} {(lim_A) + 16}} "" 200}}

# a pulse width passes at zero: no bracket can hold its limit
stops "a least value that passes" "*A passes at its least value*" {{A {0 64} 0 0}}
search_case "a least value that fails" {{A {0 64} 0 1}}

finish
