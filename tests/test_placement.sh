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

# a copy of lef/ in which the named cells declare only SYMMETRY Y
y_only() {
  local name=$1 cell
  shift
  copy_lef "$name"
  for cell in "$@"; do
    sed -i 's/^  SYMMETRY X Y ;$/  SYMMETRY Y ;/' "$work/$name/$cell.lef"
    cmp -s "lef/$cell.lef" "$work/$name/$cell.lef" && { echo "$name: the copy of lef/$cell.lef is unchanged"; exit 1; }
  done
}

expect_pass committed lef

y_only symmetry_y $cells
expect_fail symmetry_y "$work/symmetry_y" "no INV_X1 in an MX row"

y_only inv_symmetry_y INV_X1
expect_fail inv_symmetry_y "$work/inv_symmetry_y" "no INV_X1 in an MX row"

y_only xor_symmetry_y XOR2_X1
expect_fail xor_symmetry_y "$work/xor_symmetry_y" "no XOR2_X1 in an MX row"

y_only fa_symmetry_y FA_X1
expect_fail fa_symmetry_y "$work/fa_symmetry_y" "no FA_X1 in an MX row"

y_only dff_symmetry_y DFF_X1
expect_fail dff_symmetry_y "$work/dff_symmetry_y" "no DFF_X1 in an MX row"

y_only tap_symmetry_y TAP
expect_fail tap_symmetry_y "$work/tap_symmetry_y" "no TAP in an MX row"

y_only fill_symmetry_y FILL
expect_fail fill_symmetry_y "$work/fill_symmetry_y" "FILL is flipped against its SYMMETRY"

copy_lef missing
rm "$work/missing/INV_X1.lef"
expect_fail missing "$work/missing" "no LEF for INV_X1"

copy_lef garbled
cp tests/cases/placement/INV_X1_garbled.lef "$work/garbled/INV_X1.lef"
expect_fail garbled "$work/garbled" "cannot read $work/garbled/INV_X1.lef"

exit $status
