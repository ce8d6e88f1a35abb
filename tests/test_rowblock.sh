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

sed 's/\.S(total\[1\]), \.CO(carry_5)/.S(carry_5), .CO(total[1])/' blocks/rowblock/rowblock.v > "$work/swapped.v"
if cmp -s blocks/rowblock/rowblock.v "$work/swapped.v"; then
  echo "the copy with swapped outputs equals the netlist"; status=1
elif ! simulate swapped "$work/swapped.v" || ! grep -q "^rowblock: [0-9]* of 256 words failed" "$work/swapped.txt"; then
  echo "the copy with swapped outputs should fail"; cat "$work/swapped.txt"; status=1
fi

sed 's/\.HI(revision\[1\]), \.LO(revision\[0\])/.HI(revision[0]), .LO(revision[1])/' blocks/rowblock/rowblock.v > "$work/revision.v"
if cmp -s blocks/rowblock/rowblock.v "$work/revision.v"; then
  echo "the copy with the tie's outputs exchanged equals the netlist"; status=1
elif ! simulate revision "$work/revision.v" || ! grep -q "^revision 01, expected 10" "$work/revision.txt"; then
  echo "the copy with the tie's outputs exchanged should fail"; cat "$work/revision.txt"; status=1
fi

exit $status
