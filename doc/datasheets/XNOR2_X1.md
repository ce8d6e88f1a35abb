# XNOR2_X1

Y = !(A ^ B). The cell is 7 sites wide, 11.29 um2, with the footprint xnor2.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 5.26 | 5.11 |
| B | input | | 5.38 | 5.18 |
| Y | output | !(A ^ B) | | |

## Y

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | !B | 230.2 | 160.7 | 206.8 | 112.6 | 6.54 |
| tt | A | B | 204.5 | 196.1 | 151.7 | 91.5 | 14.94 |
| tt | B | !A | 234.3 | 156.3 | 207.8 | 110.6 | 4.93 |
| tt | B | A | 209.7 | 210.7 | 151.2 | 94.8 | 17.28 |
| ss | A | !B | 331.1 | 212.8 | 315.2 | 160.6 | 5.44 |
| ss | A | B | 303.3 | 282.9 | 235.9 | 149.6 | 11.91 |
| ss | B | !A | 326.9 | 206.4 | 315.3 | 156.0 | 4.04 |
| ss | B | A | 312.4 | 299.0 | 236.1 | 154.4 | 13.81 |

A to Y when !B over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 49.1 | 27.3 | 38.8 | 20.0 | 6.53 |
| tt | 215.6 | 17.32 | 230.2 | 160.7 | 206.8 | 112.6 | 6.54 |
| tt | 2500.0 | 300.00 | 2997.8 | 2019.5 | 3061.1 | 1528.6 | 9.09 |
| ss | 18.6 | 1.00 | 74.8 | 40.2 | 61.1 | 33.1 | 5.51 |
| ss | 215.6 | 17.32 | 331.1 | 212.8 | 315.2 | 160.6 | 5.44 |
| ss | 2500.0 | 300.00 | 4331.4 | 2701.3 | 4715.0 | 2268.9 | 6.45 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !A&!B | 131.8 |
| tt | !A&B | 218.4 |
| tt | A&!B | 164.1 |
| tt | A&B | 161.1 |
| ss | !A&!B | 383.7 |
| ss | !A&B | 827.1 |
| ss | A&!B | 921.0 |
| ss | A&B | 697.0 |

## Against the kit

FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.

| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |
|---|---|---|---|---|---|---|
| XNOR2_X1 | 11.29 | 21.04 | 183.5 | 203.8 | 6.62 | 36.92 |
| sg13g2_xnor2_1 | 14.52 | 20.03 | 166.0 | 190.9 | 8.13 | 36.98 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
