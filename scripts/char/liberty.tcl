# usage: tclsh scripts/char/liberty.tcl CORNER RESULTS OUT LIBRARY_NAME LEF... -- CELL...
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set tables {cell_rise rise_transition cell_fall fall_transition}
set energies {rise_power fall_power}

proc read_results {path} {
  set text [read_file $path]
  regsub -all -line {^#.*$} $text "" text
  set results [dict create]
  foreach {key name body} [lrange $text 2 end] {
    if {$key ne "cell"} { error "$path: '$key' where a cell was expected" }
    dict set results $name $body
  }
  if {[lindex $text 0] ne "meta"} { error "$path: no meta line" }
  dict set results "" [lindex $text 1]
  return $results
}

# cell area from the SIZE of its LEF macro
proc lef_area {lef_files cell} {
  foreach path $lef_files {
    set inside 0
    foreach line [split [read_file $path] \n] {
      if {[regexp "^\\s*MACRO\\s+$cell\\s*$" $line]} { set inside 1 }
      if {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
        return [expr {$width * $height}]
      }
      if {$inside && [regexp "^\\s*END\\s+$cell\\s*$" $line]} { set inside 0 }
    }
  }
  error "no LEF macro $cell with a SIZE in [join $lef_files ", "]"
}

proc number {value} { format %.6g $value }

# a table over rows and columns, each a list of grid indices; where they are not the whole grid the
# table carries its own index
proc table_text {indent name template values rows columns {index {}}} {
  set text "$indent$name ($template) \{\n"
  foreach line $index { append text "$indent  $line\n" }
  append text "$indent  values ( \\\n"
  set lines {}
  foreach i $rows {
    set row {}
    foreach j $columns {
      if {![dict exists $values $i $j]} { error "table $name lacks the value at slew $i, load $j" }
      set value [dict get $values $i $j]
      if {![is_finite $value]} { error "table $name has '$value' at slew $i, load $j" }
      lappend row [number $value]
    }
    lappend lines "$indent    \"[join $row ", "]\""
  }
  append text "[join $lines ", \\\n"] \\\n$indent  );\n$indent\}\n"
}

# own index lines of a table whose points are not the whole grid
proc own_index {points all {points_2 {}} {all_2 {}}} {
  set lines {}
  if {$points ne [positions $all] || $points_2 ne [positions $all_2]} {
    lappend lines "index_1 (\"[join [lmap i $points { lindex $all $i }] {, }]\");"
    if {[llength $all_2]} { lappend lines "index_2 (\"[join [lmap j $points_2 { lindex $all_2 $j }] {, }]\");" }
  }
  return $lines
}

# one group for each pin, output, sense and when
proc arc_when {arc} { expr {[dict exists $arc when] ? [dict get $arc when] : ""} }

proc merge_arcs {cell arcs output pin sense {when ""}} {
  set members [lmap arc $arcs {
    if {[dict get $arc output] ne $output || [dict get $arc pin] ne $pin || [dict get $arc sense] ne $sense
        || [arc_when $arc] ne $when} continue
    set arc
  }]
  if {![llength $members]} { error "no arc from $pin to $output ($sense)" }
  set grid [cell_grid $cell]
  set merged [dict create]
  foreach edge {rise fall} {
    foreach i [dict get $grid slews] {
      foreach j [dict get $grid loads] {
        set delays {}
        foreach arc $members {
          if {![dict exists $arc table cell_$edge $i $j]} { error "arc $pin to $output lacks cell_$edge at slew $i, load $j" }
          lappend delays [dict get $arc table cell_$edge $i $j]
        }
        set slowest [lindex $members [index_of_max $delays]]
        foreach name [list cell_$edge ${edge}_transition ${edge}_power] {
          if {![dict exists $slowest table $name $i $j]} { error "arc $pin to $output lacks $name at slew $i, load $j" }
          dict set merged $name $i $j [dict get $slowest table $name $i $j]
        }
      }
    }
  }
  return $merged
}

proc pin_capacitance {arcs pin edge} {
  set values {}
  foreach arc $arcs {
    if {[dict get $arc pin] ne $pin} continue
    if {![dict exists $arc table ${edge}_capacitance 2 0]} { error "pin $pin has no ${edge}_capacitance" }
    lappend values [dict get $arc table ${edge}_capacitance 2 0]
  }
  if {![llength $values]} { error "pin $pin has no arc to measure its capacitance" }
  max_of $values
}

proc cell_text {cell data area} {
  global tables energies
  set info [cell_info $cell]
  set text "  cell ($cell) \{\n"
  append text "    area : [number $area];\n"
  append text "    cell_footprint : \"[dict get $info footprint]\";\n"
  if {![dict exists $data leakage] || ![dict size [dict get $data leakage]]} {
    error "$cell has no leakage"
  }
  set leakage [dict get $data leakage]
  set sum 0.0
  dict for {when value} $leakage { set sum [expr {$sum + $value}] }
  append text "    cell_leakage_power : [number [expr {$sum / [dict size $leakage]}]];\n"
  if {[is_physical $cell]} {
    append text "    dont_touch : true;\n    dont_use : true;\n  \}\n"
    return $text
  }
  if {[dict exists $info ff]} { return "$text[ff_cell_text $cell $data]" }
  dict for {when value} $leakage {
    append text "    leakage_power () \{\n      value : [number $value];\n      when : \"$when\";\n    \}\n"
  }
  set constant 1
  foreach {output function} [dict get $info outputs] {
    if {[lindex [function_parse $function] 0] ne "const"} { set constant 0 }
  }
  if {![dict exists $data arcs] && !($constant && ![llength [dict get $info inputs]])} {
    error "$cell has no arcs"
  }
  set arcs [expr {[dict exists $data arcs] ? [dict get $data arcs] : {}}]
  foreach pin [dict get $info inputs] {
    set rise [pin_capacitance $arcs $pin rise]
    set fall [pin_capacitance $arcs $pin fall]
    append text "    pin ($pin) \{\n      direction : \"input\";\n"
    append text "      capacitance : [number [expr {($rise + $fall) / 2}]];\n"
    append text "      rise_capacitance : [number $rise];\n      fall_capacitance : [number $fall];\n"
    append text "      max_transition : [lindex [slew_index] end];\n    \}\n"
  }
  foreach {output function} [dict get $info outputs] {
    append text "    pin ($output) \{\n      direction : \"output\";\n      function : \"$function\";\n"
    append text "      max_capacitance : [lindex [load_index] end];\n"
    set groups {}
    foreach arc $arcs {
      if {[dict get $arc output] ne $output} continue
      set key [list [dict get $arc pin] [dict get $arc sense] [arc_when $arc]]
      if {$key ni $groups} { lappend groups $key }
    }
    if {![llength $groups] && [lindex [function_parse $function] 0] ne "const"} {
      error "$cell output $output has no arcs"
    }
    set senses [dict create]
    foreach key $groups { dict lappend senses [lindex $key 0] [lindex $key 1] }
    foreach key $groups {
      lassign $key pin sense when
      if {[llength [lsort -unique [dict get $senses $pin]]] > 1 && $when eq ""} {
        error "$cell: $pin drives $output with both senses, and its $sense group has no when"
      }
      set merged [merge_arcs $cell $arcs $output $pin $sense $when]
      append text "      timing () \{\n        related_pin : \"$pin\";\n"
      append text "        timing_sense : $sense;\n        timing_type : combinational;\n"
      if {$when ne ""} { append text "        when : \"$when\";\n" }
      foreach name $tables {
        append text [table_text "        " $name delay_5x5 [dict get $merged $name] {*}[grid_rows $cell]]
      }
      append text "      \}\n"
      append text "      internal_power () \{\n        related_pin : \"$pin\";\n"
      if {$when ne ""} { append text "        when : \"$when\";\n" }
      foreach name $energies {
        append text [table_text "        " $name energy_5x5 [dict get $merged $name] {*}[grid_rows $cell]]
      }
      append text "      \}\n"
    }
    append text "    \}\n"
  }
  append text "  \}\n"
}

# rows, columns and own index of a cell's delay and energy tables
proc grid_rows {cell} {
  set grid [cell_grid $cell]
  set slews [dict get $grid slews]
  set loads [dict get $grid loads]
  list $slews $loads [own_index $slews [slew_index] $loads [load_index]]
}

proc row_text {indent name template values points {index {}}} {
  set row {}
  foreach i $points {
    if {![dict exists $values $i]} { error "table $name lacks the value at slew $i" }
    set value [dict get $values $i]
    if {![is_finite $value]} { error "table $name has '$value' at slew $i" }
    lappend row [number $value]
  }
  set text "$indent$name ($template) \{\n"
  foreach line $index { append text "$indent  $line\n" }
  append text "$indent  values (\"[join $row ", "]\");\n$indent\}\n"
}

proc search_table {searches kind edge points} {
  set table [dict create]
  foreach i $points {
    foreach j $points {
      if {![dict exists $searches $kind $edge $i $j]} { error "no $kind limit for the $edge edge at slews $i, $j" }
      dict set table $i $j [dict get $searches $kind $edge $i $j]
    }
  }
  return $table
}

# flip-flop body after the leakage: the ff group, the clock and data pins with their checks, the outputs
proc ff_cell_text {cell data} {
  global tables energies
  set info [cell_info $cell]
  set ff [dict get $info ff]
  set grid [cell_grid $cell]
  set clock [dict get $ff clock]
  set pin [dict get $ff data]
  set searches [dict get $data searches]
  set constraints [dict get $grid constraints]
  set widths [dict get $grid widths]
  set slews [dict get $grid slews]
  set text ""
  dict for {when value} [dict get $data leakage] {
    append text "    leakage_power () \{\n      value : [number $value];\n      when : \"$when\";\n    \}\n"
  }
  append text "    ff ([dict get $ff state], [dict get $ff inverse]) \{\n"
  append text "      clocked_on : \"$clock\";\n      next_state : \"$pin\";\n    \}\n"
  foreach input [list $pin $clock] {
    set pin_data [dict get $data pins $input]
    set rise [max_of [dict values [dict map {level edges} [dict get $pin_data capacitance] { dict get $edges rise }]]]
    set fall [max_of [dict values [dict map {level edges} [dict get $pin_data capacitance] { dict get $edges fall }]]]
    append text "    pin ($input) \{\n      direction : \"input\";\n"
    if {$input eq $clock} { append text "      clock : true;\n" } else { append text "      nextstate_type : data;\n" }
    append text "      capacitance : [number [expr {($rise + $fall) / 2}]];\n"
    append text "      rise_capacitance : [number $rise];\n      fall_capacitance : [number $fall];\n"
    append text "      max_transition : [lindex [slew_index] end];\n"
    if {$input eq $clock && [llength $widths]} {
      set table [dict create]
      foreach kind {high low} {
        foreach j $widths {
          dict set table $kind $j [max_of [lmap edge {rise fall} {
            if {![dict exists $searches $kind $edge $j]} { error "no $kind pulse width for a captured $edge at clock slew $j" }
            dict get $searches $kind $edge $j
          }]]
        }
      }
      set index [own_index $widths [constraint_index]]
      append text "      timing () \{\n        related_pin : \"$clock\";\n        timing_type : min_pulse_width;\n"
      append text [row_text "        " rise_constraint width_4 [dict get $table high] $widths $index]
      append text [row_text "        " fall_constraint width_4 [dict get $table low] $widths $index]
      append text "      \}\n"
    } elseif {$input ne $clock} {
      set index [own_index $constraints [constraint_index] $constraints [constraint_index]]
      foreach kind {setup hold} {
        append text "      timing () \{\n        related_pin : \"$clock\";\n        timing_type : ${kind}_rising;\n"
        foreach edge {rise fall} {
          append text [table_text "        " ${edge}_constraint constraint_4x4 [search_table $searches $kind $edge $constraints] \
            $constraints $constraints $index]
        }
        append text "      \}\n"
      }
    }
    dict for {when power} [dict get $pin_data power] {
      append text "      internal_power () \{\n        when : \"$when\";\n"
      foreach name $energies {
        append text [row_text "        " $name energy_slew [dict get $power $name] $slews [own_index $slews [slew_index]]]
      }
      append text "      \}\n"
    }
    append text "    \}\n"
  }
  foreach {output function} [dict get $info outputs] {
    set arc {}
    foreach candidate [dict get $data arcs] {
      if {[dict get $candidate output] eq $output} { set arc $candidate }
    }
    if {$arc eq {}} { error "$cell output $output has no arc from $clock" }
    set table [dict get $arc table]
    append text "    pin ($output) \{\n      direction : \"output\";\n      function : \"$function\";\n"
    append text "      max_capacitance : [lindex [load_index] end];\n"
    append text "      timing () \{\n        related_pin : \"$clock\";\n"
    append text "        timing_sense : non_unate;\n        timing_type : rising_edge;\n"
    foreach name $tables {
      append text [table_text "        " $name delay_5x5 [dict get $table $name] {*}[grid_rows $cell]]
    }
    append text "      \}\n      internal_power () \{\n        related_pin : \"$clock\";\n"
    foreach name $energies {
      append text [table_text "        " $name energy_5x5 [dict get $table $name] {*}[grid_rows $cell]]
    }
    append text "      \}\n    \}\n"
  }
  append text "  \}\n"
}

proc library_text {name corner_name results cells lef_files} {
  set corner [corner_info $corner_name]
  set slews [join [slew_index] ", "]
  set loads [join [load_index] ", "]
  set constraints [join [constraint_index] ", "]
  set vdd [dict get $corner vdd]
  set temp [dict get $corner temp]
  set text "library ($name) \{
  comment : \"characterised by scripts/char/session.tcl with [dict get $results "" simulator] on the netlists of signoff extract\";
  delay_model : table_lookup;
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  current_unit : \"1uA\";
  pulling_resistance_unit : \"1kohm\";
  leakage_power_unit : \"1pW\";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : $vdd;
  nom_temperature : $temp;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : [lindex [slew_index] end];
  default_max_capacitance : [lindex [load_index] end];
  default_input_pin_cap : 0.003;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.003;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  operating_conditions ($name) \{
    process : 1;
    voltage : $vdd;
    temperature : $temp;
  \}
  default_operating_conditions : $name;
  lu_table_template (delay_5x5) \{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"$slews\");
    index_2 (\"$loads\");
  \}
  power_lut_template (energy_5x5) \{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 (\"$slews\");
    index_2 (\"$loads\");
  \}
  power_lut_template (energy_slew) \{
    variable_1 : input_transition_time;
    index_1 (\"$slews\");
  \}
  lu_table_template (constraint_4x4) \{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 (\"$constraints\");
    index_2 (\"$constraints\");
  \}
  lu_table_template (width_4) \{
    variable_1 : constrained_pin_transition;
    index_1 (\"$constraints\");
  \}
"
  foreach cell $cells {
    if {![dict exists $results $cell]} { error "the results hold no $cell" }
    append text [cell_text $cell [dict get $results $cell] [lef_area $lef_files $cell]]
  }
  append text "\}\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  set split [lsearch -exact $argv --]
  if {$split < 4} {
    puts stderr "usage: tclsh scripts/char/liberty.tcl CORNER RESULTS OUT LIBRARY_NAME LEF... -- CELL..."
    exit 2
  }
  lassign $argv corner_name results_path out name
  set lef_files [lrange $argv 4 [expr {$split - 1}]]
  set cells [lrange $argv [expr {$split + 1}] end]
  set results [read_results $results_path]
  if {[dict get $results {} corner] ne $corner_name} {
    error "$results_path was characterised at [dict get $results "" corner], not $corner_name"
  }
  write_file $out [library_text $name $corner_name $results $cells $lef_files]
}
