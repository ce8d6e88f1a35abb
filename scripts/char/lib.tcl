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

# transients last this many expected output time constants past 80 % of the ramp and the cell's own stages,
# and step at most a tenth of one, or a 600th of the input ramp where that is longer; against runs at
# a quarter of the step and with 20 time constants, delays, slews and flip-flop limits stayed within
# the larger of 2 % and 1 ps (Characterisation, Time)
set settle_constants 7
proc time_step {constant ramp} { expr {max(0.0005, $constant / 10, $ramp / 600)} }

# setup, hold and pulse width on the kit's own constraint grid
proc constraint_index {} { list 0.0186 0.51636 1.263 2.5074 }

proc positions {values} {
  set result {}
  for {set i 0} {$i < [llength $values]} {incr i} { lappend result $i }
  return $result
}

# indices of the points that a cell is characterised at: every point for the library's cells, and
# for a kit cell only those that the comparison reads
proc cell_grid {cell} {
  set grid [dict create slews [positions [slew_index]] loads [positions [load_index]] \
    constraints [positions [constraint_index]] widths [positions [constraint_index]]]
  set info [cell_info $cell]
  if {[dict exists $info grid]} {
    dict for {key value} [dict get $info grid] {
      if {![dict exists $grid $key]} { error "$cell: grid key $key is none of [dict keys $grid]" }
      dict set grid $key $value
    }
  }
  return $grid
}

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

# logic functions in Liberty syntax: ! binds tightest, then ^, then &, then |
proc function_parse {function} {
  set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $function]
  set position 0
  set tree [function_or $function $tokens position]
  if {$position != [llength $tokens]} {
    error "function '$function' has '[lindex $tokens $position]' where it should end"
  }
  return $tree
}

# binary operators from the loosest: | then & then ^
set function_levels {{| or} {& and} {^ xor}}

proc function_or {function tokens positionVar {level 0}} {
  upvar $positionVar position
  global function_levels
  if {$level == [llength $function_levels]} {
    return [function_unary $function $tokens position]
  }
  lassign [lindex $function_levels $level] operator name
  set terms [list [function_or $function $tokens position [expr {$level + 1}]]]
  while {[lindex $tokens $position] eq $operator} {
    incr position
    lappend terms [function_or $function $tokens position [expr {$level + 1}]]
  }
  expr {[llength $terms] == 1 ? [lindex $terms 0] : [list $name {*}$terms]}
}

proc function_unary {function tokens positionVar} {
  upvar $positionVar position
  set token [lindex $tokens $position]
  incr position
  if {$token eq "!"} {
    return [list not [function_unary $function $tokens position]]
  }
  if {$token eq "("} {
    set tree [function_or $function $tokens position]
    if {[lindex $tokens $position] ne ")"} { error "function '$function' lacks a closing parenthesis" }
    incr position
    return $tree
  }
  if {$token in {0 1}} { return [list const $token] }
  if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} { return [list pin $token] }
  error "function '$function' has '$token' where a pin was expected"
}

proc function_value {tree values} {
  set operands [lrange $tree 1 end]
  switch [lindex $tree 0] {
    const { return [lindex $tree 1] }
    pin {
      set pin [lindex $tree 1]
      if {![dict exists $values $pin]} { error "pin $pin has no value" }
      return [dict get $values $pin]
    }
    not { return [expr {![function_value [lindex $tree 1] $values]}] }
    and { set result 1; foreach operand $operands { set result [expr {$result & [function_value $operand $values]}] } }
    or { set result 0; foreach operand $operands { set result [expr {$result | [function_value $operand $values]}] } }
    xor { set result 0; foreach operand $operands { set result [expr {$result ^ [function_value $operand $values]}] } }
  }
  return $result
}

proc logic_eval {function values} {
  set tree [function_parse $function]
  if {[catch {function_value $tree $values} result]} {
    error "function '$function' has pins with no value: [lindex $result 1]"
  }
  return $result
}

# fully parenthesised, because Verilog ranks & above ^ where Liberty ranks ^ above &
proc function_verilog {tree} {
  switch [lindex $tree 0] {
    const { return "1'b[lindex $tree 1]" }
    pin { return [lindex $tree 1] }
    not { return "~[function_verilog_operand [lindex $tree 1]]" }
    and { set operator " & " }
    or { set operator " | " }
    xor { set operator " ^ " }
  }
  join [lmap operand [lrange $tree 1 end] { function_verilog_operand $operand }] $operator
}

proc function_verilog_operand {tree} {
  set text [function_verilog $tree]
  expr {[lindex $tree 0] in {and or xor} ? "($text)" : $text}
}

# a measured or written figure must be a finite number
proc is_finite {value} {
  if {![string is double -strict $value]} { return 0 }
  if {[catch {expr {abs(double($value))}} magnitude]} { return 0 }
  expr {$magnitude < 1e300}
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

# energy that the supply put into the loads over one edge: each output's capacitance (the load on the
# loaded outputs, the least load on the others) times VDD times its rise, where it rose
proc load_energy {values key outputs loaded load before after vdd} {
  set energy 0.0
  foreach other $outputs {
    set capacitance [expr {($other in $loaded ? $load : [lindex [load_index] 0]) * 1e-12}]
    set rise [expr {[dict get $values $key.$after$other] - [dict get $values $key.$before$other]}]
    if {$rise > 0} { set energy [expr {$energy + $capacitance * $vdd * $rise}] }
  }
  return $energy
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
    if {![is_finite $value]} {
      error "ngspice output line $number has no finite number for $key: $line"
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

# subcircuits of a netlist and of the files it includes, each with its ports and device lines
proc netlist_subckts {path {found {}}} {
  set text [string map {"\n+" " "} [read_file $path]]
  set current ""
  foreach line [split $text \n] {
    set fields [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $fields 0]]
    if {$first eq ".include"} {
      set included [string trim [lindex $fields 1] {"'}]
      if {[file pathtype $included] eq "relative"} { set included [file join [file dirname $path] $included] }
      set found [netlist_subckts $included $found]
    } elseif {$first eq ".subckt"} {
      set current [lindex $fields 1]
      dict set found $current [dict create ports [lrange $fields 2 end] devices {}]
    } elseif {$first eq ".ends"} {
      set current ""
    } elseif {$current ne "" && [string match {[xXmM]*} $first]} {
      dict with found $current { lappend devices [lmap field $fields { expr {[string match *=* $field] ? [break] : $field} }] }
    }
  }
  return $found
}

# ports of a subcircuit that reach the gate of a transistor inside it
proc gated_ports {subckts name} {
  set gated {}
  dict with subckts $name {}
  foreach device $devices {
    set model [lindex $device end]
    set nodes [lrange $device 1 end-1]
    if {[dict exists $subckts $model]} {
      foreach node $nodes port [dict get $subckts $model ports] {
        if {$port in [gated_ports $subckts $model]} { lappend gated [string tolower $node] }
      }
    } elseif {[string match -nocase *mos* $model]} {
      lappend gated [string tolower [lindex $nodes 1]]
    }
  }
  lmap port $ports { expr {[string tolower $port] in $gated ? $port : [continue]} }
}

# outputs measured in one transient: all of them, unless one drives a gate inside the cell, where
# its load would change the delay of another; then each output has transients of its own
proc output_sets {cell netlist} {
  set outputs [dict keys [dict get [cell_info $cell] outputs]]
  set subckts [netlist_subckts $netlist]
  if {![dict exists $subckts $cell]} { error "$netlist holds no subcircuit $cell" }
  set gated [gated_ports $subckts $cell]
  foreach output $outputs {
    if {$output in $gated} { return [lmap output $outputs { list $output }] }
  }
  list $outputs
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
