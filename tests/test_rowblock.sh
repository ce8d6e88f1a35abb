#!/bin/bash
# the testbench of rowblock against a popcount and its revision code, on the netlist and on copies with a half
# adder's outputs and the tie's outputs swapped
set -u
cd "$(dirname "$0")/.."
work=build/tests/rowblock
mkdir -p "$work"
status=0

simulate() {
  local name=$1 netlist=$2
  iverilog -g2005 -o "$work/$name.vvp" blocks/rowblock/rowblock_tb.v "$netlist" verilog/*.v &&
    vvp -n "$work/$name.vvp" > "$work/$name.txt" 2>&1
}

if ! simulate good blocks/rowblock/rowblock.v || ! grep -q "^rowblock: 256 words passed" "$work/good.txt"; then
  echo "the netlist should count every word"; cat "$work/good.txt"; status=1
fi

# a copy edited by a sed expression must change and must print the given line
must_fail() {
  local name=$1 edit=$2 line=$3
  sed "$edit" blocks/rowblock/rowblock.v > "$work/$name.v"
  if cmp -s blocks/rowblock/rowblock.v "$work/$name.v"; then
    echo "the $name copy equals the netlist"; status=1
  elif ! simulate "$name" "$work/$name.v" || ! grep -q "$line" "$work/$name.txt"; then
    echo "the $name copy should fail"; cat "$work/$name.txt"; status=1
  fi
}

must_fail swapped 's/\.S(total\[1\]), \.CO(carry_5)/.S(carry_5), .CO(total[1])/' "^rowblock: [0-9]* of 256 words failed"
must_fail revision 's/\.HI(revision\[1\]), \.LO(revision\[0\])/.HI(revision[0]), .LO(revision[1])/' "^revision 01, expected 10"

exit $status
