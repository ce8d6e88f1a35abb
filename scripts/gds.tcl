# magic -dnull -noconsole -rcfile $MAGICRC scripts/gds.tcl, with CELL and OUT set
random seed 1
set cell $env(CELL)
set out $env(OUT)

if {![file exists mag/$cell.mag]} {
  puts stderr "gds: no mag/$cell.mag"
  exit 1
}
load mag/$cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
