# FA_X1

S = A ^ B ^ CI, CO = maj(A, B, CI). The cell is 25 sites wide, 40.32 um2, with the footprint fa.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 11.19 | 10.87 |
| B | input | | 11.03 | 10.74 |
| CI | input | | 9.78 | 9.54 |
| S | output | A ^ B ^ CI | | |
| CO | output | (A & B) | (CI & (A | B)) | | |

## S

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | B&CI | 269.3 | 325.7 | 110.2 | 89.4 | 18.76 |
| tt | A | !B&!CI | 239.8 | 355.2 | 100.0 | 112.4 | 17.74 |
| tt | A | !B&CI | 376.6 | 375.4 | 101.4 | 88.8 | 38.18 |
| tt | A | B&!CI | 376.2 | 371.4 | 100.2 | 91.4 | 38.08 |
| tt | B | A&CI | 275.2 | 315.3 | 110.6 | 88.5 | 17.90 |
| tt | B | !A&!CI | 234.0 | 353.8 | 99.7 | 111.3 | 17.10 |
| tt | B | !A&CI | 392.9 | 387.0 | 101.2 | 89.8 | 38.92 |
| tt | B | A&!CI | 368.2 | 375.8 | 100.6 | 91.1 | 37.65 |
| tt | CI | !A&!B | 234.2 | 355.8 | 101.0 | 111.4 | 17.46 |
| tt | CI | A&B | 270.2 | 303.0 | 110.4 | 90.5 | 16.91 |
| tt | CI | !A&B | 365.9 | 376.4 | 100.2 | 89.8 | 37.71 |
| tt | CI | A&!B | 360.4 | 365.9 | 100.7 | 88.6 | 37.00 |
| ss | A | B&CI | 408.4 | 476.4 | 171.2 | 145.9 | 15.30 |
| ss | A | !B&!CI | 341.0 | 551.7 | 155.3 | 182.7 | 14.70 |
| ss | A | !B&CI | 573.4 | 574.2 | 158.2 | 144.5 | 31.32 |
| ss | A | B&!CI | 572.5 | 569.2 | 156.3 | 148.9 | 31.27 |
| ss | B | A&CI | 410.7 | 460.9 | 172.3 | 144.5 | 14.63 |
| ss | B | !A&!CI | 331.9 | 540.0 | 155.0 | 180.8 | 14.15 |
| ss | B | !A&CI | 587.8 | 595.6 | 157.2 | 146.1 | 31.94 |
| ss | B | A&!CI | 561.2 | 568.5 | 156.2 | 148.2 | 30.89 |
| ss | CI | !A&!B | 334.6 | 533.9 | 156.8 | 180.5 | 14.37 |
| ss | CI | A&B | 395.5 | 441.1 | 171.5 | 147.5 | 13.77 |
| ss | CI | !A&B | 543.5 | 569.3 | 156.3 | 146.1 | 30.54 |
| ss | CI | A&!B | 535.4 | 553.0 | 156.2 | 144.5 | 29.89 |

A to S when B&CI over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 129.8 | 188.1 | 38.9 | 33.6 | 19.44 |
| tt | 215.6 | 17.32 | 269.3 | 325.7 | 110.2 | 89.4 | 18.76 |
| tt | 2500.0 | 300.00 | 1555.4 | 1557.7 | 1520.2 | 1066.2 | 26.06 |
| ss | 18.6 | 1.00 | 211.2 | 294.8 | 63.7 | 54.1 | 15.70 |
| ss | 215.6 | 17.32 | 408.4 | 476.4 | 171.2 | 145.9 | 15.30 |
| ss | 2500.0 | 300.00 | 2392.5 | 2358.3 | 2342.6 | 1771.9 | 17.06 |

## CO

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | any | 231.1 | 294.8 | 103.2 | 94.0 | 38.41 |
| tt | B | any | 237.1 | 312.3 | 103.0 | 93.6 | 39.40 |
| tt | CI | any | 227.0 | 286.8 | 104.1 | 93.0 | 37.71 |
| ss | A | any | 335.2 | 437.3 | 160.1 | 151.6 | 31.52 |
| ss | B | any | 342.8 | 454.7 | 160.1 | 151.8 | 31.94 |
| ss | CI | any | 322.1 | 413.0 | 160.4 | 150.7 | 30.54 |

A to CO over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 97.1 | 162.7 | 25.8 | 36.3 | 39.02 |
| tt | 215.6 | 17.32 | 231.1 | 294.8 | 103.2 | 94.0 | 38.41 |
| tt | 2500.0 | 300.00 | 1510.0 | 1443.7 | 1517.5 | 1067.1 | 45.02 |
| ss | 18.6 | 1.00 | 155.6 | 256.1 | 41.0 | 58.5 | 31.40 |
| ss | 215.6 | 17.32 | 335.2 | 437.3 | 160.1 | 151.6 | 31.52 |
| ss | 2500.0 | 300.00 | 2317.7 | 2210.1 | 2349.1 | 1781.7 | 33.23 |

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
