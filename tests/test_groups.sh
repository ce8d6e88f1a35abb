#!/bin/bash
# the slow and fast side-state groups of FA_X1 S in the committed tt Liberty, and those of XNOR2_X1 and MAJ3_X1 against runs set up by hand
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

# XNOR2_X1 and MAJ3_X1 against runs set up by hand; needs make models
for cell in XNOR2_X1 MAJ3_X1; do
  tclsh tests/hand_groups.tcl $cell build/lib/retally_tt_1p20V_25C.lib build/tests/groups/$cell
done
if tclsh tests/hand_groups.tcl XNOR2_X1 build/lib/nokit.lib build/tests/groups/missing 2> /dev/null; then
  echo "a missing Liberty passed the hand-set runs"
  exit 1
fi
echo "a missing Liberty fails the hand-set runs"

# a copy whose XNOR2_X1 groups carry each other's side states
awk '/^  cell \(XNOR2_X1\)/ { inside = 1 } /^  cell \(/ && !/XNOR2_X1/ { inside = 0 }
  inside && /when : "!B";/ { sub(/"!B"/, "\"B\""); print; next }
  inside && /when : "B";/ { sub(/"B"/, "\"!B\""); print; next }
  { print }' build/lib/retally_tt_1p20V_25C.lib > build/tests/groups/swapped.lib
cmp -s build/lib/retally_tt_1p20V_25C.lib build/tests/groups/swapped.lib && { echo "the swapped copy is unchanged"; exit 1; }
if tclsh tests/hand_groups.tcl XNOR2_X1 build/tests/groups/swapped.lib build/tests/groups/swapped 2> /dev/null; then
  echo "swapped side states passed the hand-set runs"
  exit 1
fi
echo "swapped side states fail the hand-set runs"

# a copy whose MAJ3_X1 groups from A carry each other's side states
awk '/^  cell \(MAJ3_X1\)/ { inside = 1 } /^  cell \(/ && !/MAJ3_X1/ { inside = 0 }
  inside && /when : "B&!C";/ { sub(/"B&!C"/, "\"!B\\&C\""); print; next }
  inside && /when : "!B&C";/ { sub(/"!B&C"/, "\"B\\&!C\""); print; next }
  { print }' build/lib/retally_tt_1p20V_25C.lib > build/tests/groups/swapped_maj3.lib
cmp -s build/lib/retally_tt_1p20V_25C.lib build/tests/groups/swapped_maj3.lib && { echo "the swapped MAJ3_X1 copy is unchanged"; exit 1; }
if tclsh tests/hand_groups.tcl MAJ3_X1 build/tests/groups/swapped_maj3.lib build/tests/groups/swapped_maj3 2> /dev/null; then
  echo "swapped MAJ3_X1 side states passed the hand-set runs"
  exit 1
fi
echo "swapped MAJ3_X1 side states fail the hand-set runs"
