# XOR2_X1

Y = A ^ B. The cell is 7 sites wide, 11.29 um2, with the footprint xor2.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 5.35 | 5.18 |
| B | input | | 5.28 | 5.08 |
| Y | output | A ^ B | | |

## Y

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | !B | 249.8 | 198.8 | 202.1 | 84.5 | 14.50 |
| tt | A | B | 244.7 | 154.7 | 216.1 | 103.5 | 6.42 |
| tt | B | !A | 262.8 | 194.9 | 211.5 | 84.1 | 16.66 |
| tt | B | A | 232.8 | 156.7 | 207.7 | 110.6 | 4.88 |
| ss | A | !B | 374.3 | 286.5 | 315.4 | 135.5 | 11.55 |
| ss | A | B | 342.8 | 212.3 | 329.5 | 152.5 | 5.26 |
| ss | B | !A | 391.6 | 288.3 | 329.5 | 135.8 | 13.47 |
| ss | B | A | 324.6 | 207.4 | 315.3 | 155.8 | 3.99 |

A to Y when !B over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 72.6 | 86.8 | 39.0 | 27.5 | 15.21 |
| tt | 215.6 | 17.32 | 249.8 | 198.8 | 202.1 | 84.5 | 14.50 |
| tt | 2500.0 | 300.00 | 2454.1 | 1194.0 | 3032.4 | 1069.7 | 26.88 |
| ss | 18.6 | 1.00 | 112.6 | 136.2 | 61.2 | 43.9 | 12.42 |
| ss | 215.6 | 17.32 | 374.3 | 286.5 | 315.4 | 135.5 | 11.55 |
| ss | 2500.0 | 300.00 | 3841.1 | 1865.0 | 4715.8 | 1782.8 | 15.54 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !A&!B | 118.7 |
| tt | !A&B | 123.5 |
| tt | A&!B | 177.9 |
| tt | A&B | 216.8 |
| ss | !A&!B | 896.4 |
| ss | !A&B | 755.9 |
| ss | A&!B | 662.0 |
| ss | A&B | 962.4 |

## Against the kit

FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.

| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |
|---|---|---|---|---|---|---|
| XOR2_X1 | 11.29 | 21.40 | 170.5 | 230.5 | 14.39 | 45.21 |
| sg13g2_xor2_1 | 14.52 | 19.59 | 128.1 | 192.4 | 14.83 | 43.04 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
