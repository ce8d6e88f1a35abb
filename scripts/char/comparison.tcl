# usage: tclsh scripts/char/comparison.tcl OUT TT_LIBERTY KIT_LIBERTY CELL...
set here [file dirname [file normalize [info script]]]
source [file join $here datasheet.tcl]

# the input that drives the FO4 load and the input whose capacitance sets it, the clock and the
# data input of a flip-flop
proc fo4_pins {info} {
  if {[dict exists $info ff]} { return [list [dict get $info ff clock] [dict get $info ff data]] }
  list [lindex [dict get $info inputs] 0] ""
}

# one row of figures at the FO4 point: area, rise and fall delay, energy per output transition
# (the internal energy of a cycle and the load's C V2, halved) and the mean leakage
proc fo4_row {label library cell pin output vdd {load_pin ""}} {
  set group [lib_group $library cell $cell]
  set fo4 [cell_fo4 $library $cell $pin $output $vdd $load_pin]
  list $label [format %.2f [lib_attribute $group area]] [ps [dict get $fo4 rise]] [ps [dict get $fo4 fall]] \
    [fj [expr {[dict get $fo4 total] / 2}]] [format %.1f [lib_attribute $group cell_leakage_power]]
}

# each output of a cell beside the kit cell that stands in for it, or alone where the kit has none
proc comparison_rows {cell library kit_library vdd} {
  set info [cell_info $cell]
  set outputs [dict keys [dict get $info outputs]]
  set kit [expr {[dict exists $info kit] ? [dict get $info kit] : ""}]
  if {[llength $kit] == 1} { set kit [list [lindex $outputs 0] $kit] }
  lassign [fo4_pins $info] pin load_pin
  set outputs [expr {$kit eq "" || [dict exists $info ff] ? [lrange $outputs 0 0] : [dict keys $kit]}]
  set rows {}
  foreach output $outputs {
    set label [expr {[llength $outputs] > 1 ? "$cell $output" : $cell}]
    lappend rows [fo4_row $label $library $cell $pin $output $vdd $load_pin]
    if {[dict exists $kit $output]} {
      set other [dict get $kit $output]
      set other_info [cell_info $other]
      lassign [fo4_pins $other_info] other_pin other_load
      lappend rows [fo4_row $other $kit_library $other $other_pin [lindex [dict get $other_info outputs] 0] $vdd $other_load]
    } else {
      lappend rows [list "no kit cell" - - - - -]
    }
  }
  return $rows
}

proc comparison {cells library kit_library} {
  set vdd [dict get [corner_info tt] vdd]
  set text "# Against the kit\n\n"
  append text "Each logic cell at tt beside the kit's nearest cell, both from the same characteriser. FO4: the cell drives four times the capacitance of its first input (a flip-flop four times that of its data input, from its clock), fed with the slew that it makes under that load. The energy is per output transition, half of a cycle's internal energy and load energy. Leakage is the mean over the input states.\n\n"
  append text "| Cell | Area (um2) | FO4 rise (ps) | FO4 fall (ps) | Energy per transition (fJ) | Leakage (pW) |\n"
  append text "|---|---|---|---|---|---|\n"
  foreach cell $cells {
    if {[is_physical $cell] || ![llength [dict get [cell_info $cell] inputs]]} continue
    foreach row [comparison_rows $cell $library $kit_library $vdd] {
      append text "| [join $row { | }] |\n"
    }
  }
  string cat $text "\nWritten by scripts/char/comparison.tcl from the tt Liberty of the library and of the kit's cells, which scripts/char/session.tcl characterised on the netlists of `signoff extract`.\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] < 4} {
    puts stderr "usage: tclsh scripts/char/comparison.tcl OUT TT_LIBERTY KIT_LIBERTY CELL..."
    exit 2
  }
  set cells [lassign $argv out tt_path kit_path]
  write_file $out [comparison $cells [lib_parse [read_file $tt_path]] [lib_parse [read_file $kit_path]]]
}
