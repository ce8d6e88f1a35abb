set failures 0
set count 0

proc report {name problem} {
  global failures count
  incr count
  if {$problem eq ""} {
    puts "pass $name"
  } else {
    puts "FAIL $name: $problem"
    incr failures
  }
}

proc case {name body} {
  if {[catch {apply [list {} $body]} message]} {
    report $name $message
  } else {
    report $name ""
  }
}

proc fails {name pattern body} {
  if {![catch {apply [list {} $body]} message]} {
    report $name "no error"
  } elseif {![string match $pattern $message]} {
    report $name "failed for another reason: $message"
  } else {
    report $name ""
  }
}

proc same {actual expected} {
  if {$actual ne $expected} { error "got '$actual', expected '$expected'" }
}

proc near {actual expected {tolerance 1e-9}} {
  if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
    error "got '$actual', expected $expected"
  }
}

proc finish {} {
  global count failures
  puts "$count cases, $failures failed"
  exit [expr {$failures > 0}]
}
