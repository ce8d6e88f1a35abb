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

# case runner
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
  check_merged [merge_arcs [list $::low_side $::other_pin $::high_side] Y A positive_unate]
}

case "merge_arcs: each entry from the slower side, B=1 arc first" {
  check_merged [merge_arcs [list $::high_side $::other_pin $::low_side] Y A positive_unate]
}

fails "merge_arcs: an arc lacking a table entry" "*lacks cell_rise at slew 3, load 1" {
  set lacking $::high_side
  dict unset lacking table cell_rise 3 1
  merge_arcs [list $::low_side $lacking] Y A positive_unate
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
  set text [table_text "    " cell_rise delay_5x5 $::table_values 5 5]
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

fails "table_text: a missing entry" "table cell_rise lacks the value at slew 4, load 2" {
  set values $::table_values
  dict unset values 4 2
  table_text "" cell_rise delay_5x5 $values 5 5
}

fails "table_text: a non-numeric entry" "table cell_rise has 'x' at slew 1, load 3" {
  set values $::table_values
  dict set values 1 3 x
  table_text "" cell_rise delay_5x5 $values 5 5
}

fails "table_text: a NaN entry" "table cell_rise has 'nan' at slew 1, load 3" {
  set values $::table_values
  dict set values 1 3 nan
  table_text "" cell_rise delay_5x5 $values 5 5
}

fails "table_text: an infinite entry" "table cell_rise has 'inf' at slew 1, load 3" {
  set values $::table_values
  dict set values 1 3 inf
  table_text "" cell_rise delay_5x5 $values 5 5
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

proc ranked {first second choice_rise choice_fall} {
  set id A22_TEST_g1
  set values [dict create $id.choice.rise $choice_rise $id.choice.fall $choice_fall]
  foreach k {0 1} sums [list $first $second] {
    foreach point $::rank_points value $sums {
      lassign $point i j
      dict set values $id.rank.$k.$i.$j.drise $value
      dict set values $id.rank.$k.$i.$j.dfall [expr {$value / 2}]
    }
  }
  return $values
}
set rank_group [dict create cell A22_TEST name g1 states {{B 0} {B 1}}]

case "check_choice: the slower state kept, slower second" {
  same [check_choice $::rank_group [ranked {1e-10 2e-10} {2e-10 2e-10} 1 1] rise] 1
}

case "check_choice: the slower state kept, slower first" {
  same [check_choice $::rank_group [ranked {2e-10 2e-10} {1e-10 2e-10} 0 0] rise] 0
}

fails "check_choice: ngspice kept the faster state" "*but state 1 is slower" {
  check_choice $::rank_group [ranked {1e-10 2e-10} {2e-10 2e-10} 0 1] rise
}

fails "check_choice: ngspice kept the faster state on the falling edge" "*input fall, but state 0 is slower" {
  check_choice $::rank_group [ranked {2e-10 2e-10} {1e-10 2e-10} 0 1] fall
}

fails "check_choice: a state outside the group" "*kept side state '2' of 2*" {
  check_choice $::rank_group [ranked {1e-10 2e-10} {2e-10 2e-10} 2 2] rise
}

proc ranked3 {sums choices} {
  set id A22_TEST_g1
  set values [dict create]
  foreach {key value} $choices { dict set values $id.choice.$key $value }
  foreach k {0 1 2} sum $sums {
    foreach point $::rank_points {
      lassign $point i j
      dict set values $id.rank.$k.$i.$j.drise $sum
      dict set values $id.rank.$k.$i.$j.dfall $sum
    }
  }
  return $values
}
set rank3_group [dict create cell A22_TEST name g1 states {{B 0 C 0} {B 1 C 1} {B 0 C 1}}]

case "check_fastest: the least total kept, least first" {
  same [check_fastest $::rank3_group [ranked3 {1e-10 3e-10 2e-10} {fast 0}]] 0
}

case "check_fastest: the least total kept, least last" {
  same [check_fastest $::rank3_group [ranked3 {3e-10 2e-10 1e-10} {fast 2}]] 2
}

fails "check_fastest: ngspice kept a slower state" "*as the fastest, but state 0 is faster" {
  check_fastest $::rank3_group [ranked3 {1e-10 3e-10 2e-10} {fast 2}]
}

case "check_choice: the slowest of the others when the slowest is the fast group's" {
  same [check_choice $::rank3_group [ranked3 {3e-10 1e-10 2e-10} {rise 2}] rise 0] 2
}

fails "check_choice: the fast group's state kept for the slow group too" "*kept the fastest state 1*" {
  check_choice $::rank3_group [ranked3 {1e-10 3e-10 2e-10} {rise 1}] rise 1
}

case "when_of_states: one state alone, and several joined" {
  same [when_of_states {{B 0 C 0}}] {!B&!C}
  same [when_of_states {{B 0 C 0} {B 1 C 1}}] {(!B&!C) | (B&C)}
}

case "expected_keys: one table run where both edges keep one state" {
  set plan [dict create expected {a b} conditional [dict create G {c d}]]
  same [expected_keys $plan "@m G.choice.rise 1\n@m G.choice.fall 1\n"] {a b}
}

case "expected_keys: a second table run where the edges keep different states" {
  set plan [dict create expected {a b} conditional [dict create G {c d}]]
  same [expected_keys $plan "@m G.choice.rise 0\n@m G.choice.fall 1\n"] {a b c d}
}

fails "expected_keys: no choice in the output" "*no side state for G on the input fall" {
  set plan [dict create expected {a b} conditional [dict create G {c d}]]
  expected_keys $plan "@m G.choice.rise 0\n"
}

# bisection of setup, hold and pulse width
set search_plan [dict create kind setup captured 1 low -0.4 unit 0.003125 clock_edge 1.0]
set search_outputs [dict create Q 1 QN 0]

# records of a search on a cell that passes from k = limit up; edits {step name value} change a record
proc search_records {plan limit {edits {}}} {
  set captured [dict get $plan captured]
  set values [dict create]
  set lo 0
  set hi 256
  for {set s 0} {$s < 8} {incr s} {
    set k [expr {($lo + $hi) / 2}]
    set x [expr {([dict get $plan low] + $k * [dict get $plan unit]) * 1e-9}]
    set time [expr {[dict get $plan clock_edge] * 1e-9 + ([dict get $plan kind] eq "low" ? $x : 0) + 1.1 * 2e-10}]
    set high [expr {($k >= $limit) == $captured}]
    set record [dict create k $k time $time check [expr {$high ? 0.9 : 0.1}] Q [expr {$high ? 1.2 : 0.0}] QN [expr {$high ? 0.0 : 1.2}]]
    foreach {step name value} $edits {
      if {$step == $s} { dict set record $name $value }
    }
    dict with record {
      if {$captured} {
        set pass [expr {$check > 0.6 && $Q > 1.08 && $QN < 0.12}]
      } else {
        set pass [expr {$check < 0.6 && $Q < 0.12 && $QN > 1.08}]
      }
    }
    dict for {name value} $record { dict set values S.s$s.$name $value }
    if {$pass} { set hi $k } else { set lo $k }
  }
  dict set values S.limit $hi
  return $values
}

proc replay {values {plan ""}} {
  if {$plan eq ""} { set plan $::search_plan }
  ff_search_replay $values S $plan $::search_outputs 1.2 2e-10
}

case "ff_search_replay: the passing end of the last interval (limit 150)" {
  near [replay [search_records $::search_plan 150]] [expr {-0.4 + 150 * 0.003125}]
}

case "ff_search_replay: a last step just short of half the supply fails, so the limit is its upper end" {
  set values [search_records $::search_plan 149 {7 check 0.5999}]
  same [dict get $values S.s7.k] 149
  near [replay $values] [expr {-0.4 + 150 * 0.003125}]
}

case "ff_search_replay: a last step just past half the supply passes, so the limit is the step" {
  set values [search_records $::search_plan 150 {7 check 0.6001 7 Q 1.2 7 QN 0.0}]
  same [dict get $values S.s7.k] 149
  near [replay $values] [expr {-0.4 + 149 * 0.003125}]
}

case "ff_search_replay: a late output fails the step although it ends at its rail" {
  set values [search_records $::search_plan 100 {0 check 0.3}]
  same [dict get $values S.s0.Q] 1.2
  near [replay $values] [expr {-0.4 + 129 * 0.003125}]
}

case "ff_search_replay: a wrong capture fails the step although the output crossed in time" {
  set values [search_records $::search_plan 100 {0 Q 1.07}]
  near [replay $values] [expr {-0.4 + 129 * 0.003125}]
}

case "ff_search_replay: QN left short of its rail fails the step" {
  set values [search_records $::search_plan 100 {0 QN 0.13}]
  near [replay $values] [expr {-0.4 + 129 * 0.003125}]
}

case "ff_search_replay: a captured 0 judges the output falling" {
  set plan [dict replace $::search_plan captured 0]
  near [replay [search_records $plan 40] $plan] [expr {-0.4 + 40 * 0.003125}]
}

fails "ff_search_replay: records of a rising output replayed as a captured 0" "*the bisection asks for*" {
  set plan [dict replace $::search_plan captured 0]
  replay [search_records $::search_plan 40] $plan
}

case "ff_search_replay: a low pulse is judged after its capturing edge" {
  set plan [dict replace $::search_plan kind low low 0.0]
  near [replay [search_records $plan 77] $plan] [expr {77 * 0.003125}]
}

fails "ff_search_replay: every step failed" "*every step failed, so the limit lies above the search range" {
  replay [search_records $::search_plan 256]
}

fails "ff_search_replay: every step passed" "*every step passed*" {
  replay [search_records $::search_plan 0]
}

fails "ff_search_replay: ngspice stepped to another point" "*step 3 ran at k = 145, the bisection asks for 144" {
  replay [search_records $::search_plan 150 {3 k 145}]
}

fails "ff_search_replay: the output judged at another time" "*step 2 judged the output at*" {
  replay [search_records $::search_plan 150 {2 time 1.3e-9}]
}

fails "ff_search_replay: ngspice ended elsewhere" "*ngspice ended its search at 151, the steps give 150" {
  set values [search_records $::search_plan 150]
  dict set values S.limit 151
  replay $values
}

fails "ff_search_replay: a step that did not run" "*step 5 has no check" {
  set values [search_records $::search_plan 150]
  dict unset values S.s5.check
  replay $values
}

fails "read_measures: an aborted transient" "*ngspice output line 2: Error: measure  m4  find(AT) : out of interval" {
  read_measures "@m S.s0.k 128\nError: measure  m4  find(AT) : out of interval\n" {S.s0.k}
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

case "leak_settled: 1.9 % apart" {
  leak_settled L -1.019e-8 -1.0e-8
}

fails "leak_settled: 2.1 % apart, the end the larger" "L: the supply current has not settled*" {
  leak_settled L -1.0e-8 -1.021e-8
}

fails "leak_settled: 2.1 % apart, half way the larger" "L: the supply current has not settled*" {
  leak_settled L -1.021e-8 -1.0e-8
}

# flip-flop views from synthetic results
proc ff_results {edits} {
  set grid [dict create]
  set row [dict create]
  for {set i 0} {$i < 5} {incr i} {
    dict set row $i 0.01
    for {set j 0} {$j < 5} {incr j} { dict set grid $i $j 0.1 }
  }
  set table [dict create]
  foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set table $name $grid }
  set data [dict create leakage [dict create !CLK&!D&!Q 200.0 CLK&D&Q 300.0]]
  dict set data arcs [list [dict create output Q pin CLK table $table] [dict create output QN pin CLK table $table]]
  foreach pin {D CLK} {
    dict set data pins $pin capacitance [dict create 0 {rise 0.001 fall 0.001} 1 {rise 0.001 fall 0.001}]
    dict set data pins $pin power [dict create [expr {$pin eq "D" ? "!CLK" : "!D&!Q"}] [dict create rise_power $row fall_power $row]]
  }
  foreach kind {setup hold} { foreach edge {rise fall} { dict set data searches $kind $edge $grid } }
  foreach kind {high low} { foreach edge {rise fall} { dict set data searches $kind $edge 0 $row } }
  foreach {path value} $edits { dict set data {*}$path $value }
  return $data
}

proc ff_library {edits} {
  write_file $::work/ff.lef "MACRO DFF_X1\n  SIZE 9.6 BY 3.36 ;\nEND DFF_X1\n"
  set results [dict create "" [dict create simulator ngspice-45] DFF_X1 [ff_results $edits]]
  lib_parse [library_text ff_test tt $results DFF_X1 [list $::work/ff.lef]]
}

proc ff_check {library pin type name {i 0} {j ""}} {
  check_entry $library DFF_X1 $pin $type $name $i $j
}

case "ff_cell_text: the high pulse is the larger captured value, larger first" {
  near [ff_check [ff_library {{searches high rise 0 2} 0.3 {searches high fall 0 2} 0.2}] CLK min_pulse_width rise_constraint 2] 0.3
}

case "ff_cell_text: the high pulse is the larger captured value, larger last" {
  near [ff_check [ff_library {{searches high rise 0 2} 0.2 {searches high fall 0 2} 0.3}] CLK min_pulse_width rise_constraint 2] 0.3
}

case "ff_cell_text: the low pulse is the fall constraint" {
  near [ff_check [ff_library {{searches low rise 0 1} 0.4 {searches high rise 0 1} 0.2}] CLK min_pulse_width fall_constraint 1] 0.4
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

fails "ff_cell_text: a missing setup entry" "*no setup limit for the rise edge at slews 4, 4" {
  set data [ff_results {}]
  dict unset data searches setup rise 4 4
  write_file $::work/ff.lef "MACRO DFF_X1\n  SIZE 9.6 BY 3.36 ;\nEND DFF_X1\n"
  library_text ff_test tt [dict create "" [dict create simulator ngspice-45] DFF_X1 $data] DFF_X1 [list $::work/ff.lef]
}

proc ff_verilog_of {edits} {
  cell_verilog [ff_library $edits] DFF_X1
}

case "verilog: the setup limit is the larger middle entry, rise the larger" {
  set text [ff_verilog_of {{searches setup rise 2 2} 0.15 {searches setup fall 2 2} 0.12}]
  if {![string match {*$setup(D, posedge CLK, 0.150);*} $text]} { error "no setup of 0.150 in\n$text" }
}

case "verilog: the setup limit is the larger middle entry, fall the larger" {
  set text [ff_verilog_of {{searches setup rise 2 2} 0.12 {searches setup fall 2 2} 0.15}]
  if {![string match {*$setup(D, posedge CLK, 0.150);*} $text]} { error "no setup of 0.150 in\n$text" }
}

case "verilog: a negative hold is written as 0" {
  set text [ff_verilog_of {{searches hold rise 2 2} -0.03 {searches hold fall 2 2} -0.05}]
  if {![string match {*$hold(posedge CLK, D, 0.000);*} $text]} { error "no hold of 0 in\n$text" }
}

case "verilog: QN follows the inverse of the state" {
  set text [ff_verilog_of {}]
  foreach line {{assign QN = ~IQ;} {always @(posedge CLK) IQ <= D;} {(posedge CLK => (QN -: D)) = (0.100, 0.100);} {$width(negedge CLK, 0.010);}} {
    if {[string first $line $text] < 0} { error "no '$line' in\n$text" }
  }
}

proc ff_sheet {edits} {
  set libraries [dict create tt [ff_library $edits] ss [ff_library {}]]
  write_file $::work/kit.lef "MACRO sg13g2_dfrbpq_1\n  SIZE 12.96 BY 3.78 ;\nEND sg13g2_dfrbpq_1\n"
  set results [dict create "" [dict create simulator ngspice-45] sg13g2_dfrbpq_1 [ff_results {}]]
  set kit [lib_parse [library_text kit_test tt $results sg13g2_dfrbpq_1 [list $::work/kit.lef]]]
  datasheet DFF_X1 $libraries $kit
}

proc kit_row {text} {
  foreach line [split $text \n] {
    if {[string match "| DFF_X1 | *" $line]} { return [lmap field [split [string trim $line |] |] { string trim $field }] }
  }
  error "no DFF_X1 row in\n$text"
}

case "datasheet: the setup against the kit is the larger of rise and fall, rise larger" {
  same [lindex [kit_row [ff_sheet {{searches setup rise 2 2} 0.15 {searches setup fall 2 2} 0.12}]] 4] 150.0
}

case "datasheet: the setup against the kit is the larger of rise and fall, fall larger" {
  same [lindex [kit_row [ff_sheet {{searches setup rise 2 2} 0.12 {searches setup fall 2 2} 0.15}]] 4] 150.0
}

case "datasheet: the hold against the kit is the larger of two negative entries" {
  same [lindex [kit_row [ff_sheet {{searches hold rise 2 2} -0.03 {searches hold fall 2 2} -0.05}]] 5] -30.0
}

puts "$count cases, $failures failed"
if {$failures} { exit 1 }
