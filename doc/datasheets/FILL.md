# FILL

Rails and NWell for the gaps between cells. The cell is 1 site wide, 1.61 um2, with the footprint fill.

| Corner | Leakage between VDD and VSS (pW) |
|---|---|
| tt | 0 |
| ss | 0 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
