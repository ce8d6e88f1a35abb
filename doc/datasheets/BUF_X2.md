# BUF_X2

Y = A. The cell is 5 sites wide, 8.06 um2, with the footprint buf.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 2.79 | 2.69 |
| Y | output | A | | |

## Y

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | any | 144.9 | 148.3 | 54.7 | 45.5 | 14.98 |
| ss | A | any | 201.1 | 205.6 | 82.5 | 69.1 | 11.86 |

A to Y over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 44.9 | 51.5 | 13.2 | 14.1 | 14.61 |
| tt | 215.6 | 17.32 | 144.9 | 148.3 | 54.7 | 45.5 | 14.98 |
| tt | 2500.0 | 300.00 | 878.0 | 754.5 | 765.7 | 544.4 | 29.24 |
| ss | 18.6 | 1.00 | 68.7 | 77.7 | 21.0 | 22.5 | 11.84 |
| ss | 215.6 | 17.32 | 201.1 | 205.6 | 82.5 | 69.1 | 11.86 |
| ss | 2500.0 | 300.00 | 1316.3 | 1165.0 | 1180.3 | 893.1 | 16.97 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !A | 160.5 |
| tt | A | 125.3 |
| ss | !A | 864.6 |
| ss | A | 594.0 |

## Against the kit

FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.

| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |
|---|---|---|---|---|---|---|
| BUF_X2 | 8.06 | 11.16 | 34.2 | 73.7 | 15.16 | 31.23 |
| sg13g2_buf_2 | 9.07 | 12.14 | 33.6 | 78.6 | 19.61 | 37.09 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
