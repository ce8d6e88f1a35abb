#!/bin/bash
# setup search of DFF_X1 against the tt session, and a search that does not converge; needs make models
set -eu
cd "$(dirname "$0")/.."
tclsh tests/bisection.tcl build/tests/bisection build/char/tt/results.tcl
