# usage: tclsh scripts/char/verilog.tcl LIBERTY OUT_DIR CELL...
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here libread.tcl]

# delays are the tables' values at the middle slew and load, and checks at the middle slew on every pin
set middle 2

proc verilog_expression {function} {
  function_verilog [function_parse $function]
}

proc cell_verilog {library cell} {
  set group [lib_group $library cell $cell]
  set inputs {}
  set outputs {}
  foreach pin [lib_groups $group pin] {
    set direction [lib_attribute $pin direction]
    switch $direction {
      input { lappend inputs [dict get $pin name] }
      output { lappend outputs [dict get $pin name] }
      default { error "$cell pin [dict get $pin name] is $direction" }
    }
  }
  set text "// written by scripts/char/verilog.tcl from the tt Liberty\n`timescale 1ns / 1ps\n`celldefine\n"
  append text "module $cell ([join [concat $inputs $outputs] {, }]);\n"
  foreach pin $inputs { append text "  input $pin;\n" }
  foreach pin $outputs { append text "  output $pin;\n" }
  if {[llength [lib_groups $group ff]]} { return "$text[ff_verilog $library $group]" }
  set paths {}
  foreach pin [lib_groups $group pin] {
    if {[lib_attribute $pin direction] ne "output"} continue
    set output [dict get $pin name]
    append text "\n  assign $output = [verilog_expression [lib_attribute $pin function]];\n"
    foreach timing [lib_groups $pin timing] {
      set related [lib_attribute $timing related_pin]
      set delays [lmap edge {rise fall} { middle_entry $library $timing cell_$edge load }]
      set path "($related => $output) = ([join $delays {, }]);"
      if {![catch {lib_attribute $timing when} when]} {
        set path "if ([verilog_expression $when]) $path"
      }
      lappend paths "    $path"
    }
  }
  if {[llength $paths]} {
    append text "\n  specify\n[join $paths \n]\n  endspecify\n"
  }
  append text "endmodule\n`endcelldefine\n"
}

# a table's value at the middle slew, and at the middle load or the middle slew on the second variable
proc middle_entry {library group name {second ""}} {
  global middle
  set table [lib_table $library [lib_group $group $name *]]
  set slew [lindex [slew_index] $middle]
  switch $second {
    load { set value [lib_value $table $slew [lindex [load_index] $middle]] }
    slew { set value [lib_value $table $slew $slew] }
    default { set value [lib_value $table $slew] }
  }
  format %.3f $value
}

# a flip-flop: the state register, the clock-to-output paths and the checks of the tt Liberty;
# a negative setup or hold is written as 0, because Verilog takes no negative limit in $setup or $hold
proc ff_verilog {library group} {
  set ff [lib_group $group ff *]
  lassign [split [dict get $ff name] ,] state inverse
  set state [string trim $state]
  set inverse [string trim $inverse]
  set clock [lib_attribute $ff clocked_on]
  set next [lib_attribute $ff next_state]
  if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $clock]} { error "ff clocked_on '$clock' is not a single pin" }
  set text "  reg $state;\n\n  always @(posedge $clock) $state <= [verilog_expression $next];\n"
  set paths {}
  foreach pin [lib_groups $group pin] {
    if {[lib_attribute $pin direction] ne "output"} continue
    set output [dict get $pin name]
    set function [lib_attribute $pin function]
    if {$function eq $state} {
      append text "  assign $output = $state;\n"
      set polarity +
    } elseif {$function eq $inverse} {
      append text "  assign $output = ~$state;\n"
      set polarity -
    } else {
      error "output $output is '$function', neither $state nor $inverse"
    }
    foreach timing [lib_groups $pin timing] {
      if {[lib_attribute $timing timing_type] ne "rising_edge"} continue
      set delays [lmap edge {rise fall} { middle_entry $library $timing cell_$edge load }]
      lappend paths "    (posedge [lib_attribute $timing related_pin] => ($output ${polarity}: $next)) = ([join $delays {, }]);"
    }
  }
  foreach pin [lib_groups $group pin] {
    set name [dict get $pin name]
    foreach timing [lib_groups $pin timing] {
      set related [lib_attribute $timing related_pin]
      switch [lib_attribute $timing timing_type] {
        setup_rising - hold_rising {
          set limit [max_of [lmap edge {rise fall} { middle_entry $library $timing ${edge}_constraint slew }]]
          set limit [format %.3f [expr {max(0.0, $limit)}]]
          if {[lib_attribute $timing timing_type] eq "setup_rising"} {
            lappend paths "    \$setup($name, posedge $related, $limit);"
          } else {
            lappend paths "    \$hold(posedge $related, $name, $limit);"
          }
        }
        min_pulse_width {
          lappend paths "    \$width(posedge $name, [middle_entry $library $timing rise_constraint]);"
          lappend paths "    \$width(negedge $name, [middle_entry $library $timing fall_constraint]);"
        }
      }
    }
  }
  append text "\n  specify\n[join $paths \n]\n  endspecify\nendmodule\n`endcelldefine\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] < 3} {
    puts stderr "usage: tclsh scripts/char/verilog.tcl LIBERTY OUT_DIR CELL..."
    exit 2
  }
  set cells [lassign $argv liberty out_dir]
  set library [lib_parse [read_file $liberty]]
  foreach cell $cells {
    write_file [file join $out_dir $cell.v] [cell_verilog $library $cell]
  }
}
