#!/bin/bash
# side-state ranking inside one ngspice session, on the kit's sg13g2_a22oi_1; needs make models
set -eu
cd "$(dirname "$0")/.."
work=build/tests/session
tclsh scripts/char/session.tcl tt $work build/extracted sg13g2_a22oi_1
tclsh tests/session.tcl $work/results.tcl sg13g2_a22oi_1 "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
