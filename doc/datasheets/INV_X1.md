# INV_X1

Y = !A. The cell is 3 sites wide, 4.84 um2, with the footprint inv.

## Pins

| Pin | Direction | Function | Capacitance at tt (fF) | Capacitance at ss (fF) |
|---|---|---|---|---|
| A | input | | 2.58 | 2.48 |
| Y | output | !A | | |

## Y

Delays run from 50 % of the input to 50 % of the output, slews from 20 to 80 %. Energy is the internal rise plus fall energy. Each arc is given at the middle of its tables (215.6 ps, 17.32 fF), in the side states that its `when` allows.

| Corner | Pin | When | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | A | any | 161.9 | 146.1 | 116.5 | 92.6 | 2.89 |
| ss | A | any | 207.1 | 188.2 | 155.9 | 122.8 | 2.33 |

A to Y over the grid:

| Corner | Input slew (ps) | Load (fF) | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 18.6 | 1.00 | 20.2 | 17.9 | 13.2 | 9.5 | 2.70 |
| tt | 215.6 | 17.32 | 161.9 | 146.1 | 116.5 | 92.6 | 2.89 |
| tt | 2500.0 | 300.00 | 2144.4 | 1917.9 | 1680.5 | 1280.9 | 5.07 |
| ss | 18.6 | 1.00 | 27.9 | 24.6 | 20.5 | 15.6 | 2.33 |
| ss | 215.6 | 17.32 | 207.1 | 188.2 | 155.9 | 122.8 | 2.33 |
| ss | 2500.0 | 300.00 | 2787.5 | 2482.5 | 2378.6 | 1833.7 | 2.61 |

## Leakage

| Corner | State | Leakage (pW) |
|---|---|---|
| tt | !A | 30.1 |
| tt | A | 65.2 |
| ss | !A | 107.9 |
| ss | A | 378.4 |

## Against the kit

FO4 at tt: the cell drives four times its own input capacitance, fed with the slew that it makes under that load. The delay is the mean of rise and fall. Energy is per cycle, internal alone and with the load's C V2. Both cells come from the same characteriser.

| Cell | Area (um2) | FO4 load (fF) | FO4 slew (ps) | FO4 delay (ps) | Internal energy (fJ) | Energy with load (fJ) |
|---|---|---|---|---|---|---|
| INV_X1 | 4.84 | 10.32 | 53.1 | 62.6 | 2.87 | 17.73 |
| sg13g2_inv_1 | 5.44 | 12.38 | 51.9 | 61.5 | 3.47 | 21.30 |

Written by scripts/char/datasheet.tcl from the tt and ss Liberty that scripts/char/session.tcl characterised with ngspice-45 on the netlists of `signoff extract`.
