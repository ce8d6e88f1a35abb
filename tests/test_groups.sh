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

# a copy in which a cell's groups from one pin carry each other's side states must fail its hand-set runs
swapped() {
  local cell=$1 first=$2 second=$3 copy=build/tests/groups/swapped_$1
  sed "/^  cell ($cell)/,/^  cell (/{s/when : \"$first\";/when : \"@swap@\";/;s/when : \"$second\";/when : \"${first//&/\\&}\";/;s/when : \"@swap@\";/when : \"${second//&/\\&}\";/}" \
    build/lib/retally_tt_1p20V_25C.lib > "$copy.lib"
  cmp -s build/lib/retally_tt_1p20V_25C.lib "$copy.lib" && { echo "the swapped $cell copy is unchanged"; exit 1; }
  if tclsh tests/hand_groups.tcl "$cell" "$copy.lib" "$copy" 2> /dev/null; then
    echo "swapped $cell side states passed the hand-set runs"
    exit 1
  fi
  echo "swapped $cell side states fail the hand-set runs"
}
swapped XNOR2_X1 '!B' B
swapped MAJ3_X1 'B&!C' '!B&C'
