#!/bin/bash
# netgen lvs of one exported cell against its schematic, for use while drawing
set -euo pipefail

cell=${1:?usage: scripts/lvs.sh CELL [SCHEMATIC]}
root=$(pwd)
gds=$root/build/gds/$cell.gds
cdl=$(realpath -m "${2:-cdl/$cell.cdl}")
work=$root/build/lvs/$cell
setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

for file in "$gds" "$cdl" "$setup"; do
  [ -f "$file" ] || { echo "lvs: no $file" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"
cd "$work"

magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" > magic.log 2>&1 <<TCL
gds read $gds
load $cell
select top cell

# the wells join the rails through the row's taps, so tie them here
source $root/template/template.tcl
set well_y [expr {(\$nwell_bottom + \$nwell_top) / 2}]
box 0 \${well_y}um 0.1um [expr {\$well_y + 0.1}]um
label \$power_net c nwell
port make [port \$power_net index]
set substrate_y [expr {\$nmos_active_bottom / 2}]
box 0 \${substrate_y}um 0.1um [expr {\$substrate_y + 0.1}]um
paint pwell
label \$ground_net c pwell
port make [port \$ground_net index]

extract all
ext2spice lvs
ext2spice -o layout.spice
quit -noprompt
TCL
[ -s layout.spice ] || { echo "lvs: magic wrote no netlist, see $work/magic.log" >&2; exit 1; }

# the kit's transistors are subcircuits, as magic writes them
sed -E 's/^M/XM/I' "$cdl" > schematic.spice

# netgen's exit status does not tell a mismatch, so its report decides
status=0
netgen -batch lvs "schematic.spice $cell" "layout.spice $cell" "$setup" lvs.out > netgen.log 2>&1 || status=$?
grep "Final result" lvs.out 2> /dev/null || { echo "lvs: netgen gave no result (exit $status), see $work/netgen.log" >&2; exit 1; }
if grep -q "Not checked" lvs.out; then
  echo "lvs: netgen compares nothing in $cell, which has no devices" >&2
  exit 1
fi
if ! grep -q "Final result: Circuits match uniquely" lvs.out || grep -q "Property errors were found" lvs.out; then
  echo "lvs: $cell does not match its schematic, see $work/lvs.out" >&2
  exit 1
fi
echo "lvs: $cell matches $cdl"
