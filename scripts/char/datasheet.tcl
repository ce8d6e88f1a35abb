# usage: tclsh scripts/char/datasheet.tcl OUT_DIR TT_LIBERTY SS_LIBERTY KIT_LIBERTY NETLIST_DIR CELL...
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here libread.tcl]

proc ps {ns} { format %.1f [expr {$ns * 1000}] }
proc ff {pf} { format %.2f [expr {$pf * 1000}] }
proc fj {pj} { format %.2f [expr {$pj * 1000}] }

proc optional_attribute {group name} {
  if {[catch {lib_attribute $group $name} value]} { return "" }
  return $value
}

# the sentence for an output whose tables were taken with the outputs that drive gates inside the
# cell at the least load, because a load on those moves its delay
proc gated_note {output gated} {
  set others [lsearch -all -inline -exact -not $gated $output]
  if {![llength $others]} { return "" }
  set names [join $others " and "]
  set least [format %g [expr {[lindex [load_index] 0] * 1000}]]
  return "The $output tables are taken with $names at $least fF, and a load on $names slows $output, which the Liberty cannot show."
}

# timing groups of an output, each as related pin, when and its tables
proc timing_groups {library cell output} {
  set pin_group [lib_group [lib_group $library cell $cell] pin $output]
  set powers [lib_groups $pin_group internal_power]
  set found {}
  foreach timing [lib_groups $pin_group timing] {
    set pin [lib_attribute $timing related_pin]
    set when [optional_attribute $timing when]
    set power {}
    foreach candidate $powers {
      if {[lib_attribute $candidate related_pin] eq $pin && [optional_attribute $candidate when] eq $when} {
        set power $candidate
      }
    }
    if {$power eq {}} { error "$cell: no internal power from $pin to $output when '$when'" }
    set tables [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
      dict set tables $name [lib_table $library [lib_group $timing $name *]]
    }
    foreach name {rise_power fall_power} {
      dict set tables $name [lib_table $library [lib_group $power $name *]]
    }
    lappend found [dict create pin $pin when $when sense [lib_attribute $timing timing_sense] tables $tables]
  }
  return $found
}

proc timing_tables {library cell pin output} {
  foreach group [timing_groups $library $cell $output] {
    if {[dict get $group pin] eq $pin} { return [dict get $group tables] }
  }
  error "$cell: no arc from $pin to $output"
}

proc table_row {tables i j} {
  set row {}
  foreach name {cell_rise cell_fall rise_transition fall_transition} {
    lappend row [ps [lindex [dict get $tables $name values] $i $j]]
  }
  lappend row [fj [expr {[lindex [dict get $tables rise_power values] $i $j] \
    + [lindex [dict get $tables fall_power values] $i $j]}]]
}

# the input slew that equals the mean of the named output slew tables at that slew and load
proc settled_slew {tables names load what} {
  set slew [lindex [dict get $tables [lindex $names 0] index_1] 0]
  for {set step 0} {$step < 100} {incr step} {
    set sum 0.0
    foreach name $names { set sum [expr {$sum + [lib_lookup [dict get $tables $name] $slew $load]}] }
    set next [expr {$sum / [llength $names]}]
    if {abs($next - $slew) < 1e-7} { return $slew }
    set slew $next
  }
  error "$what did not settle in 100 steps"
}

# the cell driving four copies of its own input, fed by the slew it makes itself; a flip-flop
# drives four copies of its data input
proc cell_fo4 {library cell pin output vdd {load_pin ""}} {
  set group [lib_group $library cell $cell]
  if {$load_pin eq ""} { set load_pin $pin }
  set load [expr {4 * [lib_attribute [lib_group $group pin $load_pin] capacitance]}]
  set tables [timing_tables $library $cell $pin $output]
  set slew [settled_slew $tables {rise_transition fall_transition} $load "$cell: the FO4 slew"]
  set rise [lib_lookup [dict get $tables cell_rise] $slew $load]
  set fall [lib_lookup [dict get $tables cell_fall] $slew $load]
  set delay [expr {($rise + $fall) / 2}]
  set internal [expr {[lib_lookup [dict get $tables rise_power] $slew $load] \
    + [lib_lookup [dict get $tables fall_power] $slew $load]}]
  dict create load $load slew $slew rise $rise fall $fall delay $delay internal $internal \
    total [expr {$internal + $load * $vdd * $vdd}]
}

# a non-inverting cell in a chain of its own kind: the load is the capacitance of the listed pins
# {cell pin ...} plus a wire, and each edge is fed with the slew that the same edge gives at that load
proc chain_delays {library cell pin output pins wire} {
  set load $wire
  foreach {other other_pin} $pins {
    set load [expr {$load + [lib_attribute [lib_group [lib_group $library cell $other] pin $other_pin] capacitance]}]
  }
  set tables [timing_tables $library $cell $pin $output]
  set result [dict create load $load]
  foreach edge {rise fall} {
    set slew [settled_slew $tables ${edge}_transition $load "$cell: the $edge slew in the chain"]
    dict set result ${edge}_slew $slew
    dict set result $edge [lib_lookup [dict get $tables cell_$edge] $slew $load]
  }
  return $result
}

proc leakage_states {group} {
  set states {}
  foreach leakage [lib_groups $group leakage_power] {
    lappend states [lib_attribute $leakage when] [lib_attribute $leakage value]
  }
  return $states
}

# gated names the outputs that drive a gate inside the cell
proc datasheet {cell libraries kit_library {gated {}}} {
  set info [cell_info $cell]
  set tt [dict get $libraries tt]
  set group [lib_group $tt cell $cell]
  set area [lib_attribute $group area]
  set sites [expr {round($area / (0.48 * 3.36))}]
  set text "# $cell\n\n"
  set unit [expr {$sites == 1 ? "site" : "sites"}]
  append text "[dict get $info function]. The cell is $sites $unit wide, [format %.2f $area] um2, with the footprint [dict get $info footprint].\n"

  if {[is_physical $cell]} {
    append text "\n| Corner | Leakage between VDD and VSS (pW) |\n|---|---|\n"
    dict for {corner library} $libraries {
      append text "| $corner | [format %.3g [lib_attribute [lib_group $library cell $cell] cell_leakage_power]] |\n"
    }
    return "$text[source_line $tt]"
  }

  if {[dict exists $info ff]} { return "$text[ff_datasheet $cell $libraries $kit_library $gated]" }

  set roles [dict create]
  foreach {output function} [dict get $info outputs] { dict set roles $output $function }
  append text [pins_section $cell $libraries $roles]

  set slews [slew_index]
  set loads [load_index]
  set middle 2
  foreach {output function} [dict get $info outputs] {
    # a constant output has no arcs, and the pins table gives its value
    if {![llength [timing_groups $tt $cell $output]]} continue
    append text "\n## $output\n\n"
    append text "Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables ([ps [lindex $slews $middle]] ps, [ff [lindex $loads $middle]] fF), in the side states that its `when` allows.\n\n"
    set note [gated_note $output $gated]
    if {$note ne ""} { append text "$note\n\n" }
    append text "| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    dict for {corner library} $libraries {
      foreach group [timing_groups $library $cell $output] {
        set when [expr {[dict get $group when] eq "" ? "any" : [dict get $group when]}]
        append text "| $corner | [dict get $group pin] | $when | [join [table_row [dict get $group tables] $middle $middle] { | }] |\n"
      }
    }
    set first [lindex [timing_groups $tt $cell $output] 0]
    set when [expr {[dict get $first when] eq "" ? "" : " when [dict get $first when]"}]
    append text "\n[dict get $first pin] to $output$when over the grid:\n\n"
    append text "| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    dict for {corner library} $libraries {
      foreach group [timing_groups $library $cell $output] {
        if {[dict get $group pin] ne [dict get $first pin] || [dict get $group when] ne [dict get $first when]} continue
        foreach point {0 2 4} {
          set row [list $corner [ps [lindex $slews $point]] [ff [lindex $loads $point]]]
          append text "| [join [concat $row [table_row [dict get $group tables] $point $point]] { | }] |\n"
        }
      }
    }
  }

  if {[dict exists $info chain]} {
    set chain [dict get $info chain]
    set pin [lindex [dict get $info inputs] 0]
    set output [lindex [dict keys [dict get $info outputs]] 0]
    set pins [dict get $chain pins]
    set wire [dict get $chain wire]
    append text "\n## In its chain\n\n"
    append text "[dict get $chain about] The load is [join [lmap {other other_pin} $pins { string cat "$other $other_pin" }] { and }] and [ff $wire] fF of wire, and each edge is fed with the slew that the same edge of the previous $cell gives into that load.\n\n"
    append text "| Corner | Load (fF) | Rise slew (ps) | Fall slew (ps) | Rise delay (ps) | Fall delay (ps) | Rise over fall |\n"
    append text "|---|---|---|---|---|---|---|\n"
    dict for {corner library} $libraries {
      set delays [chain_delays $library $cell $pin $output $pins $wire]
      set ratio [expr {[dict get $delays rise] / [dict get $delays fall]}]
      append text "| $corner | [ff [dict get $delays load]] | [ps [dict get $delays rise_slew]] | [ps [dict get $delays fall_slew]] | [ps [dict get $delays rise]] | [ps [dict get $delays fall]] | [format %.3f $ratio] |\n"
    }
  }

  append text [leakage_section $cell $libraries]

  if {[dict exists $info kit]} {
    set kit [dict get $info kit]
    set pin [lindex [dict get $info inputs] 0]
    set vdd [dict get [corner_info tt] vdd]
    # a cell of one output has one kit cell, a cell of several outputs one for each
    if {[llength $kit] == 1} { set kit [list [lindex [dict keys [dict get $info outputs]] 0] $kit] }
    append text "\n## Against the kit\n\n"
    append text "FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.\n\n"
    append text "| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    set rows {}
    set kit_area 0.0
    dict for {output other} $kit {
      set label [expr {[dict size $kit] > 1 ? "$cell $output" : $cell}]
      lappend rows $label $cell $tt $pin $output
      set other_info [cell_info $other]
      lappend rows $other $other $kit_library [lindex [dict get $other_info inputs] 0] \
        [lindex [dict get $other_info outputs] 0]
      set kit_area [expr {$kit_area + [lib_attribute [lib_group $kit_library cell $other] area]}]
    }
    foreach {label name library input output} $rows {
      set fo4 [cell_fo4 $library $name $input $output $vdd]
      set row [list $label [format %.2f [lib_attribute [lib_group $library cell $name] area]] \
        [ff [dict get $fo4 load]] [ps [dict get $fo4 slew]] [ps [dict get $fo4 delay]] \
        [fj [dict get $fo4 internal]] [fj [dict get $fo4 total]]]
      append text "| [join $row { | }] |\n"
    }
    if {[dict size $kit] > 1} {
      append text "\nThe kit needs [join [dict values $kit] { and }] together, [format %.2f $kit_area] um2, for what $cell does in [format %.2f $area] um2.\n"
    }
  }
  append text [source_line $tt]
}

# inputs with their capacitance at tt and ss, outputs with their function; roles name each pin's function
proc pins_section {cell libraries roles} {
  set info [cell_info $cell]
  set text "\n## Pins\n\n| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |\n|---|---|---|---|---|\n"
  foreach pin [dict get $info inputs] {
    set values [lmap corner {tt ss} {
      ff [lib_attribute [lib_group [lib_group [dict get $libraries $corner] cell $cell] pin $pin] capacitance]
    }]
    set role [expr {[dict exists $roles $pin] ? "[dict get $roles $pin] " : ""}]
    append text "| $pin | input | $role| [join $values { | }] |\n"
  }
  foreach output [dict keys [dict get $info outputs]] {
    append text "| $output | output | [dict get $roles $output] | | |\n"
  }
  return $text
}

proc leakage_section {cell libraries} {
  set text "\n## Leakage\n\n| Corner | State | Leakage (pW) |\n|---|---|---|\n"
  dict for {corner library} $libraries {
    foreach {when value} [leakage_states [lib_group $library cell $cell]] {
      append text "| $corner | [expr {$when eq "" ? "any" : $when}] | [format %.1f $value] |\n"
    }
  }
  return $text
}

# a check's value: setup and hold at a D slew and a CLK slew, pulse width at a CLK slew, in ns
proc check_value {library cell pin type name slew {clock_slew ""}} {
  set found {}
  foreach timing [lib_groups [lib_group [lib_group $library cell $cell] pin $pin] timing] {
    if {[lib_attribute $timing timing_type] eq $type} { lappend found $timing }
  }
  if {[llength $found] != 1} { error "$cell: [llength $found] $type groups on $pin" }
  lib_value [lib_table $library [lib_group [lindex $found 0] $name *]] $slew $clock_slew
}

proc pin_energy {library cell pin when slew} {
  foreach power [lib_groups [lib_group [lib_group $library cell $cell] pin $pin] internal_power] {
    if {[optional_attribute $power when] ne $when} continue
    return [expr {[lib_value [lib_table $library [lib_group $power rise_power *]] $slew] \
      + [lib_value [lib_table $library [lib_group $power fall_power *]] $slew]}]
  }
  error "$cell: no internal power on $pin when '$when'"
}

proc ff_datasheet {cell libraries kit_library {gated {}}} {
  set info [cell_info $cell]
  set ff [dict get $info ff]
  set clock [dict get $ff clock]
  set data [dict get $ff data]
  set tt [dict get $libraries tt]
  set slews [slew_index]
  set loads [load_index]
  set middle 2

  set roles [dict create $data data $clock "clock, rising edge"]
  foreach {output function} [dict get $info outputs] {
    dict set roles $output [expr {$function eq [dict get $ff state] ? "stored $data" : "inverse of the stored $data"}]
  }
  set text [pins_section $cell $libraries $roles]

  append text "\n## Clock to output\n\n"
  append text "Delays run from 50 % of the rising $clock edge to 50 % of the output, slews from 20 to 80 %. Energy is the internal energy of a rising and a falling output, each with its $clock edge.\n\n"
  foreach output [dict keys [dict get $info outputs]] {
    set note [gated_note $output $gated]
    if {$note ne ""} { append text "$note\n\n" }
  }
  append text "| Corner | Output | $clock slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |\n"
  append text "|---|---|---|---|---|---|---|---|---|\n"
  dict for {corner library} $libraries {
    foreach {output function} [dict get $info outputs] {
      set tables [timing_tables $library $cell $clock $output]
      foreach point {0 2 4} {
        set row [list $corner $output [ps [lindex $slews $point]] [ff [lindex $loads $point]]]
        append text "| [join [concat $row [table_row $tables $point $point]] { | }] |\n"
      }
    }
  }

  set constraints [constraint_index]
  append text "\n## Setup, hold and pulse width\n\n"
  append text "Setup runs from the $data edge to the $clock edge, hold from the $clock edge to the $data edge that leaves the captured level, and pulse width between the 50 % points of the two $clock edges. Each is the least time, found to within 10 ps, at which the output still takes the captured level no more than 10 % after its settled delay. Rise and fall name the $data edge, and high and low the $clock pulse.\n\n"
  append text "| Corner | $data slew (ps) | $clock slew (ps) | Setup rise (ps) | Setup fall (ps) | Hold rise (ps) | Hold fall (ps) | Pulse high (ps) | Pulse low (ps) |\n"
  append text "|---|---|---|---|---|---|---|---|---|\n"
  dict for {corner library} $libraries {
    foreach {i j} {0 0 1 1 3 3 0 3 3 0} {
      set d_slew [lindex $constraints $i]
      set c_slew [lindex $constraints $j]
      set row [list $corner [ps $d_slew] [ps $c_slew]]
      foreach type {setup_rising hold_rising} {
        foreach edge {rise fall} { lappend row [ps [check_value $library $cell $data $type ${edge}_constraint $d_slew $c_slew]] }
      }
      foreach name {rise_constraint fall_constraint} { lappend row [ps [check_value $library $cell $clock min_pulse_width $name $c_slew]] }
      append text "| [join $row { | }] |\n"
    }
  }

  append text [leakage_section $cell $libraries]

  if {[dict exists $info kit]} {
    set kit [dict get $info kit]
    set output [lindex [dict get $info outputs] 0]
    set slew [lindex $slews $middle]
    set load [lindex $loads $middle]
    set check [lindex $constraints 1]
    append text "\n## Against the kit\n\n"
    append text "At tt and the middle of the tables ([ps $slew] ps slews, [ff $load] fF on $output), with setup and hold at [ps $check] ps on both pins, a point of the constraint grid. Setup and hold are the larger of the rise and fall entries. The toggle energy is the internal energy of a cycle in which $output rises and falls, and the clock energy that of a $clock cycle in which $output holds a 0. Both cells come from the same characteriser.\n\n"
    append text "| Cell | Area (um2) | Clock to $output rise (ps) | Clock to $output fall (ps) | Setup (ps) | Hold (ps) | Toggle energy (fJ) | Clock energy (fJ) |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach {name library} [list $cell $tt $kit $kit_library] {
      set tables [timing_tables $library $name $clock $output]
      set row [list $name [format %.2f [lib_attribute [lib_group $library cell $name] area]]]
      foreach table {cell_rise cell_fall} { lappend row [ps [lib_value [dict get $tables $table] $slew $load]] }
      foreach type {setup_rising hold_rising} {
        lappend row [ps [max_of [lmap edge {rise fall} { check_value $library $name $data $type ${edge}_constraint $check $check }]]]
      }
      lappend row [fj [expr {[lib_value [dict get $tables rise_power] $slew $load] + [lib_value [dict get $tables fall_power] $slew $load]}]]
      lappend row [fj [pin_energy $library $name $clock "!$data&!$output" $slew]]
      append text "| [join $row { | }] |\n"
    }
  }
  append text [source_line $tt]
}

proc source_line {library} {
  set simulator [lindex [regexp -inline {ngspice-\S+} [lib_attribute $library comment]] 0]
  return "\nWritten by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with $simulator on the netlists of `signoff extract`.\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] < 6} {
    puts stderr "usage: tclsh scripts/char/datasheet.tcl OUT_DIR TT_LIBERTY SS_LIBERTY KIT_LIBERTY NETLIST_DIR CELL..."
    exit 2
  }
  set cells [lassign $argv out_dir tt_path ss_path kit_path netlist_dir]
  set libraries [dict create tt [lib_parse [read_file $tt_path]] ss [lib_parse [read_file $ss_path]]]
  set kit_library [lib_parse [read_file $kit_path]]
  foreach cell $cells {
    set gated {}
    if {![is_physical $cell]} {
      set netlist [file join $netlist_dir $cell.spice]
      if {![file exists $netlist]} { error "no extracted netlist $netlist" }
      set outputs [dict keys [dict get [cell_info $cell] outputs]]
      set gated [lmap port [gated_ports [netlist_subckts $netlist] $cell] { expr {$port in $outputs ? $port : [continue]} }]
    }
    write_file [file join $out_dir $cell.md] [datasheet $cell $libraries $kit_library $gated]
  }
}
