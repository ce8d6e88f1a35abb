# openroad -no_init -no_splash -exit -threads 1 tests/placement.tcl, with CELLS, LEF_DIR and WORK set
source template/template.tcl

proc fail {message} {
  puts "placement: $message"
  exit 1
}

set rows 8
set copies 60
set utilisation 0.4
set tech_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set work $env(WORK)
file mkdir $work

# libraries
foreach lef [list $tech_lef template/retally_site.lef] {
  if {![file exists $lef]} { fail "no $lef" }
  read_lef $lef
}
if {[llength $env(CELLS)] == 0} { fail "no cells named" }
foreach cell $env(CELLS) {
  set lef $env(LEF_DIR)/$cell.lef
  if {![file exists $lef]} { fail "no LEF for $cell at $lef" }
  if {[catch {read_lef $lef} message]} { fail "cannot read $lef: $message" }
}

set db [ord::get_db]
set units [[$db getTech] getDbUnitsPerMicron]
foreach cell $env(CELLS) {
  set master [$db findMaster $cell]
  if {$master eq "NULL"} { fail "$env(LEF_DIR)/$cell.lef holds no macro $cell" }
  set type [$master getType]
  if {$cell eq $tap_cell} {
    if {$type ne "CORE_WELLTAP"} { fail "$cell is $type, not CORE_WELLTAP" }
  } elseif {$type eq "CORE"} {
    lappend logic $master
  } elseif {$type eq "CORE_SPACER"} {
    lappend spacers $cell
  } else {
    fail "$cell is $type, not a row cell"
  }
}
if {[lsearch $env(CELLS) $tap_cell] < 0} { fail "no $tap_cell among the cells" }
if {![info exists logic]} { fail "no logic cell among the cells" }

# one chain for each row
set netlist $work/chain.v
set handle [open $netlist w]
set ports {}
for {set chain 0} {$chain < $rows} {incr chain} { lappend ports chain_in_$chain chain_out_$chain }
puts $handle "module chain ([join $ports {, }]);"
for {set chain 0} {$chain < $rows} {incr chain} {
  puts $handle "  input chain_in_$chain;"
  puts $handle "  output chain_out_$chain;"
  set net($chain) chain_in_$chain
  set members($chain) {}
}
set index 0
set area 0.0
for {set copy 0} {$copy < $copies} {incr copy} {
  set position 0
  foreach master $logic {
    set chain [expr {($copy + $position) % $rows}]
    incr position
    set pins {}
    set output ""
    foreach term [$master getMTerms] {
      if {[$term getSigType] ne "SIGNAL"} { continue }
      set name [$term getName]
      if {[$term getIoType] eq "INPUT"} {
        lappend pins ".$name\($net($chain)\)"
      } elseif {$output eq "" && [$term getIoType] eq "OUTPUT"} {
        set output $name
      }
    }
    if {$output ne ""} {
      set net($chain) net_$index
      puts $handle "  wire $net($chain);"
      lappend pins ".$output\($net($chain)\)"
    }
    puts $handle "  [$master getName] cell_$index ([join $pins {, }]);"
    lappend members($chain) cell_$index
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    incr index
  }
}
for {set chain 0} {$chain < $rows} {incr chain} {
  puts $handle "  assign chain_out_$chain = $net($chain);"
}
puts $handle "endmodule"
close $handle
read_verilog $netlist
link_design chain

# eight rows at 40 percent, so that a library usable only in R0 rows still fits
set core_width [expr {ceil($area / ($utilisation * $rows * $row_height) / $site_width) * $site_width}]
set core_height [expr {$rows * $row_height}]
set margin [expr {2 * $row_height}]
initialize_floorplan -site $site_name \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin}] [expr {$core_height + 2 * $margin}]] \
  -core_area [list $margin $margin [expr {$core_width + $margin}] [expr {$core_height + $margin}]]
source template/make_tracks.tcl
tapcell -distance $tap_distance -tapcell_master $tap_cell -endcap_master $tap_cell
place_pins -hor_layers Metal3 -ver_layers Metal2

# chains seeded on their rows
# global placement is not used, because with DFF_X1 it left ROW_7 without a logic cell. each chain
# is spread evenly along its own row instead, and detailed_placement only legalises, which also moves
# a cell out of every row whose orientation its LEF does not allow.
set block [ord::get_db_block]
set row_list [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
if {[llength $row_list] != $rows} { fail "[llength $row_list] rows, not $rows" }
set site [expr {round($site_width * $units)}]
for {set chain 0} {$chain < $rows} {incr chain} {
  set row [lindex $row_list $chain]
  set box [$row getBBox]
  set used 0
  foreach name $members($chain) { incr used [[[$block findInst $name] getMaster] getWidth] }
  set gap [expr {([$box xMax] - [$box xMin] - $used) / max(1, [llength $members($chain)])}]
  set offset 0
  foreach name $members($chain) {
    set inst [$block findInst $name]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[$box xMin] + $offset / $site * $site}] [$box yMin]
    $inst setPlacementStatus PLACED
    incr offset [expr {[[$inst getMaster] getWidth] + $gap}]
  }
}

if {[catch {detailed_placement} message]} { fail "detailed_placement: $message" }
if {[info exists spacers]} { filler_placement $spacers }
if {[catch {check_placement -verbose} message]} { fail "check_placement: $message" }

# orientations by row
foreach row $row_list {
  set bottom [[$row getBBox] yMin]
  set row_orient($bottom) [$row getOrient]
  set row_name($bottom) [$row getName]
  set row_width($bottom) [expr {[[$row getBBox] xMax] - [[$row getBBox] xMin]}]
  set row_used($bottom) 0
  foreach type {CORE CORE_WELLTAP CORE_SPACER} { set row_count($bottom,$type) 0 }
}
foreach cell $env(CELLS) {
  set count($cell,R0) 0
  set count($cell,MX) 0
  set unsymmetric($cell) 0
}

# filler_placement flips a filler with its row whatever its LEF declares. every instance is
# therefore held to the SYMMETRY of its master as well.
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set bottom [lindex [$inst getLocation] 1]
  if {![info exists row_orient($bottom)]} { fail "[$inst getName] stands in no row, at y = $bottom" }
  set orient [$inst getOrient]
  set legal [dict get {R0 {R0 MY} MX {MX R180}} $row_orient($bottom)]
  if {[lsearch $legal $orient] < 0} {
    fail "[$inst getName] ([$master getName]) is $orient in $row_name($bottom), a $row_orient($bottom) row"
  }
  set symmetric R0
  if {[$master getSymmetryX]} { lappend symmetric MX }
  if {[$master getSymmetryY]} { lappend symmetric MY }
  if {[$master getSymmetryX] && [$master getSymmetryY]} { lappend symmetric R180 }
  if {[lsearch $symmetric $orient] < 0} { incr unsymmetric([$master getName]) }
  incr count([$master getName],$row_orient($bottom))
  incr row_count($bottom,[$master getType])
  incr row_used($bottom) [$master getWidth]
}

set status 0
foreach cell $env(CELLS) {
  foreach orient {R0 MX} {
    if {$count($cell,$orient) == 0} {
      puts "placement: no $cell in an $orient row"
      set status 1
    }
  }
  if {$unsymmetric($cell)} {
    puts "placement: $cell is flipped against its SYMMETRY $unsymmetric($cell) times"
    set status 1
  }
  puts "placement: $cell stands $count($cell,R0) times in R0 rows and $count($cell,MX) times in MX rows"
}
set required [list CORE "logic cell" CORE_WELLTAP $tap_cell]
if {[info exists spacers]} { lappend required CORE_SPACER filler }
foreach bottom [lsort -real [array names row_name]] {
  foreach {type label} $required {
    if {$row_count($bottom,$type) == 0} {
      puts "placement: $row_name($bottom) ($row_orient($bottom)) holds no $label"
      set status 1
    }
  }
  set empty [expr {($row_width($bottom) - $row_used($bottom)) / $site}]
  if {[info exists spacers] && $empty > 0} {
    puts "placement: $row_name($bottom) ($row_orient($bottom)) leaves $empty sites without a cell or filler"
    set status 1
  }
}
if {$status} { fail "failed" }
puts "placement: passed, $index logic cells in $rows rows"
exit 0
