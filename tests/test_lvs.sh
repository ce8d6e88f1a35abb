#!/bin/bash
# scripts/lvs.sh on the exported INV_X1: a match, a wrong width and a missing schematic
set -u
make -s gds > /dev/null || exit 1
work=build/tests/lvs
mkdir -p "$work"
status=0

scripts/lvs.sh INV_X1 > "$work/good.txt" 2>&1 || { echo "INV_X1 against its own schematic should match"; cat "$work/good.txt"; status=1; }

sed 's/W=0.64u/W=0.60u/' cdl/INV_X1.cdl > "$work/narrow.cdl"
cmp -s cdl/INV_X1.cdl "$work/narrow.cdl" && { echo "the narrow schematic equals cdl/INV_X1.cdl"; exit 1; }
if scripts/lvs.sh INV_X1 "$work/narrow.cdl" > "$work/narrow.txt" 2>&1; then
  echo "a 0.60 um NMOS in the schematic should not match"; status=1
fi

if scripts/lvs.sh INV_X1 "$work/none.cdl" > "$work/none.txt" 2>&1; then
  echo "a missing schematic should fail"; status=1
fi
grep -q "lvs: no " "$work/none.txt" || { echo "a missing schematic should be named"; status=1; }

if scripts/lvs.sh TAP > "$work/tap.txt" 2>&1; then
  echo "TAP has no devices, so netgen compares nothing and the wrapper must not pass it"; status=1
fi
exit $status
