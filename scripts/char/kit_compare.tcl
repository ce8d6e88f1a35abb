# usage: tclsh scripts/char/kit_compare.tcl OWN_LIBERTY KIT_LIBERTY CELL PIN OUTPUT SLEW_NS LOAD_PF
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here libread.tcl]

# delays and slews within 10 %, the bar of signoff's reference check for extracted netlists;
# energy as rise plus fall within the factor of 1.35 that its arcs check allows, because the
# kit splits a cycle's energy between the edges in its own way
set delay_bound 0.10
set energy_factor 1.35

# leakage within a factor of 1.3, which a doubled or halved figure leaves; area within 1 %, because
# both sides take the kit cell's own outline
set leakage_factor 1.3
set area_bound 0.01

proc arc_value {library cell pin output name slew load} {
  set pin_group [lib_group [lib_group $library cell $cell] pin $output]
  set kind [expr {[string match *_power $name] ? "internal_power" : "timing"}]
  set found {}
  foreach group [lib_groups $pin_group $kind] {
    if {[lib_attribute $group related_pin] eq $pin} { lappend found $group }
  }
  if {[llength $found] != 1} { error "$cell: [llength $found] $kind groups from $pin to $output" }
  lib_lookup [lib_table $library [lib_group [lindex $found 0] $name *]] $slew $load
}

proc compare {own kit cell pin output slew load} {
  global delay_bound energy_factor leakage_factor area_bound
  set rows {}
  set failed 0
  foreach name {cell_rise cell_fall rise_transition fall_transition} {
    set mine [arc_value $own $cell $pin $output $name $slew $load]
    set theirs [arc_value $kit $cell $pin $output $name $slew $load]
    if {$theirs <= 0} { error "$cell: the kit's $name is $theirs" }
    set ratio [expr {$mine / $theirs}]
    set ok [expr {abs($ratio - 1) <= $delay_bound}]
    if {!$ok} { incr failed }
    lappend rows [list $name $mine $theirs $ratio $ok]
  }
  set sums {}
  foreach library [list $own $kit] {
    lappend sums [expr {[arc_value $library $cell $pin $output rise_power $slew $load] \
      + [arc_value $library $cell $pin $output fall_power $slew $load]}]
  }
  lassign $sums mine theirs
  if {$theirs <= 0} { error "$cell: the kit's energy is $theirs" }
  set ratio [expr {$mine / $theirs}]
  set ok [expr {$ratio >= 1 / $energy_factor && $ratio <= $energy_factor}]
  if {!$ok} { incr failed }
  lappend rows [list energy $mine $theirs $ratio $ok]

  foreach {name attribute} {leakage cell_leakage_power area area} {
    set values [lmap library [list $own $kit] { lib_attribute [lib_group $library cell $cell] $attribute }]
    lassign $values mine theirs
    if {![string is double -strict $mine] || ![string is double -strict $theirs] || $theirs <= 0} {
      error "$cell: $attribute is '$mine' here and '$theirs' in the kit"
    }
    set ratio [expr {$mine / $theirs}]
    if {$name eq "leakage"} {
      set ok [expr {$ratio >= 1 / $leakage_factor && $ratio <= $leakage_factor}]
    } else {
      set ok [expr {abs($ratio - 1) <= $area_bound}]
    }
    if {!$ok} { incr failed }
    lappend rows [list $name $mine $theirs $ratio $ok]
  }
  dict create rows $rows failed $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 7} {
    puts stderr "usage: tclsh scripts/char/kit_compare.tcl OWN_LIBERTY KIT_LIBERTY CELL PIN OUTPUT SLEW_NS LOAD_PF"
    exit 2
  }
  lassign $argv own_path kit_path cell pin output slew load
  set result [compare [lib_parse [read_file $own_path]] [lib_parse [read_file $kit_path]] $cell $pin $output $slew $load]
  puts "$cell $pin to $output at $slew ns and $load pF"
  puts "| Table | This characteriser | Kit | Ratio |"
  puts "|---|---|---|---|"
  foreach row [dict get $result rows] {
    lassign $row name mine theirs ratio ok
    puts "| $name | [format %.5g $mine] | [format %.5g $theirs] | [format %.3f $ratio][expr {$ok ? {} : { out of bounds}}] |"
  }
  if {[dict get $result failed]} {
    puts stderr "kit comparison: [dict get $result failed] figures out of bounds"
    exit 1
  }
}
