# DFF_X1

Q and QN take D at the rising edge of CLK. The cell is 20 sites wide, 32.26 um2, with the footprint dff.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| D | input | data | 1.59 | 1.54 |
| CLK | input | clock, rising edge | 2.10 | 2.03 |
| Q | output | stored D | | |
| QN | output | inverse of the stored D | | |

## Clock to output

Delays run from 50 % of the rising CLK edge to 50 % of the output, slews from 20 to 80 %. Energy is the internal energy of a rising and a falling output, each with its CLK edge.

The QN tables are taken with Q at 1 fF, and a load on Q slows QN, which the Liberty cannot show.

| Corner | Output | CLK slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt | Q | 18.6 | 1.00 | 208.9 | 235.4 | 45.7 | 65.9 | 37.25 |
| tt | Q | 215.6 | 17.32 | 361.1 | 395.7 | 126.6 | 124.1 | 37.07 |
| tt | Q | 2500.0 | 300.00 | 1657.1 | 1517.4 | 1532.7 | 1074.2 | 53.19 |
| tt | QN | 18.6 | 1.00 | 271.1 | 237.0 | 24.7 | 17.5 | 37.25 |
| tt | QN | 215.6 | 17.32 | 413.1 | 367.7 | 97.7 | 70.0 | 37.19 |
| tt | QN | 2500.0 | 300.00 | 1754.8 | 1421.4 | 1509.2 | 1053.0 | 45.91 |
| ss | Q | 18.6 | 1.00 | 342.4 | 382.9 | 71.6 | 104.9 | 29.90 |
| ss | Q | 215.6 | 17.32 | 545.2 | 603.2 | 197.1 | 201.6 | 29.65 |
| ss | Q | 2500.0 | 300.00 | 2544.7 | 2392.5 | 2371.6 | 1792.2 | 34.70 |
| ss | QN | 18.6 | 1.00 | 443.0 | 389.8 | 39.2 | 28.8 | 29.90 |
| ss | QN | 215.6 | 17.32 | 629.3 | 560.9 | 152.0 | 116.1 | 29.73 |
| ss | QN | 2500.0 | 300.00 | 2680.2 | 2268.5 | 2337.5 | 1759.4 | 31.27 |

## Setup, hold and pulse width

Setup runs from the D edge to the CLK edge, hold from the CLK edge to the D edge that leaves the captured level, and pulse width between the 50 % points of the two CLK edges. Each is the least time, found to within 10 ps, at which the output still takes the captured level no more than 10 % after its settled delay. Rise and fall name the D edge, and high and low the CLK pulse.

| Corner | D slew (ps) | CLK slew (ps) | Setup rise (ps) | Setup fall (ps) | Hold rise (ps) | Hold fall (ps) | Pulse high (ps) | Pulse low (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 18.6 | 18.6 | 72.5 | 132.5 | -41.2 | -41.2 | 175.0 | 233.8 |
| tt | 516.4 | 516.4 | 102.5 | 112.5 | -71.2 | -41.2 | 395.0 | 313.8 |
| tt | 2507.4 | 2507.4 | 141.2 | 136.2 | -113.8 | -76.2 | 841.2 | 545.0 |
| tt | 18.6 | 2507.4 | -132.5 | -288.8 | 152.5 | 307.5 | 841.2 | 545.0 |
| tt | 2507.4 | 18.6 | 416.2 | 587.5 | -337.5 | -475.0 | 175.0 | 233.8 |
| ss | 18.6 | 18.6 | 122.5 | 222.5 | -72.5 | -72.5 | 292.5 | 388.8 |
| ss | 516.4 | 516.4 | 172.5 | 182.5 | -122.5 | -62.5 | 532.5 | 448.8 |
| ss | 2507.4 | 2507.4 | 270.0 | 215.0 | -222.5 | -102.5 | 1212.5 | 825.0 |
| ss | 18.6 | 2507.4 | -172.5 | -391.2 | 211.2 | 442.5 | 1212.5 | 825.0 |
| ss | 2507.4 | 18.6 | 665.0 | 838.8 | -546.2 | -657.5 | 292.5 | 388.8 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !CLK&!D&!Q | 238.8 |
| tt | !CLK&!D&Q | 253.9 |
| tt | !CLK&D&!Q | 252.1 |
| tt | !CLK&D&Q | 251.5 |
| tt | CLK&!D&!Q | 238.8 |
| tt | CLK&!D&Q | 260.3 |
| tt | CLK&D&!Q | 245.8 |
| tt | CLK&D&Q | 251.5 |
| ss | !CLK&!D&!Q | 1126.3 |
| ss | !CLK&!D&Q | 1264.7 |
| ss | !CLK&D&!Q | 1242.7 |
| ss | !CLK&D&Q | 1305.8 |
| ss | CLK&!D&!Q | 1126.3 |
| ss | CLK&!D&Q | 1354.4 |
| ss | CLK&D&!Q | 1152.9 |
| ss | CLK&D&Q | 1305.8 |

## Against the kit

At tt and the middle of the tables (215.6 ps slews, 17.32 fF on Q), with setup and hold at 516.4 ps on both pins, a point of the constraint grid. Setup and hold are the larger of the rise and fall entries. The toggle energy is the internal energy of a cycle in which Q rises and falls, and the clock energy that of a CLK cycle in which Q holds a 0. Both cells come from the same characteriser.

| Cell | Area (um2) | Clock to Q rise (ps) | Clock to Q fall (ps) | Setup (ps) | Hold (ps) | Toggle energy (fJ) | Clock energy (fJ) |
|---|---|---|---|---|---|---|---|
| DFF_X1 | 32.26 | 361.1 | 395.7 | 112.5 | -41.2 | 37.07 | 18.14 |
| sg13g2_dfrbpq_1 | 48.99 | 254.4 | 258.5 | 245.0 | -108.8 | 45.62 | 21.67 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
