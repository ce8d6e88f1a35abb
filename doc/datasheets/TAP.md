# TAP

Well and substrate ties. The cell is 2 sites wide, 3.23 um2, with the footprint tap.

| Corner | Leakage between VDD and VSS (pW) |
|---|---|
| tt | 0 |
| ss | 0 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
