# Against the kit

Each logic cell at tt beside the kit's nearest cell, both from the same characteriser. FO4: the cell drives four times the capacitance of its first input (a flip-flop four times that of its data input, from its clock), fed with the slew that it makes under that load. The energy is per output transition, half of a cycle's internal energy and load energy. Leakage is the mean over the input states.

| Cell | Area (um2) | FO4 rise (ps) | FO4 fall (ps) | Energy per transition (fJ) | Leakage (pW) |
|---|---|---|---|---|---|
| INV_X1 | 4.84 | 67.8 | 57.5 | 8.86 | 47.6 |
| sg13g2_inv_1 | 5.44 | 65.2 | 57.8 | 10.65 | 58.0 |
| XOR2_X1 | 11.29 | 266.3 | 194.7 | 22.61 | 159.2 |
| sg13g2_xor2_1 | 14.52 | 218.6 | 166.2 | 21.52 | 166.9 |
| FA_X1 | 40.32 | 364.8 | 399.5 | 41.59 | 324.8 |
| no kit cell | - | - | - | - | - |
| CMP42_X1 | 79.03 | 779.9 | 750.3 | 77.44 | 649.6 |
| no kit cell | - | - | - | - | - |
| XNOR2_X1 | 11.29 | 247.2 | 160.3 | 18.46 | 168.9 |
| sg13g2_xnor2_1 | 14.52 | 207.0 | 174.9 | 18.49 | 177.8 |
| HA_X1 S | 16.13 | 163.6 | 201.6 | 11.89 | 163.7 |
| sg13g2_xor2_1 | 14.52 | 218.6 | 166.2 | 21.52 | 166.9 |
| HA_X1 CO | 16.13 | 130.9 | 135.8 | 15.07 | 163.7 |
| sg13g2_and2_1 | 9.07 | 104.5 | 90.7 | 14.01 | 126.5 |
| MAJ3_X1 | 9.68 | 256.8 | 159.7 | 18.79 | 155.5 |
| sg13g2_a21oi_1 | 9.07 | 136.4 | 116.6 | 12.19 | 104.7 |
| DLY_X1 | 9.68 | 645.9 | 635.6 | 32.01 | 360.2 |
| sg13g2_dlygate4sd3_1 | 16.33 | 396.7 | 413.1 | 27.89 | 381.9 |
| BUF_X2 | 8.06 | 71.5 | 75.8 | 15.61 | 142.9 |
| sg13g2_buf_2 | 9.07 | 76.6 | 80.7 | 18.55 | 166.8 |
| DFF_X1 | 32.26 | 260.7 | 292.3 | 23.08 | 249.1 |
| sg13g2_dfrbpq_1 | 48.99 | 163.8 | 172.1 | 28.74 | 487.6 |

Written by scripts/char/comparison.tcl from the tt Liberty of the library and of the kit's cells, which scripts/char/session.tcl characterised on the netlists of `signoff extract`.
