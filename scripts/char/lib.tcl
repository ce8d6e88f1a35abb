set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir corners.tcl]
source [file join $char_dir cells.tcl]

# table index
proc log_points {low high count} {
  set points {}
  for {set i 0} {$i < $count} {incr i} {
    lappend points [format %.4g [expr {$low * pow($high / $low, double($i) / ($count - 1))}]]
  }
  return $points
}

proc slew_index {} { log_points 0.0186 2.5 5 }
proc load_index {} { log_points 0.001 0.3 5 }

proc corner_info {corner} {
  global corners
  if {![dict exists $corners $corner]} {
    error "no corner $corner (known: [dict keys $corners])"
  }
  dict get $corners $corner
}

proc cell_info {cell} {
  global cell_table kit_table
  foreach table [list $cell_table $kit_table] {
    if {[dict exists $table $cell]} { return [dict get $table $cell] }
  }
  error "no cell $cell in scripts/char/cells.tcl"
}

proc is_physical {cell} {
  set info [cell_info $cell]
  expr {[dict exists $info physical] && [dict get $info physical]}
}

# logic
proc logic_eval {function values} {
  set expression $function
  foreach {pin value} $values {
    regsub -all "\\m${pin}\\M" $expression $value expression
  }
  if {![regexp {^[01!&|^() ]+$} $expression]} {
    error "function '$function' has pins with no value: $expression"
  }
  expr "($expression) ? 1 : 0"
}

proc input_vectors {inputs} {
  set vectors {{}}
  foreach pin $inputs {
    set grown {}
    foreach vector $vectors {
      lappend grown [concat $vector [list $pin 0]] [concat $vector [list $pin 1]]
    }
    set vectors $grown
  }
  return $vectors
}

proc when_of {vector} {
  set terms {}
  foreach {pin value} $vector {
    lappend terms [expr {$value ? $pin : "!$pin"}]
  }
  join $terms &
}

# every pin, output and side state in which the output follows the pin
proc sensitised {cell} {
  set info [cell_info $cell]
  set inputs [dict get $info inputs]
  set found {}
  foreach {output function} [dict get $info outputs] {
    foreach pin $inputs {
      set others [lsearch -all -inline -exact -not $inputs $pin]
      foreach side [input_vectors $others] {
        set low [logic_eval $function [concat $side [list $pin 0]]]
        set high [logic_eval $function [concat $side [list $pin 1]]]
        if {$low == $high} continue
        set sense [expr {$high ? "positive_unate" : "negative_unate"}]
        lappend found [dict create output $output pin $pin sense $sense side $side]
      }
    }
  }
  return $found
}

# picks
proc index_of_max {values} {
  if {[llength $values] == 0} { error "no values to pick from" }
  set best 0
  for {set i 1} {$i < [llength $values]} {incr i} {
    if {[lindex $values $i] > [lindex $values $best]} { set best $i }
  }
  return $best
}

proc index_of_min {values} {
  if {[llength $values] == 0} { error "no values to pick from" }
  set best 0
  for {set i 1} {$i < [llength $values]} {incr i} {
    if {[lindex $values $i] < [lindex $values $best]} { set best $i }
  }
  return $best
}

proc max_of {values} { lindex $values [index_of_max $values] }

# ngspice output: lines '@m KEY VALUE', each expected key exactly once
proc read_measures {text expected} {
  set values [dict create]
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[regexp {^(Error|ERROR)\y} $line]} {
      error "ngspice output line $number: $line"
    }
    if {![string match "@m*" $line]} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 3 || [lindex $fields 0] ne "@m"} {
      error "ngspice output line $number is garbled or a measurement failed: $line"
    }
    lassign $fields - key value
    if {![string is double -strict $value]} {
      error "ngspice output line $number has no number for $key: $line"
    }
    if {[dict exists $values $key]} {
      error "ngspice output line $number repeats $key"
    }
    dict set values $key $value
  }
  set missing {}
  foreach key $expected {
    if {![dict exists $values $key]} { lappend missing $key }
  }
  if {[llength $missing]} {
    error "ngspice output lacks [llength $missing] measurements, first [lindex $missing 0]"
  }
  foreach key [dict keys $values] {
    if {$key ni $expected} { error "ngspice output has an unplanned measurement $key" }
  }
  return $values
}

proc read_file {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc write_file {path text} {
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# ports in the order of the extracted subcircuit
proc subckt_ports {netlist cell} {
  foreach line [split [read_file $netlist] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
      return [lrange $fields 2 end]
    }
  }
  error "$netlist holds no subcircuit $cell"
}
