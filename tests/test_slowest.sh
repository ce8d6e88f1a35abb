#!/bin/bash
# CMP42_X1's X1 groups against every side state that their whens cover, at 2.5 ns and 1 fF, at tt and ss; needs make models
set -u
cd "$(dirname "$0")/.."
work=build/tests/slowest
mkdir -p "$work"
status=0

tclsh tests/slowest.tcl judge || status=1

# the two corners side by side, one core each
tclsh tests/slowest.tcl CMP42_X1 lib/retally_tt_1p20V_25C.lib tt build/extracted/CMP42_X1.spice "$work/tt" > "$work/tt.txt" 2>&1 &
tt=$!
tclsh tests/slowest.tcl CMP42_X1 lib/retally_ss_1p08V_125C.lib ss build/extracted/CMP42_X1.spice "$work/ss" > "$work/ss.txt" 2>&1 &
ss=$!
for corner in tt ss; do
  wait ${!corner} || status=1
  cat "$work/$corner.txt"
done

if tclsh tests/slowest.tcl CMP42_X1 lib/nokit.lib tt build/extracted/CMP42_X1.spice "$work/missing" 2> /dev/null; then
  echo "a missing Liberty passed"; status=1
else
  echo "a missing Liberty fails"
fi
head -n 1600 lib/retally_tt_1p20V_25C.lib > "$work/garbled.lib"
if tclsh tests/slowest.tcl CMP42_X1 "$work/garbled.lib" tt build/extracted/CMP42_X1.spice "$work/garbled" 2> /dev/null; then
  echo "a Liberty cut off inside CMP42_X1 passed"; status=1
else
  echo "a Liberty cut off inside CMP42_X1 fails"
fi
exit $status
