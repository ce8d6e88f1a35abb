# liberty groups as dicts: type, name, attributes (name and value in order) and groups
proc lib_tokens {text} {
  regsub -all {/\*.*?\*/} $text " " text
  regsub -all {\\\n} $text " " text
  set tokens {}
  set position 0
  set length [string length $text]
  while {$position < $length} {
    if {![regexp -start $position -indices {\S} $text found]} break
    set position [lindex $found 0]
    set char [string index $text $position]
    if {$char eq "\""} {
      set close [string first "\"" $text [expr {$position + 1}]]
      if {$close < 0} { error "liberty: unterminated string" }
      lappend tokens [list string [string range $text [expr {$position + 1}] [expr {$close - 1}]]]
      set position [expr {$close + 1}]
    } elseif {$char in {( ) \{ \} : ; ,}} {
      lappend tokens [list punct $char]
      incr position
    } else {
      regexp -start $position -indices {[^\s(){}:;,"]+} $text found
      lappend tokens [list word [string range $text {*}$found]]
      set position [expr {[lindex $found 1] + 1}]
    }
  }
  return $tokens
}

proc lib_parse {text} {
  set tokens [lib_tokens $text]
  set index 0
  set groups [lib_parse_body $tokens index]
  if {$index != [llength $tokens]} { error "liberty: unmatched closing brace" }
  if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
    error "liberty: the file holds no single library group"
  }
  lindex $groups 0
}

proc lib_expect {tokens indexVar char} {
  upvar $indexVar index
  set token [lindex $tokens $index]
  if {$token ne [list punct $char]} {
    error "liberty: expected '$char' at token $index, found '[lindex $token 1]'"
  }
  incr index
}

proc lib_parse_body {tokens indexVar {group {}}} {
  upvar $indexVar index
  set attributes {}
  set groups {}
  while {$index < [llength $tokens]} {
    lassign [lindex $tokens $index] kind word
    if {$kind eq "punct" && $word eq "\}"} break
    if {$kind ne "word"} { error "liberty: expected a name at token $index, found '$word'" }
    incr index
    lassign [lindex $tokens $index] kind punct
    if {$punct eq ":"} {
      incr index
      set value [lindex $tokens $index 1]
      incr index
      lib_expect $tokens index ";"
      lappend attributes $word $value
    } elseif {$punct eq "("} {
      incr index
      set arguments {}
      while {[lindex $tokens $index] ne {punct )}} {
        if {$index >= [llength $tokens]} { error "liberty: unterminated argument list of $word" }
        if {[lindex $tokens $index] ne {punct ,}} { lappend arguments [lindex $tokens $index 1] }
        incr index
      }
      incr index
      if {[lindex $tokens $index] eq {punct \{}} {
        incr index
        set child [dict create type $word name [join $arguments ", "]]
        set child [lib_parse_body $tokens index $child]
        lib_expect $tokens index "\}"
        lappend groups $child
      } else {
        lib_expect $tokens index ";"
        lappend attributes $word $arguments
      }
    } else {
      error "liberty: expected ':' or '(' after $word at token $index"
    }
  }
  if {$group eq {}} { return $groups }
  dict set group attributes $attributes
  dict set group groups $groups
  return $group
}

proc lib_groups {group type {name *}} {
  set found {}
  foreach child [dict get $group groups] {
    if {[dict get $child type] eq $type && [string match $name [dict get $child name]]} {
      lappend found $child
    }
  }
  return $found
}

proc lib_group {group type name} {
  set found [lib_groups $group $type $name]
  if {[llength $found] != 1} {
    error "liberty: [llength $found] groups $type ($name) in [dict get $group type] ([dict get $group name])"
  }
  lindex $found 0
}

proc lib_attribute {group name} {
  foreach {key value} [dict get $group attributes] {
    if {$key eq $name} { return $value }
  }
  error "liberty: [dict get $group type] ([dict get $group name]) has no $name"
}

proc lib_numbers {text} {
  set numbers [regexp -all -inline {[^\s,]+} $text]
  foreach number $numbers {
    if {![string is double -strict $number]} { error "liberty: '$number' is no number" }
  }
  return $numbers
}

# a table as index_1, index_2 and rows of values, from the group or its template
proc lib_table {library group} {
  set name [dict get $group name]
  set templates [concat [lib_groups $library lu_table_template $name] [lib_groups $library power_lut_template $name]]
  if {[llength $templates] != 1} { error "liberty: [llength $templates] templates named '$name'" }
  set template [lindex $templates 0]
  set index_1 [lib_template_or_own $group $template index_1]
  set rows [lmap row [lib_attribute $group values] { lib_numbers $row }]
  if {![lib_has_index $group $template variable_2]} {
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index_1]} {
      error "liberty: [dict get $group type] has no single row of [llength $index_1] values"
    }
    return [dict create index_1 $index_1 index_2 {} values $rows]
  }
  set index_2 [lib_template_or_own $group $template index_2]
  if {[llength $rows] != [llength $index_1]} {
    error "liberty: [dict get $group type] has [llength $rows] rows for [llength $index_1] slews"
  }
  foreach row $rows {
    if {[llength $row] != [llength $index_2]} {
      error "liberty: [dict get $group type] has a row of [llength $row] for [llength $index_2] loads"
    }
  }
  dict create index_1 $index_1 index_2 $index_2 values $rows
}

proc lib_has_index {group template name} {
  foreach source [list $group $template] {
    foreach {key value} [dict get $source attributes] {
      if {$key eq $name} { return 1 }
    }
  }
  return 0
}

proc lib_template_or_own {group template name} {
  foreach source [list $group $template] {
    foreach {key value} [dict get $source attributes] {
      if {$key eq $name} { return [lib_numbers [lindex $value 0]] }
    }
  }
  error "liberty: [dict get $group type] has no $name"
}

# bilinear interpolation inside the table; an index of one point is read at that point alone
proc lib_lookup {table slew load} {
  lassign [lib_bracket [dict get $table index_1] $slew] i fx
  lassign [lib_bracket [dict get $table index_2] $load] j fy
  set values [dict get $table values]
  set result 0.0
  foreach di {0 1} wx [list [expr {1 - $fx}] $fx] {
    foreach dj {0 1} wy [list [expr {1 - $fy}] $fy] {
      if {$wx * $wy == 0} continue
      set result [expr {$result + $wx * $wy * [lindex $values [expr {$i + $di}] [expr {$j + $dj}]]}]
    }
  }
  return $result
}

proc lib_bracket {points value} {
  set last [expr {[llength $points] - 1}]
  if {$value < [lindex $points 0] || $value > [lindex $points $last]} {
    error "liberty: $value lies outside the index [lindex $points 0] to [lindex $points $last]"
  }
  if {$last == 0} { return {0 0.0} }
  for {set i 0} {$i < $last - 1} {incr i} {
    if {$value <= [lindex $points [expr {$i + 1}]]} break
  }
  set low [lindex $points $i]
  set high [lindex $points [expr {$i + 1}]]
  list $i [expr {($value - $low) / double($high - $low)}]
}

# a table's value at a point, where a table of one variable takes no second
proc lib_value {table x {y ""}} {
  if {[llength [dict get $table index_2]]} {
    if {$y eq ""} { error "liberty: a table of two variables read at one" }
    return [lib_lookup $table $x $y]
  }
  if {$y ne ""} { error "liberty: a table of one variable read at two" }
  lassign [lib_bracket [dict get $table index_1] $x] i fx
  set row [lindex [dict get $table values] 0]
  if {$fx == 0} { return [lindex $row $i] }
  expr {(1 - $fx) * [lindex $row $i] + $fx * [lindex $row [expr {$i + 1}]]}
}
