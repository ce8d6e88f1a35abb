# magic -dnull -noconsole -rcfile $MAGICRC scripts/lef.tcl, with CELL, GDS, CDL and OUT set
set cell $env(CELL)
set out $env(OUT)
source template/template.tcl

proc fail {message} {
  puts stderr "lef: $message"
  exit 1
}

# pin directions from the schematic
if {[catch {open $env(CDL)} handle]} { fail "cannot read $env(CDL)" }
set pins {}
set inside 0
while {[gets $handle line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set inside [expr {$name eq $cell}] }
  if {$inside && [regexp -nocase {^\*\.pininfo\s+(.*)$} $line -> info]} {
    foreach item $info {
      if {![regexp {^([^:]+):([IOB])$} $item -> pin direction]} { fail "$env(CDL): cannot read pin '$item'" }
      lappend pins $pin $direction
    }
  }
}
close $handle
if {[llength $pins] == 0} { fail "$env(CDL) gives no .PININFO for $cell" }

if {![file exists $env(GDS)]} { fail "no $env(GDS)" }
gds read $env(GDS)
load $cell
select top cell

foreach {pin direction} $pins {
  if {[port $pin index -quiet] eq ""} { fail "$cell has no port $pin" }
  if {$pin eq $power_net} {
    port $pin class inout
    port $pin use power
    port $pin shape abutment
  } elseif {$pin eq $ground_net} {
    port $pin class inout
    port $pin use ground
    port $pin shape abutment
  } else {
    port $pin class [dict get {I input O output B inout} $direction]
    port $pin use signal
  }
}

set class CORE
if {$cell eq $tap_cell} { set class "CORE WELLTAP" }
if {$cell eq $fill_cell} { set class "CORE SPACER" }
property LEFclass $class
property LEFsite $site_name
property LEFsymmetry "X Y"

file mkdir [file dirname $out]
lef write $out -nomaster

set channel [open $out r]
set text [read $channel]
close $channel
set channel [open $out w]
puts -nonewline $channel "# written by scripts/lef.tcl with Magic from the exported GDS\n$text"
close $channel
quit -noprompt
