# Characterisation

The Liberty, Verilog and datasheet views of every cell are written from ngspice runs on the netlist that `signoff extract` writes (build/extracted/CELL.spice), because signoff simulates that same netlist and other extractions differ by more than its 5 % tolerance. The characteriser is not built yet. This page states what it must do, and signoff/pending lists it.

## Corners

| Corner | Process | VDD | Temp | Liberty |
|---|---|---|---|---|
| tt | tt | 1.20 V | 25 C | build/lib/retally_tt_1p20V_25C.lib |
| ss | ss | 1.08 V | 125 C | build/lib/retally_ss_1p08V_125C.lib |
| ff | ff | 1.32 V | -40 C | build/lib/retally_ff_1p32V_m40C.lib |
| sf | sf | 1.20 V | 25 C | build/lib/retally_sf_1p20V_25C.lib |
| fs | fs | 1.20 V | 25 C | build/lib/retally_fs_1p20V_25C.lib |

CI characterises tt and ss. The other three corners run from `make corners`.

## Tables

Each corner is one ngspice session in one run folder, with one thread and fixed seeds. Tables are 5 input slews by 5 loads, spaced logarithmically over 0.0186 to 2.5 ns and 1 to 300 fF. Delays are taken at 50 % and slews from 20 to 80 % of the swing. Each transient carries one rising and one falling input edge, and its length follows the input slew and the expected delay.

## Side states

For a cell whose output is not unate in a pin (XOR2_X1, XNOR2_X1, HA_X1 S, FA_X1 S, CMP42_X1 SUM), each related pin gets its timing groups for each sense of the arc. The side states of one sense are ranked by delay at two grid points, and two groups are written for it:

- the slowest side state, whose `when` covers every side state of that sense except the fastest, and
- the fastest side state, in a group of its own with a `when` that names that state alone.

Late analysis then takes the slower table and early analysis the faster one. A single table in the slowest state with a `when` over every state would also serve as the minimum delay, and a hold check on a path through the fast state (for example CMP42_X1 X1 to SUM with X2 to X4 and CIN low, which passes straight through both sum stages) would be reported clean when it is not.

## Setup and hold

Setup and hold of DFF_X1 are found by bisection with exactly 8 steps at each point of a 5 by 5 grid of data and clock slews. A step passes only when Q captures the new value and its clock-to-Q delay is no more than 10 % above the clock-to-Q delay with D settled early. Without the delay limit, bisection converges on the edge of metastability, where the flip-flop still captures but Q leaves far later than the delay table says, and a path that meets setup with zero slack would miss at the next stage. The Liberty holds the passing end of the last bisection interval. A simulation that does not converge fails the run and never yields a value.
