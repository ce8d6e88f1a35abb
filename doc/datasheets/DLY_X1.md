# DLY_X1

Y = A after about 0.44 ns in its chain. The cell is 6 sites wide, 9.68 um2, with the footprint dly.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 6.82 | 6.44 |
| Y | output | A | | |

## Y

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | any | 489.5 | 503.3 | 315.5 | 194.7 | 24.50 |
| ss | A | any | 748.8 | 755.5 | 485.4 | 339.7 | 19.21 |

A to Y over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 207.8 | 274.4 | 61.4 | 53.7 | 24.44 |
| tt | 215.6 | 17.32 | 489.5 | 503.3 | 315.5 | 194.7 | 24.50 |
| tt | 2500.0 | 300.00 | 4040.5 | 3036.5 | 4862.1 | 2697.3 | 33.99 |
| ss | 18.6 | 1.00 | 342.8 | 421.8 | 98.3 | 88.4 | 19.05 |
| ss | 215.6 | 17.32 | 748.8 | 755.5 | 485.4 | 339.7 | 19.21 |
| ss | 2500.0 | 300.00 | 6284.8 | 4804.1 | 7442.8 | 4863.2 | 22.58 |

## In its chain

In the delay line of PVTMON8 each DLY_X1 drives the next one, one XOR2_X1 input and 3.36 um of Metal2 (0.26 fF by the area and perimeter capacitance of the kit's Magic extraction rules). The load is DLY_X1 A and XOR2_X1 A and 0.26 fF of wire, and each edge is fed with the slew that the same edge of the previous DLY_X1 gives into that load.

| Corner | Load (fF) | Rise slew (ps) | Fall slew (ps) | Rise delay (ps) | Fall delay (ps) | Rise over fall |
|---|---|---|---|---|---|---|
| tt | 12.43 | 239.3 | 153.7 | 433.9 | 437.3 | 0.992 |
| ss | 11.88 | 357.2 | 258.1 | 690.2 | 694.6 | 0.994 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !A | 413.7 |
| tt | A | 306.6 |
| ss | !A | 1356.5 |
| ss | A | 1335.6 |

## Against the kit

FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.

| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |
|---|---|---|---|---|---|---|
| DLY_X1 | 9.68 | 27.28 | 379.3 | 640.7 | 24.73 | 64.02 |
| sg13g2_dlygate4sd3_1 | 16.33 | 9.00 | 62.6 | 404.9 | 42.82 | 55.78 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
