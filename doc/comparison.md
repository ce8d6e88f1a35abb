# Comparison with the kit

Each library cell is compared with the kit's nearest cell by the same methods. Area comes from the LEF. Delay and energy come from this project's characteriser, which runs on the kit's cells too (their netlists from `signoff extract`), so both sides share one definition. Toggle rate comes from one bench for all cells.

## Toggle rate

Toggle rate is the highest input frequency at which the output still swings to within 10 % of both rails. The bench drives the toggled input from INV_X1, fed by a pulse with 40 ps edges, and loads each output with four INV_X1 inputs. It searches the rate by 12 bisection steps between 0.05 and 20 GHz on a log scale, and prints a rate only if the search saw the output both keep up and fall behind. XOR2 and XNOR2 toggle A with B low. FA_X1 toggles A with B high and CI low, and both S and CO must swing. A flip-flop is measured as a toggle flip-flop with QN fed back to D, and its input frequency is that of CLK. The kit's sg13g2_dfrbpq_1 has no QN, so its D is fed from an INV_X1 on Q, which adds a fifth INV_X1 input to the load on Q, and its RESET_B is held high. The storage nodes are set by .ic because the operating point can leave a latch at its metastable point. Q must also take opposite values just before each of the four clock edges in the measured window, because a flip-flop that misses an edge can still swing from rail to rail. The benches are in benches/, and signoff runs them as stretch rows of signoff/retally.toml, which print the rate and gate nothing.

| Cell | Area (um2) | Toggle rate at tt (GHz) | Toggle rate at ss (GHz) |
|---|---|---|---|
| XOR2_X1 | 11.29 | 2.124 | 1.400 |
| sg13g2_xor2_1 | 14.52 | 2.768 | 1.806 |
| sg13g2_xnor2_1 | 14.52 | 2.535 | 1.654 |
| XNOR2_X1 | 11.29 | 2.187 | 1.427 |
| FA_X1 | 40.32 | 2.336 | 1.433 |
| DFF_X1 | 32.26 | 2.137 | 1.301 |
| sg13g2_dfrbpq_1 | 48.99 | 2.668 | 1.678 |

The figures come from `signoff run signoff/retally.toml` in the run of `bash .ci/run` on a clean clone of commit 37a0b72, and those of XNOR2_X1 from the run on a clean clone of commit 39dba12. XOR2_X1 toggles 23 % slower than the kit's xor2 in 78 % of its area, because its output rises through two PMOS in series (Row template, Cells on the template). XNOR2_X1 toggles 14 % slower than the kit's xnor2 in the same 78 %. DFF_X1 toggles 20 % slower than sg13g2_dfrbpq_1 in 66 % of its area (Flip-flop below).

tests/test_toggle.sh runs the bench of sg13g2_xor2_1 at tt and compares it with a hand calculation from the characteriser's tt Liberty. Half a period must cover 0.9 of the output's full ramp, and the full ramp is the 20 to 80 % slew over 0.6, so the estimate is 1 / (3 s) for the larger output slew s at the bench's load and input slews. The slower rising output (105.5 ps) gives 3.161 GHz, against 2.768 GHz on the bench (ratio 0.876), because the output's exponential tail is slower than a straight ramp. The test allows 25 %.

## Delay, energy and leakage

doc/datasheets/comparison.md puts each logic cell beside the kit's nearest cell at tt, with its area, its FO4 rise and fall delays, its energy per output transition at the FO4 point and its leakage averaged over the input states. scripts/char/comparison.tcl writes it in `make models` from the tt Liberty of the library and that of the kit's cells, so both sides come from this characteriser, and signoff's rebuilt check compares the committed copy with the one just built, as it does the datasheets. At the FO4 point a cell drives four times the capacitance of its first input, fed with the slew that it makes under that load, and a flip-flop drives four copies of its D input from CLK. Each output of a cell with several stands beside the kit cell that does its job (HA_X1's S beside sg13g2_xor2_1, its CO beside sg13g2_and2_1). FA_X1 and CMP42_X1 have no counterpart in the kit, and TIE, which has no arc, is left out.

The ratios of the library's cells to the kit's, from the table that `make -j2 models` wrote in the run of `bash .ci/run` on a clean clone of commit cfc5348:

| Cell | Kit cell | Area | FO4 rise | FO4 fall | Energy per transition | Leakage |
|---|---|---|---|---|---|---|
| INV_X1 | sg13g2_inv_1 | 0.89 | 1.04 | 0.99 | 0.83 | 0.82 |
| XOR2_X1 | sg13g2_xor2_1 | 0.78 | 1.22 | 1.17 | 1.05 | 0.95 |
| XNOR2_X1 | sg13g2_xnor2_1 | 0.78 | 1.19 | 0.92 | 1.00 | 0.95 |
| HA_X1 S | sg13g2_xor2_1 | 1.11 | 0.75 | 1.21 | 0.55 | 0.98 |
| HA_X1 CO | sg13g2_and2_1 | 1.78 | 1.25 | 1.50 | 1.08 | 1.29 |
| MAJ3_X1 | sg13g2_a21oi_1 | 1.07 | 1.88 | 1.37 | 1.54 | 1.49 |
| DLY_X1 | sg13g2_dlygate4sd3_1 | 0.59 | 1.63 | 1.54 | 1.15 | 0.94 |
| BUF_X2 | sg13g2_buf_2 | 0.89 | 0.93 | 0.94 | 0.84 | 0.86 |
| DFF_X1 | sg13g2_dfrbpq_1 | 0.66 | 1.59 | 1.70 | 0.80 | 0.51 |

XOR2_X1 and XNOR2_X1 are slower than the kit's gates on a rising output in 78 % of their area, because their outputs rise through two PMOS in series (Row template, Cells on the template). HA_X1 does in one cell what the kit's xor2 and and2 do together, in 68 % of their summed area. MAJ3_X1 has no counterpart, and sg13g2_a21oi_1 has fewer devices in series. DLY_X1 is drawn for its delay of 0.44 ns in the delay line of PVTMON8 and not for speed, and it is 1.6 times as slow as the kit's delay gate at its FO4 point in 59 % of its area. BUF_X2 is 6 to 7 % faster than sg13g2_buf_2 in 89 % of its area, which meets the delay half of its goal; the area half (at most 6.80 um2) is open in signoff/pending. DFF_X1 is compared further below.

The kit's own Liberty is the second source for each kind of figure. tests/test_kit.sh reads the characteriser's sg13g2_inv_1 and sg13g2_dfrbpq_1 against it at 18.6 ps and 300 fF, a grid point of both: delays and slews must agree within 10 %, the rise plus fall energy within a factor of 1.35, the leakage within a factor of 1.3 and the area within 1 %. In the same run, sg13g2_inv_1 gave ratios of 0.987 to 0.998 on delays and slews, 1.334 on energy, 0.921 on leakage and 1.000 on area, and sg13g2_dfrbpq_1 0.974 to 0.998, 0.920, 0.955 and 1.000.

## Flip-flop

DFF_X1 stands beside the kit's sg13g2_dfrbpq_1 with RESET_B held high, both from the tt Liberty of the characteriser. Clock to Q and the energies are taken at the middle of the tables (215.6 ps slews, 17.32 fF), and setup and hold at 516.4 ps on both pins, a point of the constraint grid, each the larger of the entries for a rising and a falling D, found by the search that Characterisation, Flip-flops describes. The toggle energy is the internal energy of a cycle in which Q rises and falls, and the clock energy that of a CLK cycle in which Q holds a 0.

| Cell | Area (um2) | Clock to Q rise (ps) | Clock to Q fall (ps) | Setup (ps) | Hold (ps) | Toggle energy (fJ) | Clock energy (fJ) |
|---|---|---|---|---|---|---|---|
| DFF_X1 | 32.26 | 361.1 | 395.7 | 112.5 | -41.2 | 37.07 | 18.14 |
| sg13g2_dfrbpq_1 | 48.99 | 254.4 | 258.5 | 245.0 | -108.8 | 45.62 | 21.67 |

DFF_X1 takes 66 % of the kit cell's area and 81 % of its toggle energy, and its clock to Q is 42 % slower on a rising Q and 53 % slower on a falling one. The clock passes two inverters before the slave opens, and the slave's clocked inverter, which drives the Q inverter, is built of 0.30 um devices, so that the gap between the rows holds five wire heights (Row template, Cells on the template). QN is inverted from Q, which keeps both outputs out of the latch loops at the cost of one more stage on QN. Its setup at 516.4 ps is less than half the kit cell's.

The characteriser's sg13g2_dfrbpq_1 agrees with the kit's own Liberty at 18.6 ps and 300 fF, a grid point of both, within 3 % in clock to Q and 0.5 % in slew, and its rise plus fall energy is 8 % lower (tests/test_kit.sh). Its setup and hold are the characteriser's and not the kit's. At 516.4 ps on both pins, a point of both constraint grids, its setup for a rising D is 245.0 ps against the kit's 185.9 ps, and its hold for a rising D -108.8 ps against -140.1 ps, because the characteriser takes the least time at which Q still leaves within 10 % of its settled delay. The kit's Liberty does not say how its own constraints were found.

The clock-to-Q figures come from `make -j2 models` and `tests/test_kit.sh` in the run of `bash .ci/run` on a clean clone of commit 37a0b72, and are unchanged in the run of commit 70e6e99, which gives the setup, hold and energies.
