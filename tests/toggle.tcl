# toggle rate of the kit's xor2 from the bench against a hand calculation from the tt Liberty
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/char/lib.tcl
source $root/scripts/char/libread.tcl
source $root/scripts/char/datasheet.tcl
source $root/tests/bound.tcl

# the estimate takes the output as a straight ramp and ignores its exponential tail, which slows
# the real cell, so the bench may sit some way below it
set bound 0.25

# the output must cover 90 % of the swing within half a period after its ramp began, so half a
# period is 0.9 of the full ramp, and the full ramp is the 20 to 80 % slew over 0.6
proc estimate_ghz {rise_slew fall_slew} {
  expr {1.0 / (2 * 0.9 * max($rise_slew, $fall_slew) / 0.6)}
}

if {[lindex $argv 0] eq "within"} {
  set failed [within_cases $bound]
  foreach {rise fall expected} {0.1 0.05 3.3333 0.05 0.1 3.3333 0.3 0.3 1.1111} {
    set value [estimate_ghz $rise $fall]
    set ok [expr {abs($value - $expected) < 1e-3}]
    puts "estimate for slews $rise and $fall ns: [format %.4f $value] GHz [expr {$ok ? "as expected" : "WRONG"}]"
    if {!$ok} { incr failed }
  }
  exit [expr {$failed > 0}]
}

if {[llength $argv] != 5} {
  puts stderr "usage: tclsh tests/toggle.tcl BENCH OWN_LIBERTY KIT_LIBERTY NETLIST_DIR WORK_DIR"
  exit 2
}
lassign $argv bench own_path kit_path netlists work
foreach path [list $bench $own_path $kit_path] {
  if {![file exists $path]} { error "no $path" }
}
set corner [corner_info tt]
set vdd [dict get $corner vdd]

# hand calculation: the pulse's 40 ps edges (24 ps from 20 to 80 %) into INV_X1, which drives pin A
set own [lib_parse [read_file $own_path]]
set kit [lib_parse [read_file $kit_path]]
set inverter [lib_attribute [lib_group [lib_group $own cell INV_X1] pin A] capacitance]
set pin [lib_attribute [lib_group [lib_group $kit cell sg13g2_xor2_1] pin A] capacitance]
set driver [timing_tables $own INV_X1 A Y]
set input_rise [lib_lookup [dict get $driver rise_transition] 0.024 $pin]
set input_fall [lib_lookup [dict get $driver fall_transition] 0.024 $pin]
set tables {}
foreach group [timing_groups $kit sg13g2_xor2_1 X] {
  if {[dict get $group pin] eq "A" && [dict get $group when] eq "!B"} { set tables [dict get $group tables] }
}
if {$tables eq {}} { error "no arc from A to X when !B in $kit_path" }
set load [expr {4 * $inverter}]
set rise [lib_lookup [dict get $tables rise_transition] $input_rise $load]
set fall [lib_lookup [dict get $tables fall_transition] $input_fall $load]
set estimate [estimate_ghz $rise $fall]

# the bench as signoff runs it, with the models, cells and supply that signoff would give it
set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
set lines [list "toggle bench at tt" \
  ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]" \
  ".include [file normalize $netlists/INV_X1.spice]" ".include [file normalize $netlists/sg13g2_xor2_1.spice]" \
  ".param vdd=$vdd" ".temp [dict get $corner temp]" \
  ".control" "pre_set num_threads=1" "pre_osdi $osdi/psp103.osdi" "pre_osdi $osdi/psp103_nqs.osdi" ".endc"]
lappend lines {*}[lrange [split [read_file $bench] \n] 1 end]
file mkdir $work
write_file $work/toggle.sp "[join $lines \n]\n"
cd $work
if {[catch {exec ngspice -b toggle.sp >& toggle.out} message]} { error "ngspice failed: $message" }
if {![regexp -line {^rate_ghz = (\S+)$} [read_file toggle.out] -> measured] || ![is_finite $measured]} {
  error "the bench printed no rate"
}
set ratio [expr {$measured / $estimate}]
puts "sg13g2_xor2_1 toggle rate: [format %.3f $measured] GHz on the bench, [format %.3f $estimate] GHz by hand from slews of [format %.1f [expr {$rise * 1000}]] and [format %.1f [expr {$fall * 1000}]] ps, ratio [format %.3f $ratio]"
if {![within $ratio $bound]} {
  puts stderr "the bench is more than [expr {round($bound * 100)}] % off the hand calculation"
  exit 1
}
