#!/bin/bash
# toggle-rate bench against a hand calculation from the Liberty; needs make models
set -u
cd "$(dirname "$0")/.."
status=0

tclsh tests/toggle.tcl within || status=1

if tclsh tests/toggle.tcl benches/toggle_sg13g2_xor2_1.sp build/lib/retally_tt_1p20V_25C.lib \
    build/kit/retally_kit_tt_1p20V_25C.lib build/extracted build/tests/toggle/sg13g2_xor2_1; then
  echo "sg13g2_xor2_1: the bench agrees with the hand calculation"
else
  echo "sg13g2_xor2_1: the bench and the hand calculation disagree, or the run failed"
  status=1
fi

# a search that starts above the cell's rate never sees it keep up, and must print no rate
mkdir -p build/tests/toggle
sed 's/^set low = 0.05$/set low = 10/' benches/toggle_sg13g2_xor2_1.sp > build/tests/toggle/too_fast.sp
if cmp -s benches/toggle_sg13g2_xor2_1.sp build/tests/toggle/too_fast.sp; then
  echo "the copy of the bench is unchanged"
  status=1
elif tclsh tests/toggle.tcl build/tests/toggle/too_fast.sp build/lib/retally_tt_1p20V_25C.lib \
    build/kit/retally_kit_tt_1p20V_25C.lib build/extracted build/tests/toggle/too_fast 2>&1 | grep -q "printed no rate"; then
  echo "a search that never sees the output keep up prints no rate"
else
  echo "a search that never sees the output keep up printed a rate"
  status=1
fi

if tclsh tests/toggle.tcl benches/nokit.sp build/lib/retally_tt_1p20V_25C.lib \
    build/kit/retally_kit_tt_1p20V_25C.lib build/extracted build/tests/toggle/missing 2> /dev/null; then
  echo "a missing bench passed"
  status=1
else
  echo "a missing bench fails"
fi
exit $status
