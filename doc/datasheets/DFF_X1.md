# DFF_X1

Q and QN take D at the rising edge of CLK. The cell is 20 sites wide, 32.26 um2, with the footprint dff.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| D | input | data | 1.59 | 1.55 |
| CLK | input | clock, rising edge | 2.10 | 2.03 |
| Q | output | stored D | | |
| QN | output | inverse of the stored D | | |

## Clock to output

Delays run from 50 % of the rising CLK edge to 50 % of the output, slews from 20 to 80 %. Energy is the internal energy of a rising and a falling output, each with its CLK edge.

| Corner | Output | CLK slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt | Q | 18.6 | 1.00 | 208.9 | 235.4 | 45.7 | 65.9 | 37.27 |
| tt | Q | 215.6 | 17.32 | 361.1 | 395.7 | 126.6 | 124.1 | 37.08 |
| tt | Q | 2500.0 | 300.00 | 1658.6 | 1517.5 | 1532.7 | 1074.2 | 53.24 |
| tt | QN | 18.6 | 1.00 | 271.1 | 237.0 | 24.7 | 17.5 | 37.27 |
| tt | QN | 215.6 | 17.32 | 413.1 | 367.7 | 97.7 | 70.0 | 37.20 |
| tt | QN | 2500.0 | 300.00 | 1754.8 | 1425.9 | 1509.2 | 1052.6 | 46.05 |
| ss | Q | 18.6 | 1.00 | 342.4 | 382.9 | 71.6 | 104.9 | 29.89 |
| ss | Q | 215.6 | 17.32 | 545.2 | 603.2 | 197.1 | 201.6 | 29.67 |
| ss | Q | 2500.0 | 300.00 | 2544.6 | 2392.5 | 2371.6 | 1792.2 | 34.70 |
| ss | QN | 18.6 | 1.00 | 443.0 | 389.8 | 39.2 | 28.8 | 29.89 |
| ss | QN | 215.6 | 17.32 | 629.3 | 560.9 | 152.0 | 116.1 | 29.75 |
| ss | QN | 2500.0 | 300.00 | 2680.2 | 2268.3 | 2337.5 | 1759.4 | 31.28 |

## Setup, hold and pulse width

Setup runs from the D edge to the CLK edge, hold from the CLK edge to the D edge that leaves the captured level, and pulse width between the 50 % points of the two CLK edges. Each is the least time at which the output still takes the captured level no more than 10 % after its settled delay. Rise and fall name the D edge, and high and low the CLK pulse.

| Corner | D slew (ps) | CLK slew (ps) | Setup rise (ps) | Setup fall (ps) | Hold rise (ps) | Hold fall (ps) | Pulse high (ps) | Pulse low (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 18.6 | 18.6 | 68.2 | 129.8 | -42.2 | -42.2 | 174.2 | 232.3 |
| tt | 215.6 | 215.6 | 86.0 | 108.7 | -58.9 | -36.2 | 251.8 | 238.3 |
| tt | 2500.0 | 2500.0 | 155.2 | 135.8 | -116.4 | -77.6 | 838.5 | 546.9 |
| tt | 18.6 | 2500.0 | -135.9 | -283.1 | 158.5 | 305.7 | 838.5 | 546.9 |
| tt | 2500.0 | 18.6 | 419.0 | 588.8 | -339.7 | -464.3 | 174.2 | 232.3 |
| ss | 18.6 | 18.6 | 121.1 | 216.6 | -70.1 | -70.1 | 290.0 | 386.6 |
| ss | 215.6 | 215.6 | 137.8 | 191.3 | -91.8 | -61.2 | 345.1 | 382.3 |
| ss | 2500.0 | 2500.0 | 270.3 | 225.3 | -225.3 | -90.1 | 1210.9 | 827.5 |
| ss | 18.6 | 2500.0 | -173.4 | -390.1 | 216.7 | 447.9 | 1210.9 | 827.5 |
| ss | 2500.0 | 18.6 | 664.6 | 838.0 | -549.0 | -650.2 | 290.0 | 386.6 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !CLK&!D&!Q | 238.9 |
| tt | !CLK&!D&Q | 254.6 |
| tt | !CLK&D&!Q | 252.1 |
| tt | !CLK&D&Q | 251.6 |
| tt | CLK&!D&!Q | 238.8 |
| tt | CLK&!D&Q | 260.2 |
| tt | CLK&D&!Q | 245.8 |
| tt | CLK&D&Q | 251.6 |
| ss | !CLK&!D&!Q | 1126.4 |
| ss | !CLK&!D&Q | 1268.7 |
| ss | !CLK&D&!Q | 1245.0 |
| ss | !CLK&D&Q | 1306.2 |
| ss | CLK&!D&!Q | 1126.5 |
| ss | CLK&!D&Q | 1354.3 |
| ss | CLK&D&!Q | 1152.9 |
| ss | CLK&D&Q | 1306.2 |

## Against the kit

At tt and the middle of the tables (215.6 ps slews, 17.32 fF on Q). Setup and hold are the larger of the rise and fall entries. The toggle energy is the internal energy of a cycle in which Q rises and falls, and the clock energy that of a CLK cycle in which Q holds a 0. Both cells come from the same characteriser.

| Cell | Area (um2) | Clock to Q rise (ps) | Clock to Q fall (ps) | Setup (ps) | Hold (ps) | Toggle energy (fJ) | Clock energy (fJ) |
|---|---|---|---|---|---|---|---|
| DFF_X1 | 32.26 | 361.1 | 395.7 | 108.7 | -36.2 | 37.08 | 18.13 |
| sg13g2_dfrbpq_1 | 48.99 | 254.4 | 258.5 | 185.7 | -54.3 | 45.63 | 21.66 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
