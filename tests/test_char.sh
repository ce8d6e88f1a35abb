#!/bin/bash
# tests/char.tcl on the Tcl procs of scripts/char and the cases in tests/cases/char, without ngspice
set -u
tclsh tests/char.tcl
