# FA_X1

S = A ^ B ^ CI, CO = maj(A, B, CI). The cell is 25 sites wide, 40.32 um2, with the footprint fa.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 11.17 | 10.87 |
| B | input | | 11.02 | 10.75 |
| CI | input | | 9.77 | 9.54 |
| S | output | A ^ B ^ CI | | |
| CO | output | (A & B) | (CI & (A | B)) | | |

## S

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | B&CI | 269.3 | 325.7 | 110.2 | 89.4 | 18.69 |
| tt | A | !B&!CI | 239.8 | 354.5 | 100.0 | 112.3 | 17.70 |
| tt | A | !B&CI | 376.4 | 375.4 | 101.4 | 88.8 | 38.12 |
| tt | A | B&!CI | 375.8 | 371.4 | 100.2 | 91.4 | 38.02 |
| tt | B | A&CI | 275.2 | 315.3 | 110.6 | 88.5 | 17.86 |
| tt | B | !A&!CI | 234.0 | 353.3 | 99.7 | 111.2 | 17.06 |
| tt | B | !A&CI | 392.9 | 387.0 | 101.2 | 89.8 | 38.86 |
| tt | B | A&!CI | 367.9 | 375.8 | 100.6 | 91.1 | 37.60 |
| tt | CI | !A&!B | 234.2 | 355.4 | 101.0 | 111.3 | 17.41 |
| tt | CI | A&B | 270.2 | 303.0 | 110.4 | 90.5 | 16.88 |
| tt | CI | !A&B | 365.7 | 376.4 | 100.2 | 89.8 | 37.64 |
| tt | CI | A&!B | 360.2 | 365.9 | 100.6 | 88.6 | 36.94 |
| ss | A | B&CI | 408.4 | 476.4 | 171.2 | 145.9 | 15.23 |
| ss | A | !B&!CI | 341.0 | 550.6 | 155.3 | 182.7 | 14.64 |
| ss | A | !B&CI | 572.9 | 574.2 | 158.2 | 144.5 | 31.22 |
| ss | A | B&!CI | 572.0 | 569.2 | 156.3 | 148.9 | 31.17 |
| ss | B | A&CI | 410.7 | 460.9 | 172.3 | 144.5 | 14.59 |
| ss | B | !A&!CI | 331.9 | 539.1 | 155.0 | 180.5 | 14.09 |
| ss | B | !A&CI | 587.6 | 595.6 | 157.2 | 146.1 | 31.88 |
| ss | B | A&!CI | 560.6 | 568.5 | 156.2 | 148.2 | 30.82 |
| ss | CI | !A&!B | 334.6 | 533.3 | 156.8 | 180.3 | 14.32 |
| ss | CI | A&B | 395.5 | 441.0 | 171.5 | 147.5 | 13.74 |
| ss | CI | !A&B | 543.2 | 569.3 | 156.3 | 146.1 | 30.48 |
| ss | CI | A&!B | 534.9 | 553.0 | 156.2 | 144.5 | 29.84 |

A to S when B&CI over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 129.8 | 188.0 | 38.9 | 33.6 | 19.37 |
| tt | 215.6 | 17.32 | 269.3 | 325.7 | 110.2 | 89.4 | 18.69 |
| tt | 2500.0 | 300.00 | 1555.4 | 1559.0 | 1520.2 | 1064.6 | 25.76 |
| ss | 18.6 | 1.00 | 211.2 | 294.8 | 63.7 | 54.1 | 15.70 |
| ss | 215.6 | 17.32 | 408.4 | 476.4 | 171.2 | 145.9 | 15.23 |
| ss | 2500.0 | 300.00 | 2392.5 | 2354.6 | 2342.6 | 1771.3 | 16.90 |

## CO

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | any | 231.1 | 294.7 | 103.2 | 94.0 | 38.36 |
| tt | B | any | 237.1 | 312.2 | 103.0 | 93.6 | 39.36 |
| tt | CI | any | 227.0 | 286.7 | 104.1 | 93.0 | 37.64 |
| ss | A | any | 335.2 | 437.1 | 160.1 | 151.6 | 31.43 |
| ss | B | any | 342.8 | 454.6 | 160.1 | 151.8 | 31.88 |
| ss | CI | any | 322.1 | 412.9 | 160.4 | 150.6 | 30.48 |

A to CO over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 97.1 | 162.6 | 25.8 | 36.3 | 38.93 |
| tt | 215.6 | 17.32 | 231.1 | 294.7 | 103.2 | 94.0 | 38.36 |
| tt | 2500.0 | 300.00 | 1510.0 | 1443.6 | 1517.5 | 1067.2 | 44.96 |
| ss | 18.6 | 1.00 | 155.6 | 256.0 | 41.0 | 58.5 | 31.40 |
| ss | 215.6 | 17.32 | 335.2 | 437.1 | 160.1 | 151.6 | 31.43 |
| ss | 2500.0 | 300.00 | 2317.7 | 2209.9 | 2349.1 | 1781.7 | 33.17 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !A&!B&!CI | 316.1 |
| tt | !A&!B&CI | 309.3 |
| tt | !A&B&!CI | 291.9 |
| tt | !A&B&CI | 301.2 |
| tt | A&!B&!CI | 313.6 |
| tt | A&!B&CI | 305.5 |
| tt | A&B&!CI | 340.2 |
| tt | A&B&CI | 420.6 |
| ss | !A&!B&!CI | 1184.6 |
| ss | !A&!B&CI | 1595.6 |
| ss | !A&B&!CI | 1665.7 |
| ss | !A&B&CI | 1233.5 |
| ss | A&!B&!CI | 1778.6 |
| ss | A&!B&CI | 1320.4 |
| ss | A&B&!CI | 1422.8 |
| ss | A&B&CI | 1477.8 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
