# FO4 of a cell from its tt Liberty against an inverter chain in ngspice
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/char/lib.tcl
source $root/scripts/char/libread.tcl
source $root/scripts/char/datasheet.tcl
source $root/tests/bound.tcl

# a table read on a load that the gates replace can differ from the chain by a few percent
set bound 0.10

proc instance {name input output ports cell} {
  set nodes [lmap port $ports {
    switch $port { A { set input } Y { set output } VDD { string cat vdd } VSS { string cat 0 } default { error "port $port" } }
  }]
  return "x$name $nodes $cell"
}

if {[llength $argv] == 2 && [lindex $argv 0] eq "within"} {
  exit [expr {[within_cases $bound] > 0}]
}

if {[llength $argv] != 4} {
  puts stderr "usage: tclsh tests/fo4.tcl CELL LIBERTY NETLIST WORK_DIR"
  exit 2
}
lassign $argv cell liberty netlist work
foreach path [list $liberty $netlist] {
  if {![file exists $path]} { error "no $path" }
}
set corner [corner_info tt]
set vdd [dict get $corner vdd]
set library [lib_parse [read_file $liberty]]
set fo4 [cell_fo4 $library $cell A Y $vdd]

# six stages, each loaded by the next and three more copies
set ports [subckt_ports $netlist $cell]
set deck [list "fo4 chain of $cell" \
  ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]" \
  ".include [file normalize $netlist]" ".temp [dict get $corner temp]" ".options trtol=1" \
  "vdd vdd 0 $vdd" "vin n0 0 pwl(0 0 0.1n 0 0.15n $vdd 1.6n $vdd 1.65n 0)"]
for {set stage 1} {$stage <= 6} {incr stage} {
  lappend deck [instance s$stage n[expr {$stage - 1}] n$stage $ports $cell]
  if {$stage > 1} {
    foreach copy {1 2 3} {
      lappend deck [instance l${stage}_$copy n[expr {$stage - 1}] d${stage}_$copy $ports $cell]
    }
  }
}
set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
set half [expr {$vdd / 2}]
lappend deck .control "pre_set num_threads=1" "pre_osdi $osdi/psp103.osdi" "pre_osdi $osdi/psp103_nqs.osdi" \
  "tran 0.5p 3.2n" \
  "meas tran rise trig v(n3) val=$half fall=1 targ v(n4) val=$half rise=1" \
  "meas tran fall trig v(n3) val=$half rise=1 targ v(n4) val=$half fall=1" \
  "echo \"@m rise \$&rise\"" "echo \"@m fall \$&fall\"" .endc .end
file mkdir $work
write_file $work/fo4.sp "[join $deck \n]\n"
cd $work
if {[catch {exec ngspice -b fo4.sp >& fo4.out} message]} { error "ngspice failed: $message" }
set values [read_measures [read_file fo4.out] {rise fall}]
set chain [expr {([dict get $values rise] + [dict get $values fall]) / 2 * 1e9}]
set table [dict get $fo4 delay]
set ratio [expr {$table / $chain}]
puts "$cell FO4 delay: [format %.1f [expr {$table * 1000}]] ps from the tables, [format %.1f [expr {$chain * 1000}]] ps in the chain, ratio [format %.3f $ratio]"
if {![within $ratio $bound]} {
  puts stderr "the FO4 delay of the tables is more than [expr {round($bound * 100)}] % off the chain"
  exit 1
}
