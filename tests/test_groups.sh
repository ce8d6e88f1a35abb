#!/bin/bash
# the slow and fast side-state groups of FA_X1 S in the committed tt Liberty
set -eu
cd "$(dirname "$0")/.."
tclsh tests/groups.tcl lib/retally_tt_1p20V_25C.lib
if tclsh tests/groups.tcl lib/nokit.lib 2> /dev/null; then
  echo "a missing Liberty passed"
  exit 1
fi
echo "a missing Liberty fails"

# a copy whose fast group claims the slow group's state leaves !B&!CI in no group
mkdir -p build/tests/groups
sed 's/when : "!B&!CI";/when : "B\&CI";/' lib/retally_tt_1p20V_25C.lib > build/tests/groups/overlap.lib
cmp -s lib/retally_tt_1p20V_25C.lib build/tests/groups/overlap.lib && { echo "the copy is unchanged"; exit 1; }
if tclsh tests/groups.tcl build/tests/groups/overlap.lib 2> /dev/null; then
  echo "overlapping whens passed"
  exit 1
fi
echo "overlapping whens fail"
