# Comparison with the kit

Each library cell is compared with the kit's nearest cell by the same methods. Area comes from the LEF. Delay and energy come from this project's characteriser, which runs on the kit's cells too (their netlists from `signoff extract`), so both sides share one definition. Toggle rate comes from one bench for all cells.

## Toggle rate

Toggle rate is the highest input frequency at which the output still swings to within 10 % of both rails. The bench drives the toggled input from INV_X1, fed by a pulse with 40 ps edges, and loads each output with four INV_X1 inputs. It searches the rate by 12 bisection steps between 0.05 and 20 GHz on a log scale, and prints a rate only if the search saw the output both keep up and fall behind. XOR2 and XNOR2 toggle A with B low. FA_X1 toggles A with B high and CI low, and both S and CO must swing. The benches are in benches/, and signoff runs them as stretch rows of signoff/retally.toml, which print the rate and gate nothing.

| Cell | Area (um2) | Toggle rate at tt (GHz) | Toggle rate at ss (GHz) |
|---|---|---|---|
| XOR2_X1 | 11.29 | 2.124 | 1.400 |
| sg13g2_xor2_1 | 14.52 | 2.768 | 1.806 |
| sg13g2_xnor2_1 | 14.52 | 2.535 | 1.654 |
| FA_X1 | 40.32 | 2.336 | 1.433 |

The figures come from `signoff run signoff/retally.toml` in the run of `bash .ci/run` on a clean clone of commit 8fbac08. XOR2_X1 toggles 23 % slower than the kit's xor2 in 78 % of its area, because its output rises through two PMOS in series (Row template, Cells on the template).

tests/test_toggle.sh runs the bench of sg13g2_xor2_1 at tt and compares it with a hand calculation from the characteriser's tt Liberty. Half a period must cover 0.9 of the output's full ramp, and the full ramp is the 20 to 80 % slew over 0.6, so the estimate is 1 / (3 s) for the larger output slew s at the bench's load and input slews. The slower rising output (105.5 ps) gives 3.161 GHz, against 2.768 GHz on the bench (ratio 0.876), because the output's exponential tail is slower than a straight ramp. The test allows 25 %.

## FO4

FO4 delay and energy of each cell beside its kit counterpart are in the cell's datasheet, both from the tt Liberty of the characteriser.

| Cell | Area (um2) | FO4 delay (ps) | Internal energy per cycle (fJ) |
|---|---|---|---|
| INV_X1 | 4.84 | 62.6 | 2.86 |
| sg13g2_inv_1 | 5.44 | 61.5 | 3.47 |
| XOR2_X1 | 11.29 | 230.5 | 14.41 |
| sg13g2_xor2_1 | 14.52 | 192.5 | 14.83 |
