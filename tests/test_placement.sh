#!/bin/bash
# tests/placement.tcl on the committed LEF, on copies that forbid the flip about x, and on a missing and a garbled LEF
set -u
work=build/tests/placement
rm -rf "$work"
mkdir -p "$work"
cells=$(sed -n 's/^CELLS := //p' Makefile)
[ -n "$cells" ] || { echo "no CELLS line in the Makefile"; exit 1; }
status=0

place() {
  local name=$1 folder=$2
  CELLS="$cells" LEF_DIR="$folder" WORK="$work/$name" \
    openroad -no_init -no_splash -exit -threads 1 tests/placement.tcl > "$work/$name.txt" 2>&1
}

expect_pass() {
  local name=$1 folder=$2
  if ! place "$name" "$folder" || ! grep -q "^placement: passed" "$work/$name.txt"; then
    echo "$name: the placement should pass"; grep "^placement:\|ERROR" "$work/$name.txt"; status=1
  fi
}

expect_fail() {
  local name=$1 folder=$2 text=$3
  if place "$name" "$folder"; then
    echo "$name: the placement should fail"; status=1
  fi
  grep -qF "placement: $text" "$work/$name.txt" || { echo "$name: should say '$text'"; grep "^placement:\|ERROR" "$work/$name.txt"; status=1; }
}

copy_lef() {
  local name=$1
  mkdir -p "$work/$name"
  for cell in $cells; do cp "lef/$cell.lef" "$work/$name/"; done
}

expect_pass committed lef

copy_lef symmetry_y
for cell in $cells; do sed -i 's/^  SYMMETRY X Y ;$/  SYMMETRY Y ;/' "$work/symmetry_y/$cell.lef"; done
cmp -s lef/INV_X1.lef "$work/symmetry_y/INV_X1.lef" && { echo "the SYMMETRY Y copy equals lef/INV_X1.lef"; exit 1; }
expect_fail symmetry_y "$work/symmetry_y" "no INV_X1 in an MX row"

copy_lef inv_symmetry_y
sed -i 's/^  SYMMETRY X Y ;$/  SYMMETRY Y ;/' "$work/inv_symmetry_y/INV_X1.lef"
cmp -s lef/INV_X1.lef "$work/inv_symmetry_y/INV_X1.lef" && { echo "the INV_X1 SYMMETRY Y copy equals lef/INV_X1.lef"; exit 1; }
expect_fail inv_symmetry_y "$work/inv_symmetry_y" "no INV_X1 in an MX row"

copy_lef tap_symmetry_y
sed -i 's/^  SYMMETRY X Y ;$/  SYMMETRY Y ;/' "$work/tap_symmetry_y/TAP.lef"
cmp -s lef/TAP.lef "$work/tap_symmetry_y/TAP.lef" && { echo "the TAP SYMMETRY Y copy equals lef/TAP.lef"; exit 1; }
expect_fail tap_symmetry_y "$work/tap_symmetry_y" "no TAP in an MX row"

copy_lef missing
rm "$work/missing/INV_X1.lef"
expect_fail missing "$work/missing" "no LEF for INV_X1"

copy_lef garbled
cp tests/cases/placement/INV_X1_garbled.lef "$work/garbled/INV_X1.lef"
expect_fail garbled "$work/garbled" "cannot read $work/garbled/INV_X1.lef"

exit $status
