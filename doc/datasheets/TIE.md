# TIE

HI = 1, LO = 0. The cell is 2 sites wide, 3.23 um2, with the footprint tie.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| HI | output | 1 | | |
| LO | output | 0 | | |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | any | 9.6 |
| ss | any | 2.1 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
