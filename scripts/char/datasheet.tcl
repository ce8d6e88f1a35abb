# usage: tclsh scripts/char/datasheet.tcl OUT_DIR TT_LIBERTY SS_LIBERTY KIT_LIBERTY CELL...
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

# the cell driving four copies of its own input, fed by the slew it makes itself
proc cell_fo4 {library cell pin output vdd} {
  set group [lib_group $library cell $cell]
  set load [expr {4 * [lib_attribute [lib_group $group pin $pin] capacitance]}]
  set tables [timing_tables $library $cell $pin $output]
  set slew [lindex [dict get $tables rise_transition index_1] 0]
  for {set step 0} {$step < 100} {incr step} {
    set next [expr {([lib_lookup [dict get $tables rise_transition] $slew $load] \
      + [lib_lookup [dict get $tables fall_transition] $slew $load]) / 2}]
    if {abs($next - $slew) < 1e-7} break
    set slew $next
  }
  if {$step == 100} { error "$cell: the FO4 slew did not settle in 100 steps" }
  set delay [expr {([lib_lookup [dict get $tables cell_rise] $slew $load] \
    + [lib_lookup [dict get $tables cell_fall] $slew $load]) / 2}]
  set internal [expr {[lib_lookup [dict get $tables rise_power] $slew $load] \
    + [lib_lookup [dict get $tables fall_power] $slew $load]}]
  dict create load $load slew $slew delay $delay internal $internal \
    total [expr {$internal + $load * $vdd * $vdd}]
}

proc leakage_states {group} {
  set states {}
  foreach leakage [lib_groups $group leakage_power] {
    lappend states [lib_attribute $leakage when] [lib_attribute $leakage value]
  }
  return $states
}

proc datasheet {cell libraries kit_library} {
  set info [cell_info $cell]
  set tt [dict get $libraries tt]
  set group [lib_group $tt cell $cell]
  set area [lib_attribute $group area]
  set sites [expr {round($area / (0.48 * 3.36))}]
  set text "# $cell\n\n"
  append text "[dict get $info function]. The cell is $sites sites wide, [format %.2f $area] um2, with the footprint [dict get $info footprint].\n"

  if {[is_physical $cell]} {
    append text "\n| Corner | Leakage between VDD and VSS (pW) |\n|---|---|\n"
    dict for {corner library} $libraries {
      append text "| $corner | [format %.3g [lib_attribute [lib_group $library cell $cell] cell_leakage_power]] |\n"
    }
    return "$text[source_line $tt]"
  }

  append text "\n## Pins\n\n| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |\n|---|---|---|---|---|\n"
  foreach pin [dict get $info inputs] {
    set values [lmap corner {tt ss} {
      ff [lib_attribute [lib_group [lib_group [dict get $libraries $corner] cell $cell] pin $pin] capacitance]
    }]
    append text "| $pin | input | | [join $values { | }] |\n"
  }
  foreach {output function} [dict get $info outputs] {
    append text "| $output | output | $function | | |\n"
  }

  set slews [slew_index]
  set loads [load_index]
  set middle 2
  foreach {output function} [dict get $info outputs] {
    append text "\n## $output\n\n"
    append text "Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables ([ps [lindex $slews $middle]] ps, [ff [lindex $loads $middle]] fF), in the side states that its `when` allows.\n\n"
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

  append text "\n## Leakage\n\n| Corner | State | Leakage (pW) |\n|---|---|---|\n"
  dict for {corner library} $libraries {
    foreach {when value} [leakage_states [lib_group $library cell $cell]] {
      append text "| $corner | $when | [format %.1f $value] |\n"
    }
  }

  if {[dict exists $info kit]} {
    set kit [dict get $info kit]
    set pin [lindex [dict get $info inputs] 0]
    set vdd [dict get [corner_info tt] vdd]
    append text "\n## Against the kit\n\n"
    append text "FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.\n\n"
    append text "| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach {name library} [list $cell $tt $kit $kit_library] {
      set fo4 [cell_fo4 $library $name $pin [lindex [dict get [cell_info $name] outputs] 0] $vdd]
      set row [list $name [format %.2f [lib_attribute [lib_group $library cell $name] area]] \
        [ff [dict get $fo4 load]] [ps [dict get $fo4 slew]] [ps [dict get $fo4 delay]] \
        [fj [dict get $fo4 internal]] [fj [dict get $fo4 total]]]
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
  if {[llength $argv] < 5} {
    puts stderr "usage: tclsh scripts/char/datasheet.tcl OUT_DIR TT_LIBERTY SS_LIBERTY KIT_LIBERTY CELL..."
    exit 2
  }
  set cells [lassign $argv out_dir tt_path ss_path kit_path]
  set libraries [dict create tt [lib_parse [read_file $tt_path]] ss [lib_parse [read_file $ss_path]]]
  set kit_library [lib_parse [read_file $kit_path]]
  foreach cell $cells {
    write_file [file join $out_dir $cell.md] [datasheet $cell $libraries $kit_library]
  }
}
