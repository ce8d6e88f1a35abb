#!/bin/bash
# second simulation of the datasheet's FO4 delay; needs make models
set -u
cd "$(dirname "$0")/.."
status=0

tclsh tests/fo4.tcl within x || status=1

if tclsh tests/fo4.tcl INV_X1 build/lib/retally_tt_1p20V_25C.lib build/extracted/INV_X1.spice build/tests/fo4/INV_X1; then
  echo "INV_X1: tables agree with the chain"
else
  echo "INV_X1: tables and chain disagree, or the run failed"
  status=1
fi

if tclsh tests/fo4.tcl INV_X1 build/lib/nokit.lib build/extracted/INV_X1.spice build/tests/fo4/missing 2> /dev/null; then
  echo "a missing Liberty passed"
  status=1
else
  echo "a missing Liberty fails"
fi
exit $status
