# CMP42_X1

X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), COUT = maj(X1, X2, X3). The cell is 49 sites wide, 79.03 um2, with the footprint cmp42.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| X1 | input | | 11.20 | 10.89 |
| X2 | input | | 11.02 | 10.49 |
| X3 | input | | 9.78 | 9.55 |
| X4 | input | | 11.03 | 10.76 |
| CIN | input | | 9.82 | 9.58 |
| SUM | output | X1 ^ X2 ^ X3 ^ X4 ^ CIN | | |
| CARRY | output | ((X1 ^ X2 ^ X3) & X4) | (CIN & ((X1 ^ X2 ^ X3) | X4)) | | |
| COUT | output | (X1 & X2) | (X3 & (X1 | X2)) | | |

## SUM

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | X1 | (!X2&!X3&!X4&!CIN) | (!X2&X3&!X4&CIN) | (!X2&X3&X4&!CIN) | (X2&!X3&!X4&CIN) | (X2&!X3&X4&!CIN) | (X2&X3&!X4&!CIN) | (X2&X3&X4&CIN) | 687.0 | 675.5 | 100.2 | 88.8 | 89.89 |
| tt | X1 | !X2&!X3&X4&CIN | 443.7 | 603.4 | 110.1 | 89.9 | 53.20 |
| tt | X1 | (!X2&!X3&!X4&CIN) | (!X2&X3&!X4&!CIN) | (!X2&X3&X4&CIN) | (X2&!X3&!X4&!CIN) | (X2&!X3&X4&CIN) | (X2&X3&!X4&CIN) | (X2&X3&X4&!CIN) | 659.0 | 683.2 | 101.4 | 114.2 | 72.74 |
| tt | X1 | !X2&!X3&X4&!CIN | 658.0 | 542.5 | 100.2 | 91.3 | 69.85 |
| tt | X2 | (!X1&!X3&X4&CIN) | (!X1&X3&!X4&CIN) | (!X1&X3&X4&!CIN) | (X1&!X3&!X4&CIN) | (X1&!X3&X4&!CIN) | (X1&X3&!X4&!CIN) | (X1&X3&X4&CIN) | 698.5 | 691.9 | 100.2 | 88.7 | 90.69 |
| tt | X2 | !X1&!X3&!X4&!CIN | 399.6 | 645.8 | 100.0 | 112.6 | 51.75 |
| tt | X2 | (!X1&!X3&!X4&CIN) | (!X1&!X3&X4&!CIN) | (!X1&X3&!X4&!CIN) | (!X1&X3&X4&CIN) | (X1&!X3&!X4&!CIN) | (X1&X3&!X4&CIN) | (X1&X3&X4&!CIN) | 656.6 | 694.6 | 100.2 | 114.2 | 72.73 |
| tt | X2 | X1&!X3&X4&CIN | 563.6 | 626.3 | 109.6 | 89.8 | 73.45 |
| tt | X3 | (!X1&!X2&!X4&!CIN) | (!X1&!X2&X4&CIN) | (!X1&X2&!X4&CIN) | (!X1&X2&X4&!CIN) | (X1&!X2&!X4&CIN) | (X1&!X2&X4&!CIN) | (X1&X2&!X4&!CIN) | 687.9 | 665.0 | 100.2 | 88.7 | 89.50 |
| tt | X3 | X1&X2&X4&CIN | 472.7 | 552.8 | 110.2 | 89.6 | 52.35 |
| tt | X3 | (!X1&!X2&!X4&CIN) | (!X1&!X2&X4&!CIN) | (!X1&X2&!X4&!CIN) | (!X1&X2&X4&CIN) | (X1&!X2&!X4&!CIN) | (X1&X2&!X4&CIN) | (X1&X2&X4&!CIN) | 658.7 | 684.1 | 100.2 | 114.2 | 72.46 |
| tt | X3 | X1&!X2&X4&CIN | 556.1 | 616.7 | 109.3 | 89.9 | 72.84 |
| tt | X4 | (!X1&!X2&X3&CIN) | (!X1&X2&!X3&CIN) | (!X1&X2&X3&!CIN) | (X1&!X2&!X3&CIN) | (X1&!X2&X3&!CIN) | (X1&X2&!X3&!CIN) | (X1&X2&X3&CIN) | 275.4 | 353.4 | 111.0 | 111.5 | 19.18 |
| tt | X4 | !X1&!X2&!X3&!CIN | 234.0 | 353.4 | 99.8 | 111.5 | 17.06 |
| tt | X4 | (!X1&!X2&!X3&CIN) | (!X1&X2&!X3&!CIN) | (!X1&X2&X3&CIN) | (X1&!X2&!X3&!CIN) | (X1&!X2&X3&CIN) | (X1&X2&!X3&CIN) | (X1&X2&X3&!CIN) | 392.9 | 388.5 | 101.3 | 90.1 | 38.86 |
| tt | X4 | !X1&!X2&X3&!CIN | 369.6 | 375.7 | 100.9 | 91.2 | 37.42 |
| tt | CIN | (!X1&!X2&!X3&!X4) | (!X1&X2&!X3&X4) | (!X1&X2&X3&!X4) | (X1&!X2&!X3&X4) | (X1&!X2&X3&!X4) | (X1&X2&!X3&!X4) | (X1&X2&X3&X4) | 270.0 | 355.1 | 110.6 | 111.5 | 15.77 |
| tt | CIN | !X1&!X2&X3&X4 | 270.0 | 302.6 | 110.6 | 90.6 | 16.95 |
| tt | CIN | (!X1&!X2&!X3&X4) | (!X1&X2&!X3&!X4) | (!X1&X2&X3&X4) | (X1&!X2&!X3&!X4) | (X1&!X2&X3&X4) | (X1&X2&!X3&X4) | (X1&X2&X3&!X4) | 365.4 | 378.4 | 100.2 | 89.9 | 37.67 |
| tt | CIN | !X1&!X2&X3&!X4 | 362.0 | 365.6 | 101.0 | 88.8 | 36.78 |
| ss | X1 | (!X2&!X3&!X4&!CIN) | (!X2&X3&!X4&CIN) | (!X2&X3&X4&!CIN) | (X2&!X3&!X4&CIN) | (X2&!X3&X4&!CIN) | (X2&X3&!X4&!CIN) | (X2&X3&X4&CIN) | 1075.7 | 1060.2 | 155.9 | 144.6 | 72.81 |
| ss | X1 | !X2&!X3&X4&CIN | 675.4 | 947.3 | 172.1 | 146.1 | 42.93 |
| ss | X1 | (!X2&!X3&!X4&CIN) | (!X2&!X3&X4&!CIN) | (!X2&X3&!X4&!CIN) | (!X2&X3&X4&CIN) | (X2&!X3&!X4&!CIN) | (X2&X3&!X4&CIN) | (X2&X3&X4&!CIN) | 1041.8 | 1069.3 | 155.6 | 184.5 | 58.44 |
| ss | X1 | X2&!X3&X4&CIN | 894.3 | 967.6 | 171.4 | 146.2 | 59.82 |
| ss | X2 | (!X1&!X3&!X4&!CIN) | (!X1&X3&!X4&CIN) | (!X1&X3&X4&!CIN) | (X1&!X3&!X4&CIN) | (X1&!X3&X4&!CIN) | (X1&X3&!X4&!CIN) | (X1&X3&X4&CIN) | 1097.3 | 1074.6 | 155.5 | 144.9 | 73.53 |
| ss | X2 | !X1&!X3&X4&CIN | 666.2 | 935.7 | 171.9 | 146.0 | 42.38 |
| ss | X2 | (!X1&!X3&!X4&CIN) | (!X1&!X3&X4&!CIN) | (!X1&X3&!X4&!CIN) | (!X1&X3&X4&CIN) | (X1&!X3&!X4&!CIN) | (X1&X3&!X4&CIN) | (X1&X3&X4&!CIN) | 1030.1 | 1090.3 | 156.5 | 185.2 | 58.75 |
| ss | X2 | X1&!X3&X4&CIN | 882.9 | 967.1 | 171.1 | 146.2 | 59.42 |
| ss | X3 | (!X1&!X2&!X4&!CIN) | (!X1&!X2&X4&CIN) | (!X1&X2&!X4&CIN) | (!X1&X2&X4&!CIN) | (X1&!X2&!X4&CIN) | (X1&!X2&X4&!CIN) | (X1&X2&!X4&!CIN) | 1071.0 | 1030.7 | 155.4 | 144.6 | 72.09 |
| ss | X3 | X1&X2&X4&CIN | 727.8 | 838.6 | 172.2 | 146.2 | 42.10 |
| ss | X3 | (!X1&!X2&!X4&CIN) | (!X1&!X2&X4&!CIN) | (!X1&X2&!X4&!CIN) | (!X1&X2&X4&CIN) | (X1&!X2&!X4&!CIN) | (X1&X2&!X4&CIN) | (X1&X2&X4&!CIN) | 1024.0 | 1064.0 | 156.2 | 185.1 | 58.19 |
| ss | X3 | X1&!X2&X4&CIN | 857.1 | 952.1 | 171.2 | 145.9 | 58.46 |
| ss | X4 | (!X1&!X2&X3&CIN) | (!X1&X2&!X3&CIN) | (!X1&X2&X3&!CIN) | (X1&!X2&!X3&CIN) | (X1&!X2&X3&!CIN) | (X1&X2&!X3&!CIN) | (X1&X2&X3&CIN) | 411.3 | 539.5 | 173.0 | 181.0 | 15.47 |
| ss | X4 | !X1&!X2&!X3&!CIN | 331.8 | 539.5 | 155.1 | 181.0 | 14.11 |
| ss | X4 | (!X1&!X2&!X3&CIN) | (!X1&X2&!X3&!CIN) | (!X1&X2&X3&CIN) | (X1&!X2&!X3&!CIN) | (X1&!X2&X3&CIN) | (X1&X2&!X3&CIN) | (X1&X2&X3&!CIN) | 587.8 | 598.3 | 157.2 | 146.4 | 31.90 |
| ss | X4 | !X1&!X2&X3&!CIN | 563.5 | 568.6 | 156.6 | 148.4 | 30.71 |
| ss | CIN | (!X1&!X2&!X3&!X4) | (!X1&X2&!X3&X4) | (!X1&X2&X3&!X4) | (X1&!X2&!X3&X4) | (X1&!X2&X3&!X4) | (X1&X2&!X3&!X4) | (X1&X2&X3&X4) | 395.0 | 532.9 | 172.1 | 180.7 | 12.67 |
| ss | CIN | !X1&!X2&X3&X4 | 395.0 | 440.3 | 172.1 | 147.7 | 13.79 |
| ss | CIN | (!X1&!X2&!X3&X4) | (!X1&X2&!X3&!X4) | (!X1&X2&X3&X4) | (X1&!X2&!X3&!X4) | (X1&!X2&X3&X4) | (X1&X2&!X3&X4) | (X1&X2&X3&!X4) | 542.6 | 572.3 | 156.3 | 146.4 | 30.51 |
| ss | CIN | !X1&!X2&X3&!X4 | 537.6 | 552.4 | 156.9 | 144.7 | 29.77 |

X1 to SUM when (!X2&!X3&!X4&!CIN) | (!X2&X3&!X4&CIN) | (!X2&X3&X4&!CIN) | (X2&!X3&!X4&CIN) | (X2&!X3&X4&!CIN) | (X2&X3&!X4&!CIN) | (X2&X3&X4&CIN) over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 565.8 | 554.9 | 25.0 | 32.9 | 89.83 |
| tt | 215.6 | 17.32 | 687.0 | 675.5 | 100.2 | 88.8 | 89.89 |
| tt | 2500.0 | 300.00 | 1928.6 | 1868.1 | 1514.2 | 1064.3 | 82.08 |
| ss | 18.6 | 1.00 | 910.2 | 893.2 | 39.7 | 53.1 | 72.18 |
| ss | 215.6 | 17.32 | 1075.7 | 1060.2 | 155.9 | 144.6 | 72.81 |
| ss | 2500.0 | 300.00 | 3015.4 | 2882.9 | 2345.0 | 1772.9 | 62.35 |

## CARRY

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | X1 | (!X2&!X3&X4&!CIN) | (X2&X3&!X4&CIN) | (X2&X3&X4&!CIN) | 427.3 | 576.0 | 102.9 | 93.3 | 68.81 |
| tt | X1 | !X2&!X3&!X4&CIN | 398.2 | 576.2 | 102.3 | 93.8 | 69.73 |
| tt | X1 | (!X2&X3&!X4&CIN) | (!X2&X3&X4&!CIN) | (X2&!X3&X4&!CIN) | 533.5 | 602.0 | 102.8 | 93.5 | 90.42 |
| tt | X1 | X2&!X3&!X4&CIN | 531.2 | 596.4 | 102.2 | 93.6 | 90.06 |
| tt | X2 | (!X1&!X3&X4&!CIN) | (X1&X3&!X4&CIN) | (X1&X3&X4&!CIN) | 433.2 | 574.7 | 102.8 | 93.4 | 70.15 |
| tt | X2 | !X1&!X3&!X4&CIN | 392.5 | 575.0 | 102.4 | 93.8 | 69.08 |
| tt | X2 | (!X1&X3&!X4&CIN) | (!X1&X3&X4&!CIN) | (X1&!X3&X4&!CIN) | 549.9 | 613.5 | 102.9 | 93.5 | 91.15 |
| tt | X2 | X1&!X3&!X4&CIN | 523.2 | 600.8 | 102.5 | 93.9 | 89.64 |
| tt | X3 | (!X1&!X2&!X4&CIN) | (!X1&!X2&X4&!CIN) | (X1&X2&X4&!CIN) | 428.3 | 577.0 | 102.9 | 93.7 | 69.19 |
| tt | X3 | X1&X2&!X4&CIN | 427.8 | 525.7 | 102.5 | 93.6 | 68.87 |
| tt | X3 | (!X1&X2&!X4&CIN) | (!X1&X2&X4&!CIN) | (X1&!X2&X4&!CIN) | 523.0 | 603.0 | 102.9 | 93.5 | 89.94 |
| tt | X3 | X1&!X2&!X4&CIN | 515.6 | 591.3 | 102.3 | 93.9 | 88.98 |
| tt | X4 | (!X1&!X2&!X3&CIN) | (!X1&X2&!X3&!CIN) | (!X1&X2&X3&CIN) | (X1&!X2&!X3&!CIN) | (X1&!X2&X3&CIN) | (X1&X2&!X3&CIN) | (X1&X2&X3&!CIN) | 237.2 | 312.3 | 103.0 | 93.5 | 37.23 |
| tt | X4 | !X1&!X2&X3&!CIN | 237.2 | 287.2 | 103.0 | 95.1 | 37.42 |
| tt | CIN | (!X1&!X2&!X3&X4) | (!X1&X2&!X3&!X4) | (!X1&X2&X3&X4) | (X1&!X2&!X3&!X4) | (X1&!X2&X3&X4) | (X1&X2&!X3&X4) | (X1&X2&X3&!X4) | 227.0 | 286.4 | 104.1 | 93.0 | 37.67 |
| tt | CIN | !X1&!X2&X3&!X4 | 224.7 | 281.6 | 102.7 | 95.7 | 36.78 |
| ss | X1 | (!X2&!X3&X4&!CIN) | (X2&X3&!X4&CIN) | (X2&X3&X4&!CIN) | 664.0 | 907.1 | 159.8 | 151.2 | 55.41 |
| ss | X1 | !X2&!X3&!X4&CIN | 596.9 | 906.8 | 159.7 | 152.0 | 56.40 |
| ss | X1 | (!X2&X3&!X4&CIN) | (!X2&X3&X4&!CIN) | (X2&!X3&X4&!CIN) | 827.9 | 936.7 | 159.3 | 151.2 | 73.30 |
| ss | X1 | X2&!X3&!X4&CIN | 824.2 | 929.2 | 159.2 | 152.3 | 73.05 |
| ss | X2 | (!X1&!X3&!X4&CIN) | (X1&X3&!X4&CIN) | (X1&X3&X4&!CIN) | 666.2 | 895.1 | 159.4 | 151.4 | 56.66 |
| ss | X2 | !X1&!X3&X4&!CIN | 588.8 | 895.5 | 159.5 | 150.7 | 55.94 |
| ss | X2 | (!X1&X3&!X4&CIN) | (!X1&X3&X4&!CIN) | (X1&!X3&X4&!CIN) | 842.3 | 958.1 | 160.4 | 151.6 | 73.93 |
| ss | X2 | X1&!X3&!X4&CIN | 812.7 | 928.6 | 159.7 | 152.3 | 72.65 |
| ss | X3 | (!X1&!X2&!X4&CIN) | (!X1&!X2&X4&!CIN) | (X1&X2&!X4&CIN) | 650.5 | 889.5 | 159.7 | 150.8 | 55.04 |
| ss | X3 | X1&X2&X4&!CIN | 651.1 | 797.7 | 160.4 | 151.3 | 55.56 |
| ss | X3 | (!X1&X2&!X4&CIN) | (!X1&X2&X4&!CIN) | (X1&!X2&X4&!CIN) | 798.4 | 931.8 | 159.6 | 151.6 | 72.48 |
| ss | X3 | X1&!X2&!X4&CIN | 786.9 | 913.9 | 159.8 | 151.7 | 71.62 |
| ss | X4 | (!X1&!X2&!X3&CIN) | (!X1&X2&!X3&!CIN) | (!X1&X2&X3&CIN) | (X1&!X2&!X3&!CIN) | (X1&!X2&X3&CIN) | (X1&X2&!X3&CIN) | (X1&X2&X3&!CIN) | 342.9 | 454.9 | 160.1 | 151.6 | 31.90 |
| ss | X4 | !X1&!X2&X3&!CIN | 337.2 | 426.5 | 160.1 | 154.3 | 30.71 |
| ss | CIN | (!X1&!X2&!X3&X4) | (!X1&!X2&X3&!X4) | (!X1&X2&!X3&!X4) | (!X1&X2&X3&X4) | (X1&!X2&!X3&!X4) | (X1&!X2&X3&X4) | (X1&X2&!X3&X4) | 322.1 | 412.2 | 160.4 | 150.6 | 30.51 |
| ss | CIN | X1&X2&X3&!X4 | 317.7 | 406.2 | 158.6 | 154.1 | 29.77 |

X1 to CARRY when (!X2&!X3&X4&!CIN) | (X2&X3&!X4&CIN) | (X2&X3&X4&!CIN) over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 303.6 | 459.5 | 26.5 | 35.8 | 69.01 |
| tt | 215.6 | 17.32 | 427.3 | 576.0 | 102.9 | 93.3 | 68.81 |
| tt | 2500.0 | 300.00 | 1678.9 | 1770.3 | 1513.7 | 1060.1 | 78.97 |
| ss | 18.6 | 1.00 | 493.1 | 739.3 | 42.1 | 57.6 | 55.44 |
| ss | 215.6 | 17.32 | 664.0 | 907.1 | 159.8 | 151.2 | 55.41 |
| ss | 2500.0 | 300.00 | 2610.8 | 2722.5 | 2349.1 | 1768.7 | 59.81 |

## COUT

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | X1 | (!X2&X3&!X4&!CIN) | (!X2&X3&!X4&CIN) | (!X2&X3&X4&!CIN) | (!X2&X3&X4&CIN) | (X2&!X3&!X4&!CIN) | (X2&!X3&!X4&CIN) | (X2&!X3&X4&CIN) | 231.1 | 294.8 | 103.2 | 94.0 | 73.30 |
| tt | X1 | X2&!X3&X4&!CIN | 231.1 | 295.0 | 103.2 | 93.5 | 90.33 |
| tt | X2 | (!X1&X3&!X4&!CIN) | (!X1&X3&!X4&CIN) | (!X1&X3&X4&!CIN) | (!X1&X3&X4&CIN) | (X1&!X3&!X4&!CIN) | (X1&!X3&!X4&CIN) | (X1&!X3&X4&CIN) | 237.1 | 312.2 | 103.0 | 93.6 | 74.30 |
| tt | X2 | X1&!X3&X4&!CIN | 237.1 | 287.0 | 103.0 | 94.8 | 89.88 |
| tt | X3 | (!X1&X2&!X4&!CIN) | (!X1&X2&!X4&CIN) | (!X1&X2&X4&!CIN) | (!X1&X2&X4&CIN) | (X1&!X2&!X4&!CIN) | (X1&!X2&X4&!CIN) | (X1&!X2&X4&CIN) | 227.0 | 286.8 | 104.1 | 93.0 | 74.47 |
| tt | X3 | X1&!X2&!X4&CIN | 225.1 | 281.5 | 102.9 | 95.6 | 88.98 |
| ss | X1 | (!X2&X3&!X4&!CIN) | (!X2&X3&!X4&CIN) | (!X2&X3&X4&!CIN) | (!X2&X3&X4&CIN) | (X2&!X3&!X4&!CIN) | (X2&!X3&X4&!CIN) | (X2&!X3&X4&CIN) | 335.2 | 437.2 | 160.1 | 151.6 | 59.42 |
| ss | X1 | X2&!X3&!X4&CIN | 335.2 | 437.9 | 160.1 | 150.8 | 73.05 |
| ss | X2 | (!X1&X3&!X4&!CIN) | (!X1&X3&!X4&CIN) | (!X1&X3&X4&!CIN) | (!X1&X3&X4&CIN) | (X1&!X3&!X4&!CIN) | (X1&!X3&!X4&CIN) | (X1&!X3&X4&CIN) | 342.8 | 454.7 | 160.1 | 151.7 | 59.81 |
| ss | X2 | X1&!X3&X4&!CIN | 336.9 | 426.4 | 160.1 | 153.9 | 72.86 |
| ss | X3 | (!X1&X2&!X4&!CIN) | (!X1&X2&!X4&CIN) | (!X1&X2&X4&!CIN) | (!X1&X2&X4&CIN) | (X1&!X2&!X4&CIN) | (X1&!X2&X4&!CIN) | (X1&!X2&X4&CIN) | 322.1 | 413.0 | 160.4 | 150.6 | 63.95 |
| ss | X3 | X1&!X2&!X4&!CIN | 318.8 | 406.3 | 158.7 | 153.9 | 57.74 |

X1 to COUT when (!X2&X3&!X4&!CIN) | (!X2&X3&!X4&CIN) | (!X2&X3&X4&!CIN) | (!X2&X3&X4&CIN) | (X2&!X3&!X4&!CIN) | (X2&!X3&!X4&CIN) | (X2&!X3&X4&CIN) over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 97.1 | 162.8 | 25.8 | 36.3 | 74.02 |
| tt | 215.6 | 17.32 | 231.1 | 294.8 | 103.2 | 94.0 | 73.30 |
| tt | 2500.0 | 300.00 | 1509.8 | 1447.7 | 1517.8 | 1070.0 | 79.37 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !X1&!X2&!X3&!X4&!CIN | 632.2 |
| tt | !X1&!X2&!X3&!X4&CIN | 625.4 |
| tt | !X1&!X2&!X3&X4&!CIN | 608.0 |
| tt | !X1&!X2&!X3&X4&CIN | 617.3 |
| tt | !X1&!X2&X3&!X4&!CIN | 622.9 |
| tt | !X1&!X2&X3&!X4&CIN | 614.8 |
| tt | !X1&!X2&X3&X4&!CIN | 649.5 |
| tt | !X1&!X2&X3&X4&CIN | 729.9 |
| tt | !X1&X2&!X3&!X4&!CIN | 605.5 |
| tt | !X1&X2&!X3&!X4&CIN | 597.4 |
| tt | !X1&X2&!X3&X4&!CIN | 632.1 |
| tt | !X1&X2&!X3&X4&CIN | 712.6 |
| tt | !X1&X2&X3&!X4&!CIN | 617.3 |
| tt | !X1&X2&X3&!X4&CIN | 610.5 |
| tt | !X1&X2&X3&X4&!CIN | 593.1 |
| tt | !X1&X2&X3&X4&CIN | 602.4 |
| tt | X1&!X2&!X3&!X4&!CIN | 627.2 |
| tt | X1&!X2&!X3&!X4&CIN | 619.1 |
| tt | X1&!X2&!X3&X4&!CIN | 653.8 |
| tt | X1&!X2&!X3&X4&CIN | 734.3 |
| tt | X1&!X2&X3&!X4&!CIN | 621.6 |
| tt | X1&!X2&X3&!X4&CIN | 614.8 |
| tt | X1&!X2&X3&X4&!CIN | 597.4 |
| tt | X1&!X2&X3&X4&CIN | 606.7 |
| tt | X1&X2&!X3&!X4&!CIN | 656.3 |
| tt | X1&X2&!X3&!X4&CIN | 649.5 |
| tt | X1&X2&!X3&X4&!CIN | 632.1 |
| tt | X1&X2&!X3&X4&CIN | 641.4 |
| tt | X1&X2&X3&!X4&!CIN | 734.3 |
| tt | X1&X2&X3&!X4&CIN | 726.1 |
| tt | X1&X2&X3&X4&!CIN | 760.9 |
| tt | X1&X2&X3&X4&CIN | 841.3 |
| ss | !X1&!X2&!X3&!X4&!CIN | 2369.2 |
| ss | !X1&!X2&!X3&!X4&CIN | 2780.2 |
| ss | !X1&!X2&!X3&X4&!CIN | 2850.3 |
| ss | !X1&!X2&!X3&X4&CIN | 2418.0 |
| ss | !X1&!X2&X3&!X4&!CIN | 3374.2 |
| ss | !X1&!X2&X3&!X4&CIN | 2916.0 |
| ss | !X1&!X2&X3&X4&!CIN | 3018.3 |
| ss | !X1&!X2&X3&X4&CIN | 3073.4 |
| ss | !X1&X2&!X3&!X4&!CIN | 3444.3 |
| ss | !X1&X2&!X3&!X4&CIN | 2986.1 |
| ss | !X1&X2&!X3&X4&!CIN | 3088.5 |
| ss | !X1&X2&!X3&X4&CIN | 3143.6 |
| ss | !X1&X2&X3&!X4&!CIN | 2418.0 |
| ss | !X1&X2&X3&!X4&CIN | 2829.1 |
| ss | !X1&X2&X3&X4&!CIN | 2899.2 |
| ss | !X1&X2&X3&X4&CIN | 2466.9 |
| ss | X1&!X2&!X3&!X4&!CIN | 3557.2 |
| ss | X1&!X2&!X3&!X4&CIN | 3099.0 |
| ss | X1&!X2&!X3&X4&!CIN | 3201.3 |
| ss | X1&!X2&!X3&X4&CIN | 3256.4 |
| ss | X1&!X2&X3&!X4&!CIN | 2505.0 |
| ss | X1&!X2&X3&!X4&CIN | 2916.0 |
| ss | X1&!X2&X3&X4&!CIN | 2986.1 |
| ss | X1&!X2&X3&X4&CIN | 2553.8 |
| ss | X1&X2&!X3&!X4&!CIN | 2607.3 |
| ss | X1&X2&!X3&!X4&CIN | 3018.3 |
| ss | X1&X2&!X3&X4&!CIN | 3088.5 |
| ss | X1&X2&!X3&X4&CIN | 2656.2 |
| ss | X1&X2&X3&!X4&!CIN | 3256.4 |
| ss | X1&X2&X3&!X4&CIN | 2798.2 |
| ss | X1&X2&X3&X4&!CIN | 2900.6 |
| ss | X1&X2&X3&X4&CIN | 2955.6 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
