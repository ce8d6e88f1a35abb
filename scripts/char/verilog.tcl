# usage: tclsh scripts/char/verilog.tcl LIBERTY OUT_DIR CELL...
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here libread.tcl]

# delays are the tables' entries at the middle slew and load
set middle 2

proc verilog_expression {function} {
  function_verilog [function_parse $function]
}

proc cell_verilog {library cell} {
  global middle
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
  set paths {}
  foreach pin [lib_groups $group pin] {
    if {[lib_attribute $pin direction] ne "output"} continue
    set output [dict get $pin name]
    append text "\n  assign $output = [verilog_expression [lib_attribute $pin function]];\n"
    foreach timing [lib_groups $pin timing] {
      set related [lib_attribute $timing related_pin]
      set delays {}
      foreach edge {rise fall} {
        set table [lib_table $library [lib_group $timing cell_$edge *]]
        lappend delays [format %.3f [lindex [dict get $table values] $middle $middle]]
      }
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
