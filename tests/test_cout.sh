#!/bin/bash
# COUT of CMP42_X1 against CIN on the extracted netlist, on a copy with X1 and CIN swapped, and without a netlist; needs make models
set -u
cd "$(dirname "$0")/.."
work=build/tests/cout
mkdir -p "$work"
status=0

awk '/^\.subckt CMP42_X1 / { for (i = 1; i <= NF; i++) { if ($i == "X1") $i = "CIN"; else if ($i == "CIN") $i = "X1" } } { print }' \
  build/extracted/CMP42_X1.spice > "$work/swapped.spice"
if cmp -s build/extracted/CMP42_X1.spice "$work/swapped.spice"; then
  echo "the swapped copy equals the netlist"; status=1
fi

# the netlist and the swapped copy side by side, one core each
tclsh tests/cout.tcl build/extracted/CMP42_X1.spice "$work/extracted" > "$work/extracted.txt" 2>&1 &
extracted=$!
tclsh tests/cout.tcl "$work/swapped.spice" "$work/swapped" > "$work/swapped.txt" 2>&1 &
swapped=$!

if wait $extracted; then
  cat "$work/extracted.txt"
  echo "CMP42_X1: COUT ignores CIN"
else
  cat "$work/extracted.txt"
  echo "CMP42_X1: COUT follows CIN, or the run failed"; status=1
fi
if wait $swapped; then
  echo "a netlist with X1 and CIN swapped passed"; status=1
else
  echo "a netlist with X1 and CIN swapped fails"
fi

if tclsh tests/cout.tcl build/extracted/nokit.spice "$work/missing" 2> /dev/null; then
  echo "a missing netlist passed"; status=1
else
  echo "a missing netlist fails"
fi
exit $status
