#!/bin/bash
# side states ranked inside one ngspice session, on kit cells; needs make models
set -eu
cd "$(dirname "$0")/.."
tclsh tests/session.tcl build/tests/session
