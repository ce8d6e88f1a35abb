set root [file dirname [file dirname [file normalize [info script]]]]
set char $root/scripts/char
set cases $root/tests/cases/char
set work $root/build/tests/char
source $char/lib.tcl
source $char/liberty.tcl
source $char/libread.tcl
source $char/datasheet.tcl
file delete -force $work
file mkdir $work

source $root/tests/runner.tcl

proc case_text {name} {
  read_file $::cases/$name
}

# edits of case text, each of which must change something
proc edited {text from to} {
  set result [string map [list $from $to] $text]
  if {$result eq $text} { error "the edit '$from' changed nothing" }
  return $result
}

proc without_lines {text pattern} {
  set lines [lsearch -all -inline -not -regexp [split $text \n] $pattern]
  set result [join $lines \n]
  if {$result eq $text} { error "no line matches '$pattern'" }
  return $result
}

proc scale_table {text table factor} {
  set lines {}
  set count 0
  foreach line [split $text \n] {
    if {[regexp {^(\s*)(\w+) (\(\w+\)) \{ values \((.*)\); \}$} $line -> indent name template rows] && $name eq $table} {
      set scaled {}
      foreach {- row} [regexp -all -inline {"([^"]*)"} $rows] {
        set numbers [lmap value [split $row ,] { format %.6g [expr {[string trim $value] * $factor}] }]
        lappend scaled "\"[join $numbers {, }]\""
      }
      set line "$indent$name $template { values ([join $scaled {, }]); }"
      incr count
    }
    lappend lines $line
  }
  if {$count != 1} { error "$count one-line $table tables to scale" }
  join $lines \n
}

# 5x5 tables of results
proc grid {formula} {
  set table [dict create]
  for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
      dict set table $i $j [expr $formula]
    }
  }
  return $table
}

proc arc {pin side sense tables} {
  dict create output Y pin $pin sense $sense side $side table $tables
}

proc inverter_arc {} {
  arc A {} negative_unate [dict create \
    cell_rise [grid {0.02 + 0.01 * $i + 0.1 * $j}] cell_fall [grid {0.015 + 0.01 * $i + 0.08 * $j}] \
    rise_transition [grid {0.03 + 0.02 * $i + 0.2 * $j}] fall_transition [grid {0.025 + 0.02 * $i + 0.15 * $j}] \
    rise_power [grid {0.001 + 0.0001 * $i}] fall_power [grid {0.0005 + 0.0001 * $i}] \
    rise_capacitance [grid 0.0021] fall_capacitance [grid 0.0019]]
}

# read_measures
set planned {INV_X1_l1.i INV_X1_l2.i INV_X1_f1.0.0.drise INV_X1_f1.0.0.srise INV_X1_f1.0.0.dfall INV_X1_f1.0.0.sfall}
set clean [case_text measures.out]
set dfall "@m INV_X1_f1.0.0.dfall 8.410337e-12"

case "read_measures: a clean output returns every value" {
  set values [read_measures $::clean $::planned]
  same [lsort [dict keys $values]] [lsort $::planned]
  same [dict get $values INV_X1_l2.i] -5.434142e-11
  same [dict get $values INV_X1_f1.0.0.dfall] 8.410337e-12
}

fails "read_measures: a key with no value" "*garbled or a measurement failed*" {
  read_measures [edited $::clean $::dfall "@m INV_X1_f1.0.0.dfall "] $::planned
}

fails "read_measures: a non-numeric value" "*no finite number for INV_X1_f1.0.0.dfall*" {
  read_measures [edited $::clean $::dfall "@m INV_X1_f1.0.0.dfall failed"] $::planned
}

fails "read_measures: a NaN value" "*no finite number for INV_X1_f1.0.0.dfall*" {
  read_measures [edited $::clean $::dfall "@m INV_X1_f1.0.0.dfall nan"] $::planned
}

fails "read_measures: -INF, as ngspice echoes the log of zero" "*no finite number for INV_X1_f1.0.0.dfall*" {
  read_measures [edited $::clean $::dfall "@m INV_X1_f1.0.0.dfall -INF"] $::planned
}

fails "read_measures: a repeated key" "*repeats INV_X1_f1.0.0.dfall" {
  read_measures [edited $::clean $::dfall "$::dfall\n$::dfall"] $::planned
}

fails "read_measures: a missing key" "*lacks 1 measurements, first INV_X1_f1.0.0.srise" {
  read_measures [without_lines $::clean {^@m INV_X1_f1\.0\.0\.srise }] $::planned
}

fails "read_measures: an unplanned key" "*unplanned measurement INV_X1_f1.0.0.erise" {
  read_measures [edited $::clean $::dfall "$::dfall\n@m INV_X1_f1.0.0.erise 1.52e-14"] $::planned
}

fails "read_measures: an ngspice error line" "*: Error: measure  m5*" {
  read_measures [edited $::clean $::dfall "Error: measure  m5  trig(TARG) : out of interval\n$::dfall"] $::planned
}

fails "read_measures: an empty file" "*lacks 6 measurements*" {
  write_file $::work/empty.out ""
  read_measures [read_file $::work/empty.out] $::planned
}

# picks
case "index_of_max: largest first and largest last" {
  same [index_of_max {0.9 0.1 0.5}] 0
  same [index_of_max {0.1 0.5 0.9}] 2
  same [index_of_max {9 10}] 1
}

case "index_of_min: least first and least last" {
  same [index_of_min {0.1 0.9 0.5}] 0
  same [index_of_min {0.9 0.5 0.1}] 2
  same [index_of_min {10 9}] 1
}

case "max_of: largest first and largest last" {
  same [max_of {0.9 0.1 0.5}] 0.9
  same [max_of {0.1 0.5 0.9}] 0.9
}

case "time_step: a tenth of the time constant where it exceeds a 600th of the ramp, and the reverse" {
  near [time_step 0.06 1.2] 0.006
  near [time_step 0.06 4.2] 0.007
  near [time_step 0.06 3.6] 0.006
  near [time_step 0.006 0.06] 0.0006
}

case "time_step: never below 0.5 ps" {
  near [time_step 0.001 0.03] 0.0005
  near [time_step 0.0049 0.29] 0.0005
}

fails "index_of_max: an empty list" "no values to pick from" { index_of_max {} }
fails "index_of_min: an empty list" "no values to pick from" { index_of_min {} }
fails "max_of: an empty list" "no values to pick from" { max_of {} }

# merge_arcs, where side B=0 has the slower rise and the faster fall wherever i > j
set low_side [arc A {B 0} positive_unate [dict create \
  cell_rise [grid {0.10 + 0.01 * $i}] rise_transition [grid {0.30 + 0.01 * $i + 0.001 * $j}] rise_power [grid {0.0030 + 0.0001 * $i + 0.00001 * $j}] \
  cell_fall [grid {0.085 + 0.01 * $j}] fall_transition [grid {0.20 + 0.01 * $i + 0.001 * $j}] fall_power [grid {0.0020 + 0.0001 * $i + 0.00001 * $j}]]]
set high_side [arc A {B 1} positive_unate [dict create \
  cell_rise [grid {0.105 + 0.01 * $j}] rise_transition [grid {0.50 + 0.01 * $i + 0.001 * $j}] rise_power [grid {0.0050 + 0.0001 * $i + 0.00001 * $j}] \
  cell_fall [grid {0.08 + 0.01 * $i}] fall_transition [grid {0.40 + 0.01 * $i + 0.001 * $j}] fall_power [grid {0.0040 + 0.0001 * $i + 0.00001 * $j}]]]
set other_pin [arc B {A 0} positive_unate [dict create \
  cell_rise [grid 9.0] rise_transition [grid 9.0] rise_power [grid 9.0] cell_fall [grid 9.0] fall_transition [grid 9.0] fall_power [grid 9.0]]]

proc check_merged {merged} {
  for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
      set slower(rise) [expr {$i > $j ? $::low_side : $::high_side}]
      set slower(fall) [expr {$i > $j ? $::high_side : $::low_side}]
      foreach edge {rise fall} {
        foreach name [list cell_$edge ${edge}_transition ${edge}_power] {
          set expected [dict get $slower($edge) table $name $i $j]
          if {[dict get $merged $name $i $j] != $expected} {
            error "$name at slew $i, load $j is [dict get $merged $name $i $j], expected $expected from the slower side"
          }
        }
      }
    }
  }
}

case "merge_arcs: each entry from the slower side, B=0 arc first" {
  check_merged [merge_arcs XOR2_X1 [list $::low_side $::other_pin $::high_side] Y A positive_unate]
}

case "merge_arcs: each entry from the slower side, B=1 arc first" {
  check_merged [merge_arcs XOR2_X1 [list $::high_side $::other_pin $::low_side] Y A positive_unate]
}

fails "merge_arcs: an arc lacking a table entry" "*lacks cell_rise at slew 3, load 1" {
  set lacking $::high_side
  dict unset lacking table cell_rise 3 1
  merge_arcs XOR2_X1 [list $::low_side $lacking] Y A positive_unate
}

# pin_capacitance
set small_load [arc A {B 0} positive_unate [dict create rise_capacitance [grid 0.0021] fall_capacitance [grid 0.0020]]]
set large_load [arc A {B 1} positive_unate [dict create rise_capacitance [grid 0.0025] fall_capacitance [grid 0.0019]]]

case "pin_capacitance: the larger rise capacitance, smaller first" {
  same [pin_capacitance [list $::small_load $::large_load] A rise] 0.0025
}

case "pin_capacitance: the larger rise capacitance, larger first" {
  same [pin_capacitance [list $::large_load $::small_load] A rise] 0.0025
}

fails "pin_capacitance: a pin without arcs" "pin B has no arc*" {
  pin_capacitance [list $::small_load $::large_load] B rise
}

# liberty writer
set table_values [grid {0.01 * ($i + 1) + 0.001 * $j}]

case "table_text: a complete 5x5 table" {
  set text [table_text "    " cell_rise delay_5x5 $::table_values {0 1 2 3 4} {0 1 2 3 4}]
  set library [lib_parse "library (written) \{\n  cell (C) \{\n$text  \}\n\}\n"]
  set group [lib_group [lib_group $library cell C] cell_rise delay_5x5]
  set rows [lmap row [lib_attribute $group values] { lib_numbers $row }]
  same [llength $rows] 5
  for {set i 0} {$i < 5} {incr i} {
    same [llength [lindex $rows $i]] 5
    for {set j 0} {$j < 5} {incr j} {
      near [lindex $rows $i $j] [dict get $::table_values $i $j]
    }
  }
}

case "table_text: a table on part of the grid carries its own index" {
  set text [table_text "    " cell_rise delay_5x5 $::table_values {1 2} {0 2 3} [own_index {1 2} [slew_index] {0 2 3} [load_index]]]
  set library [lib_parse "library (written) \{\n  lu_table_template (delay_5x5) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"1, 2, 3, 4, 5\");\n    index_2 (\"1, 2, 3, 4, 5\");\n  \}\n  cell (C) \{\n$text  \}\n\}\n"]
  set table [lib_table $library [lib_group [lib_group $library cell C] cell_rise delay_5x5]]
  same [dict get $table index_1] {0.06333 0.2156}
  same [dict get $table index_2] {0.001 0.01732 0.07208}
  near [lib_lookup $table 0.2156 0.07208] [dict get $::table_values 2 3]
}

case "own_index: none for the whole grid" {
  same [own_index {0 1 2 3 4} [slew_index] {0 1 2 3 4} [load_index]] {}
}

fails "table_text: a missing entry" "table cell_rise lacks the value at slew 4, load 2" {
  set values $::table_values
  dict unset values 4 2
  table_text "" cell_rise delay_5x5 $values {0 1 2 3 4} {0 1 2 3 4}
}

fails "table_text: a non-numeric entry" "table cell_rise has 'x' at slew 1, load 3" {
  set values $::table_values
  dict set values 1 3 x
  table_text "" cell_rise delay_5x5 $values {0 1 2 3 4} {0 1 2 3 4}
}

fails "table_text: a NaN entry" "table cell_rise has 'nan' at slew 1, load 3" {
  set values $::table_values
  dict set values 1 3 nan
  table_text "" cell_rise delay_5x5 $values {0 1 2 3 4} {0 1 2 3 4}
}

fails "table_text: an infinite entry" "table cell_rise has 'inf' at slew 1, load 3" {
  set values $::table_values
  dict set values 1 3 inf
  table_text "" cell_rise delay_5x5 $values {0 1 2 3 4} {0 1 2 3 4}
}

set leakage {!A 30.0 A 65.0}
set meta {corner tt simulator ngspice-45}

case "library_text: INV_X1 from complete results" {
  set arc [inverter_arc]
  set results [dict create "" $::meta INV_X1 [dict create leakage $::leakage arcs [list $arc]]]
  set library [lib_parse [library_text written tt $results INV_X1 [list $::cases/INV_X1.lef]]]
  set cell [lib_group $library cell INV_X1]
  near [lib_attribute $cell area] 4.8384
  near [lib_attribute $cell cell_leakage_power] 47.5
  near [lib_attribute [lib_group $cell pin A] capacitance] 0.002
  set timing [lib_groups [lib_group $cell pin Y] timing]
  same [llength $timing] 1
  set table [lib_table $library [lib_group [lindex $timing 0] cell_fall delay_5x5]]
  near [lindex [dict get $table values] 3 2] [dict get $arc table cell_fall 3 2]
}

fails "cell_text: a cell without leakage" "INV_X1 has no leakage" {
  cell_text INV_X1 [dict create arcs [list [inverter_arc]]] 4.8384
}

fails "cell_text: a logic cell without arcs" "INV_X1 has no arcs" {
  cell_text INV_X1 [dict create leakage $::leakage] 4.8384
}

fails "library_text: a cell the results do not hold" "the results hold no INV_X1" {
  library_text written tt [dict create "" $::meta] INV_X1 [list $::cases/INV_X1.lef]
}

# liberty reader
set small [case_text small.lib]

proc cell_rise_of {text} {
  set library [lib_parse $text]
  set timing [lib_group [lib_group [lib_group $library cell BUF_TEST] pin Y] timing *]
  lib_table $library [lib_group $timing cell_rise *]
}

case "lib_parse: small.lib and its attributes" {
  set library [lib_parse $::small]
  same [dict get $library name] small
  same [lib_attribute $library capacitive_load_unit] {1 pf}
  set cell [lib_group $library cell BUF_TEST]
  same [lib_attribute $cell area] 1.5
  same [lib_attribute [lib_group $cell pin A] capacitance] 0.002
  same [lib_attribute [lib_group $cell pin Y] function] A
}

case "lib_table: index and values of cell_rise" {
  set table [cell_rise_of $::small]
  same [dict get $table index_1] {0.1 0.2 0.4}
  same [dict get $table index_2] {0.01 0.02 0.04}
  same [dict get $table values] {{0.10 0.14 0.20} {0.12 0.18 0.30} {0.16 0.26 0.44}}
}

case "lib_table: the table's own index_2 over the template's" {
  set library [lib_parse $::small]
  set timing [lib_group [lib_group [lib_group $library cell BUF_TEST] pin Y] timing *]
  set table [lib_table $library [lib_group $timing cell_fall *]]
  same [dict get $table index_1] {0.1 0.2 0.4}
  same [dict get $table index_2] {0.01 0.03 0.09}
}

case "lib_lookup: grid points return their entries" {
  set table [cell_rise_of $::small]
  near [lib_lookup $table 0.1 0.01] 0.10
  near [lib_lookup $table 0.2 0.02] 0.18
  near [lib_lookup $table 0.4 0.04] 0.44
  near [lib_lookup $table 0.4 0.01] 0.16
}

case "lib_lookup: bilinear between points (0.2675 in small.lib)" {
  near [lib_lookup [cell_rise_of $::small] 0.25 0.03] 0.2675
}

fails "lib_lookup: a slew below the index" "*0.05 lies outside the index 0.1 to 0.4" {
  lib_lookup [cell_rise_of $::small] 0.05 0.02
}

fails "lib_lookup: a load above the index" "*0.05 lies outside the index 0.01 to 0.04" {
  lib_lookup [cell_rise_of $::small] 0.2 0.05
}

fails "lib_parse: a missing closing brace" "liberty: expected '\}'*" {
  lib_parse [string range $::small 0 [string last "\}" $::small]-1]
}

fails "lib_parse: an extra closing brace" "liberty: unmatched closing brace" {
  lib_parse [edited $::small "area : 1.5;" "area : 1.5; \}"]
}

fails "lib_parse: a missing semicolon" "liberty: expected ';'*" {
  lib_parse [edited $::small "area : 1.5;" "area : 1.5"]
}

fails "lib_table: a row of the wrong length" "*has a row of 2 for 3 loads" {
  cell_rise_of [edited $::small {"0.12, 0.18, 0.30"} {"0.12, 0.18"}]
}

# fo4 on linear tables, worked out in fo4.lib
case "cell_fo4: load, slew, delay and energy of fo4.lib" {
  set fo4 [cell_fo4 [lib_parse [case_text fo4.lib]] INV_TEST A Y 1.2]
  near [dict get $fo4 load] 0.008
  near [dict get $fo4 slew] 0.05875 1e-6
  near [dict get $fo4 delay] 0.04475 1e-6
  near [dict get $fo4 internal] 0.0044625 1e-7
  near [dict get $fo4 total] 0.0159825 1e-7
  near [dict get $fo4 rise] 0.059625 1e-6
  near [dict get $fo4 fall] 0.029875 1e-6
}

# a chain of INV_TEST loaded by two A pins and 1 fF: L = 0.005 pF, rise slew (0.02 + 5 L) / 0.8,
# fall slew (0.01 + 3 L) / 0.8, and the delays from the tables' formulas in fo4.lib
case "chain_delays: each edge fed with its own slew" {
  set delays [chain_delays [lib_parse [case_text fo4.lib]] INV_TEST A Y {INV_TEST A INV_TEST A} 0.001]
  near [dict get $delays load] 0.005
  near [dict get $delays rise_slew] 0.05625 1e-6
  near [dict get $delays fall_slew] 0.03125 1e-6
  near [dict get $delays rise] 0.046875 1e-6
  near [dict get $delays fall] 0.021125 1e-6
}

fails "chain_delays: a load pin that the cell does not have" "*0 groups pin (B)*" {
  chain_delays [lib_parse [case_text fo4.lib]] INV_TEST A Y {INV_TEST B} 0.001
}

# the comparison with the kit on fo4.lib, the kit's side a copy with its cell renamed
source $char/comparison.tcl
set fo4_own [lib_parse [case_text fo4.lib]]
set fo4_kit [lib_parse [edited [edited [case_text fo4.lib] "cell (INV_TEST)" "cell (INV_KIT)"] "area : 1.0;" "area : 2.0;"]]
dict set ::cell_table INV_TEST {function "Y = !A" footprint inv drive 5 kit INV_KIT inputs {A} outputs {Y {!A}}}
dict set ::cell_table INV_ALONE {function "Y = !A" footprint inv drive 5 inputs {A} outputs {Y {!A}}}
dict set ::kit_table INV_KIT {function "Y = !A" footprint inv drive 5 inputs {A} outputs {Y {!A}}}

case "comparison: a cell and its kit cell, rise and fall in their own columns" {
  same [comparison_rows INV_TEST $::fo4_own $::fo4_kit 1.2] {{INV_TEST 1.00 59.6 29.9 7.99 12.5} {INV_KIT 2.00 59.6 29.9 7.99 12.5}}
}

case "comparison: a cell with no kit cell" {
  set own [lib_parse [edited [case_text fo4.lib] "cell (INV_TEST)" "cell (INV_ALONE)"]]
  same [comparison_rows INV_ALONE $own $::fo4_kit 1.2] {{INV_ALONE 1.00 59.6 29.9 7.99 12.5} {{no kit cell} - - - - -}}
}

fails "comparison: a cell without leakage" "*has no cell_leakage_power" {
  comparison_rows INV_TEST [lib_parse [without_lines [case_text fo4.lib] cell_leakage_power]] $::fo4_kit 1.2
}

fails "comparison: a kit cell missing from the kit's Liberty" "*0 groups cell (INV_KIT)*" {
  comparison_rows INV_TEST $::fo4_own $::fo4_own 1.2
}

# kit_compare.tcl as a command, on copies of kit_inv.lib
set kit [case_text kit_inv.lib]

proc run_compare {name own_text} {
  set own $::work/[regsub -all {[^\w.]+} $name _].lib
  if {$own_text ne ""} { write_file $own $own_text }
  set status [catch {
    exec [info nameofexecutable] $::char/kit_compare.tcl $own $::cases/kit_inv.lib sg13g2_inv_1 A Y 0.1 0.01 2>@1
  } output options]
  if {!$status} { return [list 0 $output] }
  set code [dict get $options -errorcode]
  if {[lindex $code 0] ne "CHILDSTATUS"} { error "kit_compare.tcl did not run: $output" }
  list [lindex $code 2] $output
}

proc compare_passes {name own_text row} {
  case "kit_compare: $name" [list apply {{name own_text row} {
    lassign [run_compare $name $own_text] code output
    if {$code != 0 || [string match "*out of bounds*" $output]} { error "exit $code: $output" }
    if {![regexp -line $row $output]} { error "no row like '$row' in: $output" }
  }} $name $own_text $row]
}

proc compare_out_of_bounds {name own_text count tables} {
  case "kit_compare: $name" [list apply {{name own_text count tables} {
    lassign [run_compare $name $own_text] code output
    if {$code != 1} { error "exit $code: $output" }
    if {![string match "*kit comparison: $count figures out of bounds*" $output]} { error "not $count figures out of bounds: $output" }
    foreach table $tables {
      if {![regexp -line "^\\| $table \\|.* out of bounds \\|$" $output]} { error "$table is not out of bounds: $output" }
    }
  }} $name $own_text $count $tables]
}

proc compare_error {name own_text pattern} {
  case "kit_compare: $name" [list apply {{name own_text pattern} {
    lassign [run_compare $name $own_text] code output
    if {$code == 0} { error "exit 0: $output" }
    if {![string match $pattern $output]} { error "exit $code for another reason: $output" }
  }} $name $own_text $pattern]
}

set swapped [string map {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition} $kit]

compare_passes "the reference against itself" $kit {^\| energy \| (\S+) \| \1 \| 1.000 \|$}
compare_out_of_bounds "cell_rise 10.1 % high" [scale_table $kit cell_rise 1.101] 1 cell_rise
compare_passes "cell_rise 9.9 % high" [scale_table $kit cell_rise 1.099] {^\| cell_rise \|.* \| 1.099 \|$}
compare_out_of_bounds "cell_rise 10.1 % low" [scale_table $kit cell_rise 0.899] 1 cell_rise
compare_out_of_bounds "rise and fall swapped" $swapped 4 {cell_rise cell_fall rise_transition fall_transition}
compare_out_of_bounds "energy 1.36 times" [scale_table [scale_table $kit rise_power 1.36] fall_power 1.36] 1 energy
compare_passes "energy 1.34 times" [scale_table [scale_table $kit rise_power 1.34] fall_power 1.34] {^\| energy \|.* \| 1.340 \|$}
compare_passes "energy 0.75 times" [scale_table [scale_table $kit rise_power 0.75] fall_power 0.75] {^\| energy \|.* \| 0.750 \|$}
compare_out_of_bounds "energy 0.74 times, below 1/1.35" [scale_table [scale_table $kit rise_power 0.74] fall_power 0.74] 1 energy
compare_out_of_bounds "leakage 1.31 times" [edited $kit "cell_leakage_power : 63.0032" "cell_leakage_power : 82.534"] 1 leakage
compare_passes "leakage 1.29 times" [edited $kit "cell_leakage_power : 63.0032" "cell_leakage_power : 81.2741"] {^\| leakage \|.* \| 1.290 \|$}
compare_passes "leakage 0.77 times" [edited $kit "cell_leakage_power : 63.0032" "cell_leakage_power : 48.5125"] {^\| leakage \|.* \| 0.770 \|$}
compare_out_of_bounds "leakage 0.76 times, below 1/1.3" [edited $kit "cell_leakage_power : 63.0032" "cell_leakage_power : 47.8824"] 1 leakage
compare_out_of_bounds "area 1.1 % large" [edited $kit "area : 5.4432" "area : 5.50308"] 1 area
compare_passes "area 0.9 % small" [edited $kit "area : 5.4432" "area : 5.39421"] {^\| area \|.* \| 0.991 \|$}
compare_error "no leakage" [without_lines $kit {cell_leakage_power}] "*has no cell_leakage_power*"
compare_error "a missing cell_fall table" [without_lines $kit {^\s*cell_fall }] "*0 groups cell_fall*"
compare_error "a missing file" "" "*couldn't open*a_missing_file.lib*"

# logic
set xor_arcs {
  {Y A positive_unate {B 0}} {Y A negative_unate {B 1}}
  {Y B positive_unate {A 0}} {Y B negative_unate {A 1}}
}

proc arc_keys {arcs} {
  lsort [lmap arc $arcs { list [dict get $arc output] [dict get $arc pin] [dict get $arc sense] [dict get $arc side] }]
}

case "logic_eval: !A" {
  same [logic_eval !A {A 0}] 1
  same [logic_eval !A {A 1}] 0
}

case "logic_eval: A ^ B" {
  foreach {a b y} {0 0 0 0 1 1 1 0 1 1 1 0} {
    same [logic_eval {A ^ B} [list A $a B $b]] $y
  }
}

case "sensitised: one negative_unate arc for !A" {
  same [arc_keys [sensitised INV_X1]] {{Y A negative_unate {}}}
}

case "sensitised: both senses with their side states for A ^ B" {
  dict set ::cell_table XOR_TEST {function "Y = A ^ B" footprint xor drive 5 inputs {A B} outputs {Y {A ^ B}}}
  same [arc_keys [sensitised XOR_TEST]] [lsort $::xor_arcs]
}

# liberty takes ^ before &, and tcl takes & first
case "logic_eval: A & B ^ C as A & (B ^ C)" {
  foreach {a b c y} {0 0 1 0 1 0 1 1 1 1 1 0} {
    same [logic_eval {A & B ^ C} [list A $a B $b C $c]] $y
  }
}

fails "logic_eval: an unknown pin" "*has pins with no value: C" {
  logic_eval {A & C} {A 1}
}

fails "sensitised: an unknown pin in a function" "*has pins with no value*" {
  dict set ::cell_table AND_TEST {function "Y = A & C" footprint and drive 5 inputs {A B} outputs {Y {A & C}}}
  sensitised AND_TEST
}

# verilog writer
source $char/verilog.tcl

case "verilog: specify delays are the middle entries of cell_rise and cell_fall" {
  set arc [inverter_arc]
  set results [dict create "" $::meta INV_X1 [dict create leakage $::leakage arcs [list $arc]]]
  set library [lib_parse [library_text written tt $results INV_X1 [list $::cases/INV_X1.lef]]]
  set rise [format %.3f [dict get $arc table cell_rise 2 2]]
  set fall [format %.3f [dict get $arc table cell_fall 2 2]]
  if {$rise eq $fall} { error "the case needs unequal rise and fall delays" }
  set text [cell_verilog $library INV_X1]
  if {![string match "*(A => Y) = ($rise, $fall);*" $text]} { error "no path ($rise, $fall) in\n$text" }
  if {![string match "*assign Y = ~A;*" $text]} { error "no inverter in\n$text" }
}

case "verilog: A & B ^ C keeps the Liberty precedence" {
  same [verilog_expression {A & B ^ C}] {A & (B ^ C)}
  same [verilog_expression {!(A | B) & C}] {~(A | B) & C}
}

fails "verilog: a garbled function" "*where a pin was expected*" {
  verilog_expression {A & }
}

fails "verilog: an unclosed parenthesis" "*lacks a closing parenthesis*" {
  verilog_expression {(A & B}
}

# constant outputs
case "library_text: a tie cell with constant outputs and no inputs" {
  dict set ::cell_table TIE_TEST {function "HI = 1, LO = 0" footprint tie drive 5 inputs {} outputs {HI 1 LO 0}}
  set results [dict create "" $::meta TIE_TEST [dict create leakage {{} 12.0}]]
  set library [lib_parse [library_text written tt $results TIE_TEST [list $::cases/TIE_TEST.lef]]]
  set cell [lib_group $library cell TIE_TEST]
  same [lib_attribute [lib_group $cell pin HI] function] 1
  same [lib_attribute [lib_group $cell pin LO] function] 0
  same [llength [lib_groups [lib_group $cell pin HI] timing]] 0
  set text [cell_verilog $library TIE_TEST]
  if {![string match "*assign HI = 1'b1;*assign LO = 1'b0;*" $text] || [string match *specify* $text]} {
    error "wrong model:\n$text"
  }
}

fails "library_text: a logic output without arcs" "*has no arcs" {
  dict set ::cell_table BUF_TEST {function "Y = A" footprint buf drive 5 inputs {A} outputs {Y A}}
  cell_text BUF_TEST [dict create leakage $::leakage] 1.0
}

# side-state choice
set argv0 tests
source $char/session.tcl

set rank_fixture [dict create id A22_TEST_A]

# delays of each state at the three ranking points, the same for both input edges, and the choices
# that ngspice printed
proc ranked {delays choices} {
  set id A22_TEST_A
  set values [dict create]
  foreach {key value} $choices { dict set values $id.choice.g1.$key $value }
  dict for {k points} $delays {
    foreach point $::rank_points value $points {
      lassign $point i j
      dict set values $id.$k.$i.$j.Y.drise $value
      dict set values $id.$k.$i.$j.Y.dfall $value
    }
  }
  return $values
}
set rank_group [dict create name g1 output Y states {0 1} both 0]

case "check_candidates: the slower state kept, slower second" {
  same [check_candidates $::rank_fixture $::rank_group [ranked {0 {1 1 1} 1 {2 2 2}} {rise.0 1 rise.1 -1 rise.2 -1}] rise] 1
}

case "check_candidates: the slower state kept, slower first" {
  same [check_candidates $::rank_fixture $::rank_group [ranked {0 {2 2 2} 1 {1 1 1}} {rise.0 0 rise.1 -1 rise.2 -1}] rise] 0
}

case "check_candidates: a second state that is slowest at a later point joins" {
  same [check_candidates $::rank_fixture $::rank_group [ranked {0 {2 1 2} 1 {1 2 1}} {fall.0 0 fall.1 1 fall.2 -1}] fall] {0 1}
}

case "check_candidates: a state 1.1 % slower than the candidate joins" {
  same [check_candidates $::rank_fixture $::rank_group [ranked {0 {2 1 1} 1 {1 1.011 1}} {rise.0 0 rise.1 1 rise.2 -1}] rise] {0 1}
}

case "check_candidates: a state 0.9 % slower than the candidate does not" {
  same [check_candidates $::rank_fixture $::rank_group [ranked {0 {2 1 1} 1 {1 1.009 1}} {rise.0 0 rise.1 -1 rise.2 -1}] rise] 0
}

fails "check_candidates: ngspice kept a state 0.9 % slower than the candidate" "*where a candidate kept before comes within 99.0 % of it" {
  check_candidates $::rank_fixture $::rank_group [ranked {0 {2 1 1} 1 {1 1.009 1}} {rise.0 0 rise.1 1 rise.2 -1}] rise
}

fails "check_candidates: ngspice kept none where a state is 1.1 % slower than the candidate" "*ngspice kept no candidate for the input rise at ranking point 1, but state 1 is slower*" {
  check_candidates $::rank_fixture $::rank_group [ranked {0 {2 1 1} 1 {1 1.011 1}} {rise.0 0 rise.1 -1 rise.2 -1}] rise
}

fails "check_candidates: ngspice kept the faster state" "*at ranking point 0, but state 1 is slower" {
  check_candidates $::rank_fixture $::rank_group [ranked {0 {1 1 1} 1 {2 2 2}} {rise.0 0 rise.1 -1 rise.2 -1}] rise
}

fails "check_candidates: ngspice kept the faster state at the last point" "*at ranking point 2, but state 1 is slower" {
  check_candidates $::rank_fixture $::rank_group [ranked {0 {2 2 1} 1 {1 1 2}} {fall.0 0 fall.1 -1 fall.2 0}] fall
}

fails "check_candidates: no candidate at the first point" "*kept no candidate for the input rise at ranking point 0*" {
  check_candidates $::rank_fixture $::rank_group [ranked {0 {2 2 2} 1 {1 1 1}} {rise.0 -1 rise.1 0 rise.2 -1}] rise
}

fails "check_candidates: a state outside the group" "*kept side state '2', none of 0 1*" {
  check_candidates $::rank_fixture $::rank_group [ranked {0 {1 1 1} 1 {2 2 2}} {rise.0 2 rise.1 -1 rise.2 -1}] rise
}

fails "check_candidates: a garbled choice" "*kept side state '1.5'*" {
  check_candidates $::rank_fixture $::rank_group [ranked {0 {1 1 1} 1 {2 2 2}} {rise.0 1.5 rise.1 -1 rise.2 -1}] rise
}

# a group of three states, numbered 4, 6 and 7 among the fixture's states
set rank3_group [dict create name g1 output Y states {4 6 7} both 1]

case "check_fastest: the least total kept, least first" {
  same [check_fastest $::rank_fixture $::rank3_group [ranked {4 {1 1 1} 6 {3 3 3} 7 {2 2 2}} {fast 4}]] 4
}

case "check_fastest: the least total kept, least last" {
  same [check_fastest $::rank_fixture $::rank3_group [ranked {4 {3 3 3} 6 {2 2 2} 7 {1 1 1}} {fast 7}]] 7
}

case "check_fastest: the total over the three points, not the first alone" {
  same [check_fastest $::rank_fixture $::rank3_group [ranked {4 {1 3 3} 6 {2 2 2} 7 {3 3 3}} {fast 6}]] 6
}

fails "check_fastest: ngspice kept a slower state" "*as the fastest, but state 4 is faster" {
  check_fastest $::rank_fixture $::rank3_group [ranked {4 {1 1 1} 6 {3 3 3} 7 {2 2 2}} {fast 7}]
}

case "check_candidates: the slowest of the others when the slowest is the fast group's" {
  same [check_candidates $::rank_fixture $::rank3_group [ranked {4 {3 3 3} 6 {1 1 1} 7 {2 2 2}} {rise.0 7 rise.1 -1 rise.2 -1}] rise 4] 7
}

fails "check_candidates: the fast group's state kept for the slow group too" "*kept the fastest state 6*" {
  check_candidates $::rank_fixture $::rank3_group [ranked {4 {1 1 1} 6 {3 3 3} 7 {2 2 2}} {rise.0 6 rise.1 -1 rise.2 -1}] rise 6
}

case "when_of_states: one state alone, and several joined" {
  same [when_of_states {{B 0 C 0}}] {!B&!C}
  same [when_of_states {{B 0 C 0} {B 1 C 1}}] {(!B&!C) | (B&C)}
}

# keys that hang on ngspice's choices and step counts
set keys_plan [dict create expected {a b} searches {} \
  fixtures [list [dict create id G groups [list [dict create name g1 states {0 1} both 0] [dict create name g2 states {2} both 0]]]] \
  conditional [dict create G [dict create 0 {both c0 rise r0 fall f0} 1 {both c1 rise r1 fall f1}]]]

proc choices_text {rise fall} {
  set text ""
  foreach edge {rise fall} picks [list $rise $fall] {
    foreach n {0 1 2} pick $picks { append text "@m G.choice.g1.$edge.$n $pick\n" }
  }
  return $text
}

case "expected_keys: both edges of the one state that both edges kept" {
  same [expected_keys $::keys_plan [choices_text {1 -1 -1} {1 -1 -1}]] {a b c1}
}

case "expected_keys: one edge of each state where the edges kept different ones" {
  same [expected_keys $::keys_plan [choices_text {0 -1 -1} {1 -1 -1}]] {a b r0 f1}
}

case "expected_keys: a state kept at a later point runs that edge" {
  same [expected_keys $::keys_plan [choices_text {0 -1 -1} {0 -1 1}]] {a b c0 f1}
}

fails "expected_keys: no choice in the output" "*has no G.choice.g1.fall.2" {
  expected_keys $::keys_plan [string map {"@m G.choice.g1.fall.2 -1\n" ""} [choices_text {0 -1 -1} {1 -1 -1}]]
}

case "needed: a state held alone runs both edges, a ranked one the edges it was kept for" {
  set fixture [lindex [dict get $::keys_plan fixtures] 0]
  same [needed $fixture 2 rise] 1
  same [needed $fixture 0 fall] {($c_g1_fall_0 eq 0) | ($c_g1_fall_1 eq 0) | ($c_g1_fall_2 eq 0)}
  set choices {g1.rise.0 0 g1.rise.1 -1 g1.rise.2 -1 g1.fall.0 1 g1.fall.1 -1 g1.fall.2 0}
  same [needed $fixture 0 rise $choices] 1
  same [needed $fixture 0 fall $choices] 1
  same [needed $fixture 1 rise $choices] 0
  same [needed $fixture 1 fall $choices] 1
}

case "expected_keys: the steps that a search printed" {
  set plan [dict replace $::keys_plan searches {{S {Q}}} conditional {}]
  same [expected_keys $plan "@m S.steps 2\n"] {a b S.steps S.limit S.k.0 S.time.0 S.check.0 S.Q.0 S.k.1 S.time.1 S.check.1 S.Q.1}
}

fails "expected_keys: a garbled step count" "S: ngspice printed '2.5' steps" {
  expected_keys [dict replace $::keys_plan searches {{S {Q}}} conditional {}] "@m S.steps 2.5\n"
}

fails "expected_keys: no step count" "*has no S.steps" {
  expected_keys [dict replace $::keys_plan searches {{S {Q}}} conditional {}] "@m S.limit 3\n"
}

# the fixtures of a cell: FA_X1's pins each move S in all four side states and CO in two
case "plan_fixtures: FA_X1 measures S and CO together, four states for each pin" {
  write_file $::work/FA_X1.spice ".subckt FA_X1 A B CI S CO VDD VSS\nX0 S sb VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 CO cob VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
  set fixtures [plan_fixtures FA_X1 [dict create FA_X1 $::work/FA_X1.spice]]
  same [llength $fixtures] 3
  foreach fixture $fixtures {
    same [dict get $fixture outputs] {S CO}
    same [llength [dict get $fixture states]] 4
    same [lmap group [dict get $fixture groups] { list [dict get $group output] [llength [dict get $group states]] [dict get $group both] }] \
      {{S 2 1} {S 2 1} {CO 2 0}}
  }
}

case "plan_fixtures: a sum of one side state per sense keeps its when, a unate carry has none" {
  write_file $::work/HA_TEST.spice ".subckt HA_TEST A B S CO VDD VSS\nX0 S sb VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 CO cob VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
  dict set ::cell_table HA_TEST {function "S = A ^ B, CO = A & B" footprint ha drive 6 inputs {A B} outputs {S {A ^ B} CO {A & B}}}
  set fixtures [plan_fixtures HA_TEST [dict create HA_TEST $::work/HA_TEST.spice]]
  same [llength $fixtures] 2
  foreach fixture $fixtures {
    same [lmap group [dict get $fixture groups] { list [dict get $group output] [dict get $group sense] [llength [dict get $group states]] [dict get $group both] }] \
      {{S positive_unate 1 1} {S negative_unate 1 1} {CO positive_unate 1 0}}
  }
}

case "plan_fixtures: fast_groups splits a unate group of two side states, and the same cell without it does not" {
  write_file $::work/MAJ_TEST.spice ".subckt MAJ_TEST A B C Y VDD VSS\nX0 Y n VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
  dict set ::cell_table MAJ_TEST {function "Y = !maj(A, B, C)" footprint maj3 drive 6 fast_groups 1 inputs {A B C} outputs {Y {!((A & B) | (C & (A | B)))}}}
  foreach fixture [plan_fixtures MAJ_TEST [dict create MAJ_TEST $::work/MAJ_TEST.spice]] {
    same [lmap group [dict get $fixture groups] { list [dict get $group sense] [llength [dict get $group states]] [dict get $group both] }] {{negative_unate 2 1}}
  }
  dict unset ::cell_table MAJ_TEST fast_groups
  foreach fixture [plan_fixtures MAJ_TEST [dict create MAJ_TEST $::work/MAJ_TEST.spice]] {
    same [lmap group [dict get $fixture groups] { list [dict get $group sense] [llength [dict get $group states]] [dict get $group both] }] {{negative_unate 2 0}}
  }
}

case "output_sets: an output that drives a gate in the cell is measured alone" {
  write_file $::work/DFF_X1.spice ".subckt DFF_X1 D CLK Q QN VDD VSS\nX0 QN Q VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 Q s VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
  same [output_sets DFF_X1 $::work/DFF_X1.spice] {Q QN}
}

case "output_sets: a gate reached through a subcircuit counts" {
  write_file $::work/nested.spice ".subckt INNER G Y VSS\nX0 Y G VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n.subckt FA_X1 A B CI S CO VDD VSS\nX0 S CO VSS INNER\nX1 CO cob VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
  same [output_sets FA_X1 $::work/nested.spice] {S CO}
}

case "output_sets: outputs that drive no gate share a transient" {
  write_file $::work/nested2.spice ".subckt INNER G Y VSS\nX0 Y G VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n.subckt FA_X1 A B CI S CO VDD VSS\nX0 a S VSS INNER\nX1 b CO VSS INNER\n.ends\n"
  same [output_sets FA_X1 $::work/nested2.spice] {{S CO}}
}

# searches of a flip-flop, replayed from synthetic records of a cell that passes from k = limit up
set tt [corner_info tt]
set search_outputs [dict create Q 1 QN 0]
set reference 2e-10

# the records of a search from a bracket; edits {step name value} change a record
proc search_records {plan start limit {edits {}}} {
  global search_final search_unit
  lassign $start lo hi
  set captured [dict get $plan captured]
  set lo_known 0
  set hi_known 0
  set values [dict create]
  for {set n 0} {!($lo_known && $hi_known && $hi - $lo <= $search_final)} {incr n} {
    if {!$hi_known} { set k $hi; set phase 1 } elseif {!$lo_known} { set k $lo; set phase 2 } else { set k [expr {($lo + $hi) / 2}]; set phase 3 }
    set high [expr {($k >= $limit) == $captured}]
    set record [dict create k $k time [ff_check_time $plan [expr {$k * $search_unit * 1e-9}] $::reference] \
      check [expr {$high ? 0.9 : 0.1}] Q [expr {$high ? 1.2 : 0.0}] QN [expr {$high ? 0.0 : 1.2}]]
    foreach {step name value} $edits {
      if {$step == $n} { dict set record $name $value }
    }
    dict with record {
      if {$captured} {
        set pass [expr {$check > 0.6 && $Q > 1.08 && $QN < 0.12}]
      } else {
        set pass [expr {$check < 0.6 && $Q < 0.12 && $QN > 1.08}]
      }
    }
    dict for {name value} $record { dict set values S.$name.$n $value }
    set width [expr {$hi - $lo}]
    switch $phase {
      1 { if {$pass} { set hi_known 1 } else { set lo $hi; set hi [expr {$hi + 2 * $width}]; set lo_known 1 } }
      2 { if {$pass} { set hi $lo; set lo [expr {$lo - 2 * $width}]; set hi_known 1; set lo_known 0 } else { set lo_known 1 } }
      3 { if {$pass} { set hi $k } else { set lo $k } }
    }
  }
  dict set values S.steps $n
  dict set values S.limit $hi
  return $values
}

proc setup_plan {{kind setup} {edge rise}} {
  ff_search_plan DFF_X1 $::tt $kind $edge 0.0186 0.0186
}

proc replay {values plan start} {
  search_replay $values S $start [dict get $plan least] [list ff_judge $values S $plan $::search_outputs 1.2 $::reference]
}

case "search_replay: the passing end of the last bracket (limit 150 from 130 to 162)" {
  set plan [setup_plan]
  set values [search_records $plan {130 162} 150]
  set limit [replay $values $plan {130 162}]
  if {$limit < 150 || $limit >= 158} { error "limit $limit" }
}

case "search_replay: a bracket widened twice up" {
  set plan [setup_plan]
  set values [search_records $plan {0 16} 100]
  same [dict get $values S.k.1] 48
  same [dict get $values S.k.2] 112
  same [replay $values $plan {0 16}] [dict get $values S.limit]
}

case "search_replay: a last step just short of half the supply fails, so the limit is its upper end" {
  set plan [setup_plan]
  set values [search_records $plan {0 32} 5 {3 check 0.5999}]
  same [dict get $values S.k.3] 8
  same [replay $values $plan {0 32}] 16
}

case "search_replay: a last step just past half the supply passes, so the limit is the step" {
  set plan [setup_plan]
  set values [search_records $plan {0 32} 9 {3 check 0.6001 3 Q 1.2 3 QN 0.0}]
  same [dict get $values S.k.3] 8
  same [replay $values $plan {0 32}] 8
}

case "search_replay: a late output fails the step although it ends at its rail" {
  set plan [setup_plan]
  set values [search_records $plan {0 16} 5 {0 check 0.3}]
  same [dict get $values S.Q.0] 1.2
  if {[replay $values $plan {0 16}] <= 16} { error "the late step at 16 passed" }
}

case "search_replay: a wrong capture fails the step although the output crossed in time" {
  set plan [setup_plan]
  set values [search_records $plan {0 16} 5 {0 Q 1.07}]
  if {[replay $values $plan {0 16}] <= 16} { error "the step at 16 passed" }
}

case "search_replay: QN left short of its rail fails the step" {
  set plan [setup_plan]
  set values [search_records $plan {0 16} 5 {0 QN 0.13}]
  if {[replay $values $plan {0 16}] <= 16} { error "the step at 16 passed" }
}

case "search_replay: a captured 0 judges the output falling" {
  set plan [setup_plan setup fall]
  same [dict get $plan captured] 0
  set values [search_records $plan {0 64} 40]
  set limit [replay $values $plan {0 64}]
  if {$limit < 40 || $limit >= 48} { error "limit $limit" }
}

fails "search_replay: records of a rising output replayed as a captured 0" "*the search asks for*" {
  set plan [setup_plan]
  replay [search_records $plan {0 64} 40] [setup_plan setup fall] {0 64}
}

case "search_replay: a low pulse is judged after its capturing edge" {
  set plan [setup_plan low rise]
  set values [search_records $plan {0 128} 77]
  same [dict get $values S.time.0] [ff_check_time $plan [expr {128 * $::search_unit * 1e-9}] $::reference]
  set limit [replay $values $plan {0 128}]
  if {$limit < 77 || $limit >= 85} { error "limit $limit" }
}

fails "search_replay: ngspice stepped to another point" "*step 3 ran at k = 9, the search asks for 8" {
  set plan [setup_plan]
  replay [search_records $plan {0 32} 5 {3 k 9}] $plan {0 32}
}

fails "search_replay: the output judged at another time" "*step 2 judged the output at*" {
  set plan [setup_plan]
  replay [search_records $plan {0 32} 5 {2 time 1.3e-9}] $plan {0 32}
}

fails "search_replay: ngspice ended elsewhere" "*ngspice ended its search at 9, the steps give 8" {
  set plan [setup_plan]
  set values [search_records $plan {0 32} 5]
  dict set values S.limit 9
  replay $values $plan {0 32}
}

fails "search_replay: a step that did not run" "*step 1 has no check" {
  set plan [setup_plan]
  set values [search_records $plan {0 32} 5]
  dict unset values S.check.1
  replay $values $plan {0 32}
}

fails "search_replay: fewer steps than the search asks for" "*stopped after 2 steps*" {
  set plan [setup_plan]
  set values [search_records $plan {0 32} 5]
  dict set values S.steps 2
  replay $values $plan {0 32}
}

fails "search_replay: a limit beyond five widenings" "*did not bracket its limit in 5 widenings" {
  set plan [setup_plan]
  replay [search_records $plan {0 16} 1009] $plan {0 16}
}

fails "read_measures: an aborted transient" "*ngspice output line 2: Error: measure  m4  find(AT) : out of interval" {
  read_measures "@m S.k.0 128\nError: measure  m4  find(AT) : out of interval\n" {S.k.0}
}

# starting brackets: a seed, a neighbour, and predictions from two or three neighbours
case "bracket_rule: seed, plain, extrapolation on the square roots of the slews, parallelogram" {
  set slews [list [constraint_index] [constraint_index]]
  same [bracket_rule $slews 0 0] seed
  same [bracket_rule $slews 0 1] {plain {0 0}}
  same [bracket_rule $slews 2 0] {extrapolate {1 0} {0 0} 5 7}
  same [bracket_rule $slews 1 2] {parallelogram {1 1} {0 2} {0 1}}
}

case "bracket_start: 32 steps about a neighbour's limit, above and below" {
  set plan [setup_plan]
  same [bracket_start {plain {0 0}} $plan {{0 0} 100}] {68 132}
  same [bracket_start {plain {0 0}} $plan {{0 0} -100}] {-132 -68}
}

case "bracket_start: extrapolation rounds to the nearest step, 8 steps each side" {
  set plan [setup_plan]
  # 58 + (58 - 10) * 5 / 7 = 92.29
  same [bracket_start {extrapolate {1 0} {0 0} 5 7} $plan {{0 0} 10 {1 0} 58}] {84 100}
  # -58 + (-58 + 14) * 5 / 7 = -89.43
  same [bracket_start {extrapolate {1 0} {0 0} 5 7} $plan {{0 0} -14 {1 0} -58}] {-97 -81}
}

case "bracket_start: control-language expressions from limit names" {
  set plan [setup_plan]
  same [bracket_start {parallelogram {1 0} {0 1} {0 0}} $plan {{0 0} lim_a {1 0} lim_b {0 1} lim_c}] \
    {{(lim_b + lim_c - lim_a) - 8} {(lim_b + lim_c - lim_a) + 8}}
}

case "bracket_start: a pulse width never starts below zero" {
  set plan [setup_plan high rise]
  same [bracket_start {plain {0 0}} $plan {{0 0} 20}] {0 52}
}

fails "bracket_start: no neighbour's limit yet" "no limit at 0, 0 to start from" {
  bracket_start {plain {0 0}} [setup_plan] {}
}

case "pwl_text: edges at their half-supply times" {
  same [pwl_text 1.2 0 {{1.0 0.2 1} {2.0 0.4 0}}] "0 0 0.9n 0 1.1n 1.2 1.8n 1.2 2.2n 0"
}

fails "pwl_text: overlapping edges" "edges overlap at 1.1 ns" {
  pwl_text 1.2 0 {{1.0 0.2 1} {1.1 0.2 0}}
}

fails "ff_info: an output that is neither state" "*output Q is 'D', neither IQ nor IQN" {
  dict set ::cell_table FF_TEST {function "" footprint dff drive 5 inputs {D CLK} outputs {Q D} ff {clock CLK data D state IQ inverse IQN}}
  ff_info FF_TEST
}

fails "ff_info: a flip-flop without latch nodes" "FF_TEST names no latch nodes*" {
  dict set ::cell_table FF_TEST {function "" footprint dff drive 5 inputs {D CLK} outputs {Q IQ} ff {clock CLK data D state IQ inverse IQN}}
  ff_info FF_TEST
}

# leakage of DFF_X1 from the operating point: the latch nodes and outputs at their levels
proc leak_values {edits} {
  set flop [ff_info DFF_X1]
  set values [dict create]
  foreach state [ff_states] {
    set id [ff_leak_id DFF_X1 $state]
    dict set values $id.i [expr {-2e-10 - [lindex $state 2] * 1e-11}]
    set levels [ff_leak_state $flop {*}$state]
    dict set levels Q [lindex $state 2]
    dict set levels QN [expr {![lindex $state 2]}]
    dict for {node level} $levels { dict set values $id.v.$node [expr {$level ? 1.2 : 0.0}] }
  }
  foreach {key value} $edits { dict set values $key $value }
  return $values
}

case "ff_leak_state: the master follows D with CLK low and holds the state with CLK high" {
  set flop [ff_info DFF_X1]
  same [ff_leak_state $flop 0 1 0] {m 1 mb 0 s 1 sb 0}
  same [ff_leak_state $flop 1 1 0] {m 0 mb 1 s 1 sb 0}
}

case "ff_leakage_reduce: power of each state from the supply current" {
  set leakage [ff_leakage_reduce DFF_X1 tt [leak_values {}]]
  near [dict get $leakage !CLK&!D&!Q] 240.0 1e-6
  near [dict get $leakage CLK&D&Q] 252.0 1e-6
}

fails "ff_leakage_reduce: a latch node at the other rail" "DFF_X1_leak101: s does not hold 0*" {
  ff_leakage_reduce DFF_X1 tt [leak_values {DFF_X1_leak101.v.s 1.2}]
}

fails "ff_leakage_reduce: an output at mid-rail" "*Q is 0.6000 V, not at a rail" {
  ff_leakage_reduce DFF_X1 tt [leak_values {DFF_X1_leak011.v.Q 0.6}]
}

set leak_keys [dict keys [leak_values {}]]
set leak_text [join [lmap {key value} [leak_values {}] { string cat "@m $key $value" }] \n]

fails "read_measures: an operating-point figure that is garbled" "*no finite number for DFF_X1_leak010.i*" {
  read_measures [edited $::leak_text "@m DFF_X1_leak010.i -2e-10" "@m DFF_X1_leak010.i -2e-1o"] $::leak_keys
}

fails "read_measures: an operating-point figure that is missing" "*lacks 1 measurements, first DFF_X1_leak110.v.mb" {
  read_measures [without_lines $::leak_text {^@m DFF_X1_leak110\.v\.mb }] $::leak_keys
}

# flip-flop views from synthetic results, constraints on the 4 by 4 grid
proc ff_results {edits} {
  set grid [dict create]
  set row [dict create]
  set constraint [dict create]
  set widths [dict create]
  for {set i 0} {$i < 5} {incr i} {
    dict set row $i 0.01
    for {set j 0} {$j < 5} {incr j} { dict set grid $i $j 0.1 }
  }
  for {set i 0} {$i < 4} {incr i} {
    dict set widths $i 0.2
    for {set j 0} {$j < 4} {incr j} { dict set constraint $i $j 0.1 }
  }
  set table [dict create]
  foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set table $name $grid }
  set data [dict create leakage [dict create !CLK&!D&!Q 200.0 CLK&D&Q 300.0]]
  dict set data arcs [list [dict create output Q pin CLK table $table] [dict create output QN pin CLK table $table]]
  foreach pin {D CLK} {
    dict set data pins $pin capacitance [dict create 0 {rise 0.001 fall 0.001} 1 {rise 0.001 fall 0.001}]
    dict set data pins $pin power [dict create [expr {$pin eq "D" ? "!CLK" : "!D&!Q"}] [dict create rise_power $row fall_power $row]]
  }
  foreach kind {setup hold} { foreach edge {rise fall} { dict set data searches $kind $edge $constraint } }
  foreach kind {high low} { foreach edge {rise fall} { dict set data searches $kind $edge $widths } }
  foreach {path value} $edits { dict set data {*}$path $value }
  return $data
}

proc ff_library {edits} {
  write_file $::work/ff.lef "MACRO DFF_X1\n  SIZE 9.6 BY 3.36 ;\nEND DFF_X1\n"
  set results [dict create "" [dict create simulator ngspice-45] DFF_X1 [ff_results $edits]]
  lib_parse [library_text ff_test tt $results DFF_X1 [list $::work/ff.lef]]
}

# a check at points of the constraint grid
proc ff_check {library pin type name i {j ""}} {
  set index [constraint_index]
  check_value $library DFF_X1 $pin $type $name [lindex $index $i] [expr {$j eq "" ? "" : [lindex $index $j]}]
}

case "ff_cell_text: the high pulse is the larger captured value, larger first" {
  near [ff_check [ff_library {{searches high rise 2} 0.3 {searches high fall 2} 0.25}] CLK min_pulse_width rise_constraint 2] 0.3
}

case "ff_cell_text: the high pulse is the larger captured value, larger last" {
  near [ff_check [ff_library {{searches high rise 2} 0.25 {searches high fall 2} 0.3}] CLK min_pulse_width rise_constraint 2] 0.3
}

case "ff_cell_text: the low pulse is the fall constraint" {
  near [ff_check [ff_library {{searches low rise 1} 0.4 {searches high rise 1} 0.3}] CLK min_pulse_width fall_constraint 1] 0.4
}

case "ff_cell_text: hold of a falling D at D slew 3, CLK slew 1" {
  set library [ff_library {{searches hold fall 3 1} -0.05 {searches hold fall 1 3} 0.07}]
  near [ff_check $library D hold_rising fall_constraint 3 1] -0.05
  near [ff_check $library D hold_rising rise_constraint 3 1] 0.1
}

case "ff_cell_text: the larger capacitance of the two levels, larger first and larger last" {
  set library [ff_library {{pins CLK capacitance 0 rise} 0.003 {pins D capacitance 1 fall} 0.002}]
  set cell [lib_group $library cell DFF_X1]
  near [lib_attribute [lib_group $cell pin CLK] rise_capacitance] 0.003
  near [lib_attribute [lib_group $cell pin D] fall_capacitance] 0.002
}

fails "ff_cell_text: a missing setup entry" "*no setup limit for the rise edge at slews 3, 3" {
  set data [ff_results {}]
  dict unset data searches setup rise 3 3
  write_file $::work/ff.lef "MACRO DFF_X1\n  SIZE 9.6 BY 3.36 ;\nEND DFF_X1\n"
  library_text ff_test tt [dict create "" [dict create simulator ngspice-45] DFF_X1 $data] DFF_X1 [list $::work/ff.lef]
}

fails "ff_cell_text: a missing pulse width" "*no low pulse width for a captured fall at clock slew 0" {
  set data [ff_results {}]
  dict unset data searches low fall 0
  write_file $::work/ff.lef "MACRO DFF_X1\n  SIZE 9.6 BY 3.36 ;\nEND DFF_X1\n"
  library_text ff_test tt [dict create "" [dict create simulator ngspice-45] DFF_X1 $data] DFF_X1 [list $::work/ff.lef]
}

proc ff_verilog_of {edits} {
  cell_verilog [ff_library $edits] DFF_X1
}

# the four entries around 0.2156 ns on both pins
proc around {kind edge value} {
  set edits {}
  foreach {i j} {0 0 0 1 1 0 1 1} { lappend edits [list searches $kind $edge $i $j] $value }
  return $edits
}

case "verilog: the setup limit is the larger value at 0.2156 ns, rise the larger" {
  set text [ff_verilog_of [concat [around setup rise 0.15] [around setup fall 0.12]]]
  if {![string match {*$setup(D, posedge CLK, 0.150);*} $text]} { error "no setup of 0.150 in\n$text" }
}

case "verilog: the setup limit is the larger value at 0.2156 ns, fall the larger" {
  set text [ff_verilog_of [concat [around setup rise 0.12] [around setup fall 0.15]]]
  if {![string match {*$setup(D, posedge CLK, 0.150);*} $text]} { error "no setup of 0.150 in\n$text" }
}

# (0.2156 - 0.0186) / (0.51636 - 0.0186) = 0.39577 on both pins: 0.1 + 0.39577^2 * 0.1 = 0.1157
case "verilog: the setup limit interpolated between grid points" {
  set text [ff_verilog_of {{searches setup rise 1 1} 0.2}]
  if {![string match {*$setup(D, posedge CLK, 0.116);*} $text]} { error "no setup of 0.116 in\n$text" }
}

case "verilog: a negative hold is written as 0" {
  set text [ff_verilog_of [concat [around hold rise -0.03] [around hold fall -0.05]]]
  if {![string match {*$hold(posedge CLK, D, 0.000);*} $text]} { error "no hold of 0 in\n$text" }
}

case "verilog: QN follows the inverse of the state" {
  set text [ff_verilog_of {}]
  foreach line {{assign QN = ~IQ;} {always @(posedge CLK) IQ <= D;} {(posedge CLK => (QN -: D)) = (0.100, 0.100);} {$width(negedge CLK, 0.200);}} {
    if {[string first $line $text] < 0} { error "no '$line' in\n$text" }
  }
}

# the kit's flip-flop with clock-to-output tables at two slews and two loads and its checks at one point
proc ff_sheet {edits {gated {}}} {
  set libraries [dict create tt [ff_library $edits] ss [ff_library {}]]
  write_file $::work/kit.lef "MACRO sg13g2_dfrbpq_1\n  SIZE 12.96 BY 3.78 ;\nEND sg13g2_dfrbpq_1\n"
  set data [ff_results {}]
  set table [dict create]
  foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
    foreach i {0 2} { foreach j {1 2 4} { dict set table $name $i $j 0.2 } }
  }
  dict set data arcs [list [dict create output Q pin CLK table $table]]
  dict set data searches [dict create setup {rise {1 {1 0.09}} fall {1 {1 0.08}}} hold {rise {1 {1 -0.02}} fall {1 {1 -0.01}}}]
  set results [dict create "" [dict create simulator ngspice-45] sg13g2_dfrbpq_1 $data]
  set kit [lib_parse [library_text kit_test tt $results sg13g2_dfrbpq_1 [list $::work/kit.lef]]]
  datasheet DFF_X1 $libraries $kit $gated
}

proc kit_row {text cell} {
  foreach line [split $text \n] {
    if {[string match "| $cell | *" $line]} { return [lmap field [split [string trim $line |] |] { string trim $field }] }
  }
  error "no $cell row in\n$text"
}

case "datasheet: the setup against the kit is the larger of rise and fall, rise larger" {
  same [lindex [kit_row [ff_sheet {{searches setup rise 1 1} 0.15 {searches setup fall 1 1} 0.12}] DFF_X1] 4] 150.0
}

case "datasheet: the setup against the kit is the larger of rise and fall, fall larger" {
  same [lindex [kit_row [ff_sheet {{searches setup rise 1 1} 0.12 {searches setup fall 1 1} 0.15}] DFF_X1] 4] 150.0
}

case "datasheet: the hold against the kit is the larger of two negative entries" {
  same [lindex [kit_row [ff_sheet {{searches hold rise 1 1} -0.03 {searches hold fall 1 1} -0.05}] DFF_X1] 5] -30.0
}

case "datasheet: the kit's flip-flop read at its own points" {
  same [lrange [kit_row [ff_sheet {}] sg13g2_dfrbpq_1] 2 5] {200.0 200.0 90.0 -10.0}
}

case "gated_note: an output taken with a gate-driving output at the least load" {
  same [gated_note S {CO}] "The S tables are taken with CO at 1 fF, and a load on CO slows S, which the Liberty cannot show."
  same [gated_note Y {A B}] "The Y tables are taken with A and B at 1 fF, and a load on A and B slows Y, which the Liberty cannot show."
}

case "gated_note: none for the gate-driving output itself, nor where no output drives a gate" {
  same [gated_note CO {CO}] ""
  same [gated_note Y {}] ""
}

case "datasheet: a flip-flop whose Q drives a gate says so of QN, and one whose outputs drive none does not" {
  set sentence "The QN tables are taken with Q at 1 fF*"
  if {![string match "*\n$sentence" [ff_sheet {} {Q}]]} { error "no sentence on QN" }
  if {[string match "*$sentence" [ff_sheet {}]]} { error "a sentence on QN without a gated Q" }
}

case "window: a slow ramp's half lasts until the ramp's end and five time constants" {
  near [dict get [window INV_X1 A [corner_info tt] 2.5 0.001] t2] 4.41667 1e-5
}

case "window: a fast ramp's half lasts until 80 % of it, seven time constants and the allowance" {
  near [dict get [window INV_X1 A [corner_info tt] 0.0186 0.001] t2] 0.4848 1e-5
}

case "window: CMP42_X1 gives X4 its own allowance, scaled at ss" {
  near [dict get [window CMP42_X1 X4 [corner_info ss] 0.0186 0.001] t2] 1.1788 1e-5
  near [dict get [window CMP42_X1 X1 [corner_info ss] 0.0186 0.001] t2] 1.5788 1e-5
}

fails "window: a pin with no allowance of its own" "no allowance for pin Z*" {
  window CMP42_X1 Z [corner_info tt] 0.0186 0.001
}

finish
