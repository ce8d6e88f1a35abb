# HA_X1

S = A ^ B, CO = A & B. The cell is 10 sites wide, 16.13 um2, with the footprint ha.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 2.10 | 2.01 |
| B | input | | 2.23 | 2.14 |
| S | output | A ^ B | | |
| CO | output | A & B | | |

## S

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

The S tables are taken with CO at 1 fF, and a load on CO slows S, which the Liberty cannot show.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | !B | 276.9 | 277.1 | 196.3 | 94.3 | 11.79 |
| tt | A | B | 339.5 | 231.7 | 196.4 | 72.1 | 18.25 |
| tt | B | !A | 273.0 | 282.7 | 196.3 | 94.4 | 10.94 |
| tt | B | A | 350.5 | 234.5 | 196.4 | 72.1 | 19.05 |
| ss | A | !B | 407.0 | 416.6 | 305.9 | 154.0 | 9.50 |
| ss | A | B | 496.0 | 343.2 | 305.8 | 118.9 | 14.64 |
| ss | B | !A | 403.3 | 413.8 | 305.7 | 153.7 | 8.79 |
| ss | B | A | 510.6 | 351.3 | 305.7 | 119.5 | 15.33 |

A to S when !B over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 80.4 | 146.9 | 33.7 | 38.4 | 11.59 |
| tt | 215.6 | 17.32 | 276.9 | 277.1 | 196.3 | 94.3 | 11.79 |
| tt | 2500.0 | 300.00 | 2555.7 | 1433.5 | 3029.1 | 1071.6 | 15.70 |
| ss | 18.6 | 1.00 | 127.5 | 237.4 | 53.1 | 62.2 | 9.40 |
| ss | 215.6 | 17.32 | 407.0 | 416.6 | 305.9 | 154.0 | 9.50 |
| ss | 2500.0 | 300.00 | 4028.1 | 2225.3 | 4703.3 | 1783.5 | 10.55 |

## CO

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | any | 213.6 | 224.2 | 123.7 | 89.7 | 17.99 |
| tt | B | any | 216.9 | 235.4 | 123.3 | 90.2 | 18.83 |
| ss | A | any | 308.8 | 316.1 | 189.2 | 146.3 | 14.43 |
| ss | B | any | 317.4 | 331.2 | 189.1 | 147.5 | 15.16 |

A to CO over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 83.8 | 91.5 | 40.0 | 33.7 | 18.08 |
| tt | 215.6 | 17.32 | 213.6 | 224.2 | 123.7 | 89.7 | 17.99 |
| tt | 2500.0 | 300.00 | 1414.0 | 1357.8 | 1540.0 | 1079.4 | 28.67 |
| ss | 18.6 | 1.00 | 134.3 | 144.5 | 61.6 | 54.5 | 14.62 |
| ss | 215.6 | 17.32 | 308.8 | 316.1 | 189.2 | 146.3 | 14.43 |
| ss | 2500.0 | 300.00 | 2199.7 | 2113.8 | 2377.9 | 1793.2 | 19.48 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !A&!B | 151.2 |
| tt | !A&B | 171.6 |
| tt | A&!B | 155.7 |
| tt | A&B | 176.3 |
| ss | !A&!B | 968.5 |
| ss | !A&B | 755.7 |
| ss | A&!B | 788.1 |
| ss | A&B | 765.6 |

## Against the kit

FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.

| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |
|---|---|---|---|---|---|---|
| HA_X1 S | 16.13 | 8.38 | 85.8 | 182.6 | 11.70 | 23.77 |
| sg13g2_xor2_1 | 14.52 | 19.59 | 128.1 | 192.4 | 14.83 | 43.04 |
| HA_X1 CO | 16.13 | 8.38 | 67.9 | 133.4 | 18.06 | 30.13 |
| sg13g2_and2_1 | 9.07 | 11.38 | 51.0 | 97.6 | 11.63 | 28.02 |

The kit needs sg13g2_xor2_1 and sg13g2_and2_1 together, 23.59 um2, for what HA_X1 does in 16.13 um2.

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
