# COUT of CMP42_X1 must hold maj(X1, X2, X3) while CIN toggles, for every level of X1 to X4, at tt
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/char/lib.tcl
source $root/tests/control.tcl

proc fail {message} { puts stderr $message; exit 1 }

lassign $argv netlist work
if {![file exists $netlist]} { fail "no netlist $netlist" }
file mkdir $work
set vdd 1.2
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
write_file [file join $work circuit.sp] "CMP42_X1 COUT while CIN toggles
.lib $models mos_tt
.include $netlist
.temp 25
vdd vdd 0 $vdd
vx1 x1 0 0
vx2 x2 0 0
vx3 x3 0 0
vx4 x4 0 0
vcin cin 0 pulse(0 $vdd 0.2n 50p 50p 0.45n 1n)
cout cout 0 17f
csum sum 0 5f
ccarry carry 0 5f
xdut x1 x2 x3 x4 cin sum carry cout vdd 0 CMP42_X1
.end
"

# eight levels of X1 to X3, each with X4 low and high; COUT is judged after the first CIN edge
set lines {}
foreach x4 {0 1} {
  for {set word 0} {$word < 8} {incr word} {
    set levels [list [expr {$word & 1}] [expr {($word >> 1) & 1}] [expr {($word >> 2) & 1}]]
    foreach name {x1 x2 x3} level $levels { lappend lines "alter v$name dc = [expr {$level * $vdd}]" }
    lappend lines "alter vx4 dc = [expr {$x4 * $vdd}]" "tran 2p 4.2n" \
      "meas tran top max v(cout) from=0.2n to=4.2n" "meas tran bottom min v(cout) from=0.2n to=4.2n" \
      "meas tran edges_seen max v(cin) from=0.2n to=4.2n" \
      "echo \"@c [join $levels {}]$x4 \$&top \$&bottom \$&edges_seen\"" "destroy all"
  }
}
set output [run_control $work "COUT against CIN" $lines]

set count 0
foreach line [split $output \n] {
  if {![regexp {^@c (\d)(\d)(\d)(\d) (\S+) (\S+) (\S+)$} $line -> a b c x4 top bottom cin]} continue
  foreach value [list $top $bottom $cin] {
    if {![string is double -strict $value]} { fail "levels $a$b$c X4=$x4: ngspice gave '$value'" }
  }
  if {$cin < 0.9 * $vdd} { fail "levels $a$b$c X4=$x4: CIN never rose" }
  set high [expr {$a + $b + $c >= 2}]
  set target [expr {$high ? $vdd : 0.0}]
  set worst [expr {max(abs($top - $target), abs($bottom - $target))}]
  puts [format "X1 X2 X3 = %s %s %s, X4 = %s: COUT from %.3f to %.3f V while CIN toggles" $a $b $c $x4 $bottom $top]
  if {$worst > 0.1 * $vdd} { fail "levels $a$b$c X4=$x4: COUT moved [format %.3f $worst] V from [expr {$high ? "VDD" : "VSS"}] while CIN toggled" }
  incr count
}
if {$count != 16} { fail "ngspice gave $count of 16 runs: [string range $output 0 400]" }
puts "COUT held maj(X1, X2, X3) in all 16 runs"
