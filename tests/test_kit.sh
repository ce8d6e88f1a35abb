#!/bin/bash
# the characteriser on the kit's sg13g2_inv_1 against the kit's own Liberty; needs make models
set -eu
cd "$(dirname "$0")/.."
tclsh scripts/char/kit_compare.tcl build/kit/retally_kit_tt_1p20V_25C.lib \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
  sg13g2_inv_1 A Y 0.0186 0.3

# the kit's flip-flop, clock to Q with RESET_B held high
tclsh scripts/char/kit_compare.tcl build/kit/retally_kit_tt_1p20V_25C.lib \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
  sg13g2_dfrbpq_1 CLK Q 0.0186 0.3
