# MAJ3_X1

Y = !maj(A, B, C). The cell is 6 sites wide, 9.68 um2, with the footprint maj3.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 5.07 | 4.85 |
| B | input | | 6.31 | 6.07 |
| C | input | | 3.21 | 3.10 |
| Y | output | !((A & B) | (C & (A | B))) | | |

## Y

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | !B&C | 246.1 | 162.0 | 221.3 | 103.5 | 8.34 |
| tt | A | B&!C | 243.6 | 159.3 | 213.7 | 107.6 | 8.08 |
| tt | B | !A&C | 262.1 | 162.4 | 220.4 | 104.5 | 8.24 |
| tt | B | A&!C | 234.8 | 166.6 | 212.7 | 111.9 | 7.34 |
| tt | C | !A&B | 243.8 | 157.3 | 214.7 | 116.3 | 6.31 |
| tt | C | A&!B | 234.4 | 160.5 | 215.9 | 111.7 | 5.96 |
| ss | A | !B&C | 354.8 | 222.7 | 338.6 | 154.9 | 6.86 |
| ss | A | B&!C | 351.1 | 218.9 | 327.1 | 159.7 | 6.65 |
| ss | B | !A&C | 371.5 | 223.9 | 338.8 | 156.0 | 6.88 |
| ss | B | A&!C | 338.2 | 222.0 | 324.6 | 161.1 | 6.11 |
| ss | C | !A&B | 341.3 | 207.8 | 327.0 | 164.8 | 5.13 |
| ss | C | A&!B | 326.8 | 212.4 | 327.3 | 158.7 | 4.86 |

A to Y when !B&C over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 63.1 | 34.1 | 53.0 | 19.8 | 8.36 |
| tt | 215.6 | 17.32 | 246.1 | 162.0 | 221.3 | 103.5 | 8.34 |
| tt | 2500.0 | 300.00 | 3014.8 | 1931.0 | 3077.8 | 1486.0 | 10.57 |
| ss | 18.6 | 1.00 | 95.5 | 50.9 | 81.9 | 32.4 | 6.92 |
| ss | 215.6 | 17.32 | 354.8 | 222.7 | 338.6 | 154.9 | 6.86 |
| ss | 2500.0 | 300.00 | 4356.6 | 2663.3 | 4742.2 | 2254.2 | 7.66 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !A&!B&!C | 85.1 |
| tt | !A&!B&C | 104.6 |
| tt | !A&B&!C | 118.2 |
| tt | !A&B&C | 209.3 |
| tt | A&!B&!C | 151.0 |
| tt | A&!B&C | 187.7 |
| tt | A&B&!C | 206.9 |
| tt | A&B&C | 181.2 |
| ss | !A&!B&!C | 123.2 |
| ss | !A&!B&C | 343.0 |
| ss | !A&B&!C | 326.1 |
| ss | !A&B&C | 773.4 |
| ss | A&!B&!C | 347.5 |
| ss | A&!B&C | 888.7 |
| ss | A&B&!C | 1012.5 |
| ss | A&B&C | 452.7 |

## Against the kit

FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.

| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |
|---|---|---|---|---|---|---|
| MAJ3_X1 | 9.68 | 20.28 | 181.9 | 208.2 | 8.38 | 37.59 |
| sg13g2_a21oi_1 | 9.07 | 12.33 | 108.8 | 126.5 | 6.63 | 24.39 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
