#!/bin/bash
# bracketed searches in ngspice's control language against their replay in Tcl
set -eu
cd "$(dirname "$0")/.."
tclsh tests/search.tcl build/tests/search
