# Characterisation

The Liberty, Verilog and datasheet views of every cell are written from ngspice runs on the netlist that `signoff extract` writes (build/extracted/CELL.spice), because signoff simulates that same netlist and other extractions differ by more than its 5 % tolerance. The characteriser is a set of Tcl scripts in scripts/char/, driven by the Makefile.

| Step | Script | Product |
|---|---|---|
| extraction | `signoff extract signoff/retally.toml` | build/extracted/CELL.spice, for the kit's sg13g2_inv_1, xor2_1 and dfrbpq_1 too, and for sg13g2_a22oi_1 of the ranking test |
| one session per corner, and one for the kit's cells at tt | scripts/char/session.tcl | build/char/CORNER/ and build/char/kit/, each with session.sp, session.out and results.tcl |
| Liberty | scripts/char/liberty.tcl | build/lib/retally_CORNER.lib, and build/kit/retally_kit_tt_1p20V_25C.lib for the kit's cells |
| Verilog | scripts/char/verilog.tcl | build/verilog/CELL.v |
| datasheets | scripts/char/datasheet.tcl | build/datasheets/CELL.md |

`make -j2 models` runs all of them, two sessions at a time. `make copies` copies the Liberty to lib/, the Verilog to verilog/ and the datasheets to doc/datasheets/, and signoff's rebuilt check compares each copy with a fresh build. The cells, their functions, footprints and expected drive are listed in scripts/char/cells.tcl, and the corners in scripts/char/corners.tcl.

## Corners

| Corner | Process | VDD | Temp | Liberty |
|---|---|---|---|---|
| tt | tt | 1.20 V | 25 C | build/lib/retally_tt_1p20V_25C.lib |
| ss | ss | 1.08 V | 125 C | build/lib/retally_ss_1p08V_125C.lib |
| ff | ff | 1.32 V | -40 C | build/lib/retally_ff_1p32V_m40C.lib |
| sf | sf | 1.20 V | 25 C | build/lib/retally_sf_1p20V_25C.lib |
| fs | fs | 1.20 V | 25 C | build/lib/retally_fs_1p20V_25C.lib |

The process is the section of the kit's cornerMOSlv library of that name (mos_tt, mos_ss and so on). CI characterises tt and ss. The other three corners run from `make corners`, which is not written yet.

## Sessions

Each corner is one ngspice session in its own run folder (build/char/CORNER), with one thread (`num_threads=1`) and a fixed seed. The session script (session.sp) is a control block that loads small circuits one after the other with `source` and drops each with `remcirc`, so every transient simulates one copy of one cell:

- leakage.cir holds a copy of every combinational cell for every input vector, each with its own supply and its own source for the high inputs, and is solved once at an operating point.
- flops.cir holds a copy of every flip-flop for every state, described under Flip-flops below, in an operating point of its own.
- One circuit for each fixture, a fixture being a related pin and the outputs that are measured together. It holds the cell with a ramp on the pin, a dc source on every side pin and a capacitor on every output.
- One circuit for each flip-flop, described under Flip-flops below.

Every output of a cell is measured in the same transient, each loaded with the table's load, so a cell with several outputs pays once for each side state. The exception is a cell in which an output drives a transistor gate inside the cell, found in the extracted netlist through any subcircuits, because the load on that output would change the delay of the other. Such a cell gets a fixture for each output, with the other outputs at 1 fF. Of the present cells these are HA_X1, whose CO drives the gates of the S stage, and DFF_X1, whose QN is inverted from Q.

Tables are 5 input slews by 5 loads, spaced logarithmically over 0.0186 to 2.5 ns and 1 to 300 fF:

| Index | Values |
|---|---|
| input slew (ns) | 0.0186, 0.06333, 0.2156, 0.7342, 2.5 |
| load (pF) | 0.001, 0.004162, 0.01732, 0.07208, 0.3 |

A transient starts from the operating point and carries one rising input edge at 0.05 ns and one falling edge half a window later. The input is a straight ramp from rail to rail over the slew divided by 0.6, so that its 20 to 80 % time is the table's slew. The half window lasts until 80 % of the ramp plus seven expected output time constants plus the cell's own allowance, and at least until the end of the ramp plus five time constants plus 0.05 ns, where the time constant is the cell's drive from scripts/char/cells.tcl, times the corner's slow factor from scripts/char/corners.tcl, times the load plus 5 fF, and the allowance and the 0.05 ns are scaled by the same slow factor. The allowance is 0.2 ns, 0.4 ns for DLY_X1, whose two long-channel stages are its delay, and for CMP42_X1 0.5 ns from X1, X2 and X3, whose paths pass both adders, and 0.3 ns from X4 and CIN, which enter the second adder alone (their slowest arcs take 0.27 ns at the least slew and load, against 0.58 ns from X2). On a slow input the output switches before the input has passed 80 % of its ramp, so the first bound covers the switching and the settling of the output, and the second keeps the input stage, which follows the ramp to its end, inside the half. The maximum time step is a tenth of that time constant, or a 600th of the ramp where that is longer, with `.options trtol=1`. Every output must start and end each half within 1 % of VDD of the rail that its function gives, or the session fails, so a drive set too low stops the run and never yields a table from an unsettled edge.

A side state that is needed for its rising edge alone runs the first half only. One that is needed for its falling edge alone runs a rising edge on the fastest slew with its own half window first, and then the falling edge with the half window of its slew. A falling edge always follows a rising edge, because the charge that the rising edge leaves on internal nodes moves the falling delay: FA_X1 run with each falling edge from an operating point with the input high gave falling-input delays up to 5 % apart from those of the full runs, while a rising edge on the fastest slew in place of one on the falling edge's own slew moved them by at most 0.36 % and the half's supply energy by at most 1.0 % (pin A, 48 points at tt, copies of the session). For the same reason every transient starts from its own operating point, and no two points share a transient.

The step was chosen on an earlier form of session.tcl (commit 58f40af), which ran all fixtures of a corner in one transient with the step of the fastest. INV_X1 and sg13g2_inv_1 were run at tt with its step replaced, against a run at a hundredth of the smaller of ramp and time constant. With a tenth of the time constant and `trtol=1`, every delay and slew agreed within 1 %, and the internal energy within 6 % at one point (0.734 ns, 300 fF) and within 1 % elsewhere. With the default truncation error and twice as fine a step, the internal energy at 0.216 ns and 300 fF was 12 % off, and a step of a fiftieth of the larger of ramp and time constant left slews at 2.5 ns up to 6 % off. A step of a hundredth or a two-hundredth of the ramp, where that exceeds the tenth of the time constant, left FA_X1's output slews at 2.5 ns and 1 fF 70 and 19 % off the runs with the tenth (copies of the session at tt), and was not taken. A 600th of the ramp was taken later, with seven time constants in place of ten, for time (Time).

## Side states

A fixture's side states are the vectors of the other inputs in which the pin moves at least one of its outputs. Its groups are the outputs and senses that the pin drives, each with the side states in which it does so. A group with one side state takes its tables from that state. Where a group has several, the session ranks them before it runs the tables. Each state of such a group is run with both edges at three grid points, which are points of its own tables too:

| Order | Input slew | Load |
|---|---|---|
| 1 | 0.06333 ns | 4.162 fF |
| 2 | 2.5 ns | 1 fF |
| 3 | 2.5 ns | 300 fF |

For each input edge the group keeps a list of candidates. At each ranking point in turn, the state with the largest delay there joins the list, unless a candidate already on it gives at least 99 % of that delay. Each candidate's tables are run for that edge at every grid point, and every entry of the group's tables (delay, slew and internal energy) is taken from the candidate with the largest delay at that entry, so each table entry comes from the slowest of its edge's candidates. The ranking points sit where the slowest state changes: in CMP42_X1 it depends on the input slew and, at the slowest slews, on the load. The choices are made inside the session in ngspice's control language, because the tables are run in the same session. A state's tables are run wherever a group holds it alone or kept it: with both edges where it was kept for both, and with one edge alone where it was kept only for that edge. The Tcl reader checks every choice against the delays that the session printed, and stops where ngspice kept a state that was not the slowest at its point, or kept or left out a state against the 99 % rule.

Every side state of every group with several (XOR2_X1, XNOR2_X1, HA_X1, FA_X1, MAJ3_X1 and CMP42_X1) was run once at all 25 grid points with both edges, at tt and ss, in decks written with the session's own procedures on the extracted netlists of commit 29c7ce2. Against those runs, every entry of every delay table whose group covers several states lies within 1.03 % of the slowest covered state at tt and 1.62 % at ss, in the Liberty of this form. The slew of an entry is that of the candidate with the largest delay, so where a state within 1 % of a candidate's delay was left out, the slews can differ by more: 17 entries at tt and 11 at ss lie more than 5 % or 2 ps from the slew of the slowest covered state, the largest CMP42_X1 CIN to CARRY rising at 0.7342 ns and 1 fF (54.4 against 47.1 ps at tt).

For a cell whose output is not unate in a pin (XOR2_X1, XNOR2_X1, HA_X1 S, FA_X1 S, CMP42_X1 SUM and CARRY), each related pin gets its timing groups for each sense of the arc, each with a `when`. A sense with one side state (XOR2_X1) gets one group that names it. A sense with several gets two groups:

- the slow group, whose `when` covers every side state of that sense except the fastest, with its tables from the candidates above, and
- the fastest side state, in a group of its own with a `when` that names that state alone.

The fastest state is the one with the least sum of rising and falling delays at the three ranking points, and the slow group's candidates are then taken from the other states. FA_X1 S has two states per sense, so each of its twelve groups names one state. Late analysis takes the slower table and early analysis the faster one. A single table in the slowest state with a `when` over every state would also serve as the minimum delay, and a hold check on a path through the fast state (for example CMP42_X1 X1 to SUM with X2 to X4 and CIN low, which passes straight through both sum stages) would be reported clean when it is not. The Liberty writer refuses a pin that drives an output with both senses in a group without a `when`.

The entries of MAJ3_X1 and CMP42_X1 in scripts/char/cells.tcl ask for fast groups (`fast_groups`), so every pin and sense of theirs with several side states gets the same two groups, MAJ3_X1's pins, which drive Y in one sense from two side states (B&!C and !B&C for A), among them. CMP42_X1 so has 20 groups on SUM, 16 on CARRY (the plan's 14, and two more for X4 and CIN) and 6 on COUT. FA_X1 CO keeps the slowest state alone, as the plan gives it (Design review, G2). A hold check through its faster state is therefore optimistic by the difference between the states, and the fast group of a sense with three or more states can miss the fastest state of one edge, because it keeps the least sum of both edges (Design review, G3). Both are rows of signoff/pending.

## Measurements

| Figure | Definition |
|---|---|
| delay | 50 % of the input to 50 % of the output |
| slew | 20 to 80 % of the swing |
| internal energy | the supply energy over the half window of the edge, less leakage, and less the energy that the supply put into each output's load (its capacitance times VDD times the output's rise in that half) |
| pin capacitance | the input source's charge over the half window, divided by VDD, at 0.2156 ns and 1 fF, for the rising and the falling input; `capacitance` is their mean |
| leakage | power from the supply and from the source of the high inputs (all sources, as signoff's arcs check takes it), at an operating point for each input vector or state |

On a falling output at fast input slews the internal energy is negative (about -0.44 fJ for INV_X1 at 18.6 ps and 1 fF at tt), because the PMOS gate charge returns to VDD while the input rises. The cycle's sum is positive, and signoff's arcs check compares the rise plus fall energy of each pin.

Slew and energy come from the same transients as the delay, and the input's charge from the transient at 0.2156 ns and 1 fF. Where a pin has arcs to several outputs, its capacitance is the largest. An output with a constant function (TIE) is written with its function and no arcs. The internal energy of an edge is that of the whole cell, so an edge that moves two outputs carries the energy of both in each of their groups, as it did when each output had transients of its own.

## Views

The Liberty follows the kit's header: time in ns, capacitance in pF, leakage in pW, energy in pJ, the kit's thresholds and `slew_derate_from_library` of 1. Templates are `delay_5x5` and `energy_5x5`, and for flip-flops also `constraint_4x4` and `width_4` on the constraint grid below and `energy_slew`. TAP and FILL carry their area, footprint, leakage, `dont_touch` and `dont_use`, and nothing else. Each Verilog model carries a specify block whose rise and fall delays are the tt tables' `cell_rise` and `cell_fall` at the middle point (0.2156 ns, 17.32 fF). Each datasheet gives pins, delays and slews at three grid points at tt and ss, leakage per state and, for a cell with a kit counterpart, the FO4 figures beside the kit cell's from this characteriser. Where an output drives a gate inside the cell, found in the extracted netlist, the datasheet says of each other output that its tables are taken with that output at 1 fF. The datasheet of TIE has no delay section, because neither of its outputs has an arc. The datasheet of DLY_X1 also gives its rise and fall delays in the delay line of PVTMON8 at tt and ss, read from the Liberty with the load of the next DLY_X1, one XOR2_X1 input and 0.26 fF of Metal2 (the `chain` entry in scripts/char/cells.tcl), and each edge fed with the slew that the same edge gives into that load. benches/dly_slice.sp is the second source for those delays, run by signoff on the extracted chain, and the two agree within 1.2 % at tt and 1.7 % at ss (the rising delay, 690.2 ps from the Liberty against 702.2 ps on the bench).

FO4 is read from the tt tables. The cell drives four times its own input capacitance, fed with the slew that it produces under that load, found by iterating on the mean of the rise and fall slews. The delay is the mean of rise and fall delay, and energy is the internal rise plus fall energy, alone and with the load's C V2.

## The kit's cells

The kit's cells are characterised by the same session code, at tt, only at the points that the datasheets, the Comparison with the kit page, tests/test_kit.sh and tests/test_toggle.sh read. Each kit cell's entry in scripts/char/cells.tcl names its slews, loads and constraint points, and its Liberty tables carry those points as their own index. A figure read between points is interpolated in the same way as in the library's tables, and a reader that looks outside a table's index stops with an error, so a point missing from the list fails the build instead of being guessed.

| Cell | Slews (ns) | Loads (pF) | Read there |
|---|---|---|---|
| sg13g2_inv_1 | 0.0186, 0.06333, 0.2156 | 0.001, 0.004162, 0.01732, 0.3 | FO4 (51.9 ps into 12.38 fF), the pin capacitance, tests/test_kit.sh at 0.0186 ns and 0.3 pF |
| sg13g2_xor2_1 | 0.0186, 0.06333, 0.2156 | 0.001, 0.004162, 0.01732, 0.07208 | FO4 (128 ps into 19.6 fF), the pin capacitance, the toggle bench's slews into four INV_X1 inputs |
| sg13g2_xnor2_1 | 0.0186, 0.06333, 0.2156 | 0.001, 0.004162, 0.01732, 0.07208 | FO4 against XNOR2_X1, the pin capacitance |
| sg13g2_and2_1 | 0.0186, 0.06333, 0.2156 | 0.001, 0.004162, 0.01732, 0.07208 | FO4 against HA_X1's CO, the pin capacitance |
| sg13g2_a21oi_1 | 0.0186, 0.06333, 0.2156 | 0.001, 0.004162, 0.01732, 0.07208 | FO4 against MAJ3_X1, the pin capacitance |
| sg13g2_buf_2 | 0.0186, 0.06333, 0.2156 | 0.001, 0.004162, 0.01732, 0.07208 | FO4 against BUF_X2, the pin capacitance |
| sg13g2_dlygate4sd3_1 | 0.0186, 0.06333, 0.2156 | 0.001, 0.004162, 0.01732, 0.07208 | FO4 against DLY_X1, the pin capacitance |
| sg13g2_dfrbpq_1 | 0.0186, 0.2156 | 0.004162, 0.01732, 0.3 | clock to Q at the middle of the tables, at its FO4 point and at 0.0186 ns and 0.3 pF; setup and hold at 0.51636 ns on both pins; clock energy and pin capacitance at 0.2156 ns |

## Checks of the characteriser

Signoff's arcs check simulates each delay and slew table again at grid points and bends, and capacitance, leakage and energy at one point. Two figures are not re-simulated by signoff, and each is compared with a second simulation in `make test`:

- FO4 (tests/test_fo4.sh). A chain of six INV_X1, each loaded by the next and three more copies, is simulated at tt, and the mean delay of its fourth stage must lie within 10 % of the FO4 delay from the tables.
- The comparison with the kit (tests/test_kit.sh). The characteriser's sg13g2_inv_1 at tt is compared with the kit's own Liberty at 0.0186 ns and 0.3 pF, a grid point of both, where rise and fall differ by 25 %, so a swapped edge shows. Delays and slews must agree within 10 %, the bar of signoff's reference check for extracted netlists, and the rise plus fall energy within the factor of 1.35 of its arcs check, because the kit splits a cycle's energy between the edges in its own way.

Both were run by `bash .ci/run` on a clean clone of commit 5a4531c, after the tt session of `make -j2 models`:

| Figure | This characteriser | Kit or chain | Ratio |
|---|---|---|---|
| sg13g2_inv_1 cell_rise (ns) | 0.84376 | 0.84949 | 0.993 |
| sg13g2_inv_1 cell_fall (ns) | 0.67335 | 0.68239 | 0.987 |
| sg13g2_inv_1 rise_transition (ns) | 1.2087 | 1.2116 | 0.998 |
| sg13g2_inv_1 fall_transition (ns) | 0.89814 | 0.90274 | 0.995 |
| sg13g2_inv_1 rise plus fall energy (pJ) | 0.0038789 | 0.0029666 | 1.308 |
| INV_X1 FO4 delay, tables against the chain (ps) | 62.6 | 67.2 | 0.932 |

The tables read FO4 7 % faster than the chain, because the chain's input edges are not straight ramps and its gate loads are not linear capacitors.

tests/test_groups.sh reads the committed tt Liberty and checks that FA_X1 S has a slow and a fast group for every pin and sense, that each side state lies in exactly one of them, and that their delays differ. It then runs XNOR2_X1's pin A with B low and with B high, and MAJ3_X1's pin A with B high and C low and with B low and C high, at 215.6 ps and 17.32 fF with a rising and then a falling input, from decks set up by hand in tests/cases/groups/, and requires each delay of the matching group in the tt Liberty to lie within 0.5 % of the deck's. The decks and the Liberty agreed within 0.2 % (tests/test_groups.sh in the run of `bash .ci/run` on a clean clone of commit 39dba12). XNOR2_X1's two side states differ by 17 and 27 % in delay and MAJ3_X1's by 1.0 and 1.7 %, and the rising and falling edges by more. Copies of the Liberty in which the two groups from A of XNOR2_X1, or of MAJ3_X1, carry each other's `when` must fail, as must a missing Liberty. tests/test_session.sh runs the side-state ranking itself. It characterises the kit's sg13g2_a22oi_1, whose four pins each have three side states, at tt, and checks that every group kept states of its own. It also characterises two of the kit's sg13g2_xor2_1 in series as a three-input XOR and checks that every pin and sense gets a slow and a fast group with disjoint whens, the fast one with the smaller sum of delays at the ranking points. The Liberty writer must take both results.

tests/test_slowest.sh checks the slow groups against every state that they cover. It runs CMP42_X1's pin X1 on the extracted netlist at 2.5 ns and 1 fF, at tt and ss, in each side state that a group from X1 to CARRY or SUM covers, one transient for each state with a rising and then a falling input and every output at 1 fF. Each `cell_rise` and `cell_fall` of those groups in the committed Liberty must lie within 5 % or 2 ps of the slowest of the states that its `when` covers. The deck's largest step is 10 ps, and against a run at 5 ps no delay moved by more than 1.3 ps at tt. A missing Liberty and one cut off inside CMP42_X1 must fail.

## Flip-flops

A cell with an `ff` entry in scripts/char/cells.tcl (DFF_X1, and the kit's sg13g2_dfrbpq_1 with RESET_B tied high) is characterised in one circuit of its own, with a ramp source on CLK and on D and a capacitor on each output. A latch can rest at its metastable point in an operating point, so every transient starts with a clock pulse on the fastest slew that loads a known state, and nothing is measured before it. The runs of one corner are:

| Run | Count | Gives |
|---|---|---|
| clock to output | 25 per output | CLK to Q and QN delay, slew and energy at each clock slew and load, capturing a 1 and then a 0 |
| reference | 4 | the settled CLK to Q delay at each clock slew of the constraint grid and 1 fF, which the searches judge against |
| quiet clock | 5 for each stored level | CLK rise and fall energy with D equal to Q, and the CLK capacitance |
| hidden data | 5 for each clock level | D rise and fall energy with CLK held, and the D capacitance |
| leakage | one operating point | power in each of the 8 states of CLK, D and Q |
| setup and hold | 4 x 16 searches | the limit for D rising and falling at each D and CLK slew of the constraint grid |
| pulse width | 4 x 4 searches | the least CLK high and low time at each CLK slew of the constraint grid, for a captured 1 and 0 |

Setup, hold and pulse width use the kit's own constraint grid, 0.0186, 0.51636, 1.263 and 2.5074 ns on D and on CLK.

### Searches

Setup is the time from the D edge to the CLK edge, and hold the time from the CLK edge to the D edge that leaves the captured level, both between 50 % points. Pulse width is the time between the 50 % points of the two CLK edges. Where the pulse is shorter than a ramp, the two ramps meet at a peak below the rail. A step passes only when Q crosses 50 % no later than 10 % after its settled delay and Q and QN end within 10 % of VDD of the rails that the captured value sets. Without the delay limit the search would converge on the edge of metastability, where the flip-flop still captures but Q leaves far later than the delay table says, and a path that meets setup with zero slack would miss at the next stage.

Each search steps on a lattice of 1.25 ps. It first runs both ends of a starting bracket, and then bisects until the bracket is at most 8 steps (10 ps) wide, and the passing end is the limit. The starting bracket comes from the points already searched:

| Point | Starting bracket |
|---|---|
| first point of a table | the seed, plus and minus a quarter of the two ramps plus 0.2 ns times the corner's slow factor for setup and hold, and 0 to the clock ramp plus 0.5 ns times the slow factor for pulse width; for the falling edge's table, 32 steps about the rising edge's limit at the same point |
| second point along the first row or column | 32 steps about the limit before it |
| further points along the first row or column | 8 steps about a prediction linear in the square root of the slew from the two limits before it |
| any other point | 8 steps about the limit at the neighbouring D slew plus the limit at the neighbouring CLK slew less the limit at both |

The square-root prediction was chosen from DFF_X1's limits at tt, which grow about as the square root of the slew: it predicted the third and fourth points of its first rows and columns within 8 steps, where a prediction linear in the slew was up to 88 steps off. A bracket whose passing end fails is moved up, its failing end becoming the lower end and its width doubled, and one whose failing end passes is moved down in the same way. A search may widen its bracket 5 times. One that still has not bracketed its limit, or a pulse-width search whose least value passes, prints an error and stops the session. The steps run inside the session in ngspice's control language, and each prints its point, the time at which it judged Q and the three voltages. The Tcl reader repeats every search from these figures and from the limits that it found before, and stops where ngspice stepped, widened or ended elsewhere.

The clock edge of a step is placed from the step's own time x, so that the data edge of a setup step starts after the loading pulse and the captured level of a hold step arrives at least half of each ramp plus 0.4 ns times the slow factor before the clock. The transient ends 7 output time constants plus 0.3 ns times the slow factor plus 0.2 ns after the later of the last edge and the time at which Q is judged. The largest time step of a search is 15 ps, or the clock-to-output runs' own where that is larger, because a search judges only when and where Q crosses. Against the runs' own step (3 ps at tt, 6 ps at ss), 13 of DFF_X1's 80 limits moved at tt, by at most 10 ps and 0.61 ps on average, and 13 of 80 at ss, by at most 10 ps and 0.81 ps on average, each within one final bracket, and DFF_X1 took 14 % less time than with 10 ps (copies of the session at tt and ss, run side by side, on the netlists of commit 28b1c4a).

### Leakage

The leakage of every state of every flip-flop is one operating point of flops.cir, which holds a copy of the flip-flop for each state, with its own supply and its own source for the high inputs. Each copy's latch nodes are set by `.nodeset` to the levels of its state: the master's to D with CLK low and to the stored value with CLK high, and the slave's to the stored value. The nodes of each latch and their polarity to its content are named in scripts/char/cells.tcl. The Tcl reader checks every latch node and output against the level of its state and stops where the operating point took another. Beside the combinational cells the first Newton solution of that point failed and gmin stepping dropped the node settings, so the flip-flops have an operating point of their own.

The figures from the operating point were compared once with those of the 1 ms transients that the characteriser used before, for every state of DFF_X1 at tt, and agree within 0.3 %. The transient figures are those of the committed tt Liberty of commit 28b1c4a, and the operating point's those of the tt Liberty of this form, on the same netlist.

| State | 1 ms transient (pW) | Operating point (pW) | Difference |
|---|---|---|---|
| !CLK&!D&!Q | 238.85 | 238.84 | -0.004 % |
| !CLK&!D&Q | 254.60 | 253.91 | -0.274 % |
| !CLK&D&!Q | 252.13 | 252.12 | -0.003 % |
| !CLK&D&Q | 251.56 | 251.55 | -0.006 % |
| CLK&!D&!Q | 238.81 | 238.84 | +0.015 % |
| CLK&!D&Q | 260.25 | 260.26 | +0.006 % |
| CLK&D&!Q | 245.79 | 245.77 | -0.009 % |
| CLK&D&Q | 251.59 | 251.55 | -0.019 % |

### Views

The Liberty cell holds an `ff (IQ, IQN)` group clocked on CLK with next state D, setup_rising and hold_rising groups on D with `constraint_4x4` tables (D slew by CLK slew), a min_pulse_width group on CLK with `width_4` tables (high pulse as rise_constraint, low pulse as fall_constraint, each the larger of the two captured values), rising_edge arcs from CLK to each output, and internal power on CLK and D with `when` conditions for the quiet and hidden runs. The Verilog model registers D on the rising edge of CLK and carries the tt Liberty's values at 0.2156 ns, the middle slew of the delay tables, interpolated on the constraint grid: the specify delays, and the `$setup`, `$hold` and `$width` limits, the larger of the rise and fall constraint in each. Verilog takes no negative limit in `$setup` or `$hold`, so a negative value is written as 0.

## Time

A corner of the whole library is budgeted at 12 minutes on one core, so that tt and ss side by side and then the kit's points fit the 15 minutes of CI's characterisation step. Each session prints, for every cell, its timing groups, its transients and the seconds from its first to its last run, as ngspice's elapsed time gives them. In the run of `bash .ci/run` on a clean clone of commit 70e6e99 (two cores, empty HOME):

| Cell | Groups | Transients at tt | Seconds at tt | Transients at ss | Seconds at ss |
|---|---|---|---|---|---|
| INV_X1 | 1 | 25 | 0.9 | 25 | 0.8 |
| XOR2_X1 | 4 | 100 | 10.6 | 100 | 9.2 |
| FA_X1 | 15 | 300 | 87.2 | 300 | 73.6 |
| DFF_X1 | 5 | 436 | 97.3 | 462 | 116.9 |
| TAP, FILL | 0 | 0 | 0 | 0 | 0 |
| leakage operating points | | | 2.5 | | 2.4 |
| whole session | | 861 | 198.7 | 887 | 203.0 |

The session of the kit's cells at tt took 10.8 s: sg13g2_inv_1 1 group and 12 transients in 0.3 s, sg13g2_xor2_1 4 groups and 48 transients in 2.2 s, and sg13g2_dfrbpq_1 3 groups and 41 transients in 7.5 s. The run of commit f6c2395, on the code before the cut below, took 193.8 s at tt and 183.3 s at ss, so this run was no faster. FA_X1 alone on one core, on the code before the cut and on this code in turn, took 75.9, 64.6, 87.5 and 73.2 s: each run on this code was 15 % faster than the one before it, and the machine slowed by 15 % between the pairs.

The budget of the whole library was checked before CMP42_X1 is drawn, on a stand-in made of two FA_X1 netlists from `signoff extract` wired as a 4:2 compressor (tests/cases/char/CMP42_X1_standin.spice, which `make standin` puts behind the extracted FA_X1). Its outputs share their transients, and its pins have 16 side states each, so every state is ranked and a pin keeps 5 to 11 of them for its tables. Its transients start from operating points that needed gmin stepping in three of the four side states tried, so its entry in scripts/char/cells.tcl skips the first Newton pass (`noopiter`), which saved 5 % of its time in two copies of the session run side by side. Its allowance is 0.5 ns, because its slowest arc takes 0.58 ns at the least slew and load, and with 0.4 ns a copy of the session with five time constants after the falling edge found SUM 0.037 V from its rail at the end of X2's falling half.

On the code of commit f6c2395, with ten time constants and a tenth of a time constant as the step, `make standin` ran the library's cells and the stand-in in one tt session in 692.0 s beside a CI run and in 769.1 s alone, which projected the whole library to 12.4 and 13.7 minutes. About 45 % of FA_X1's time went to the five points with the slowest slews and the least loads, where the ramp is long against the step, and a third of the rest to the time constants after each edge. The windows are now seven time constants long, the allowance is scaled by the corner's slow factor, and the step is a 600th of the ramp where that is longer than a tenth of the time constant. The same session on the code of commit 60ddea8 and on this code ran side by side, beside two reference sessions:

| Cell | Groups | Transients | Seconds, 60ddea8 | Seconds, this code |
|---|---|---|---|---|
| INV_X1 | 1 | 25 | 0.6 | 0.6 |
| XOR2_X1 | 4 | 100 | 7.0 | 5.7 |
| FA_X1 | 15 | 300 | 83.1 | 61.1 |
| DFF_X1 | 5 | 436 | 109.7 | 89.2 |
| CMP42_X1 stand-in: 160 ranking runs with both edges, 552 table runs with both edges, 184 with the rising edge alone and 207 with the falling edge alone | 37 | 1103 | 570.9 | 503.6 |
| whole session, with the leakage operating points | 62 | 1964 | 784.2 | 674.1 |

`make standin` alone on this code took 642.7 s: INV_X1 0.6 s, XOR2_X1 7.4 s, FA_X1 52.9 s, DFF_X1 103.2 s and the stand-in 464.6 s. The machine's speed varies by 10 to 20 % between runs, so only runs side by side compare; the cut was 14 % of the session, 26 % of FA_X1 and 12 % of the stand-in. The cells not drawn yet are estimated at the rates of the run alone: XNOR2_X1 as XOR2_X1 (100 transients, 7 s), HA_X1 with two pins of two side states each at a rate between XOR2_X1's and FA_X1's (100 transients, 13 s), MAJ3_X1 with three pins of two side states each, ranked, at XOR2_X1's rate (at most 150 transients, 11 s), DLY_X1 and BUF_X2 with one group each (25 transients each, 4 s together), and TIE with no arcs. The whole library so comes to about 678 s alone and 709 s beside the other three sessions, 11.3 and 11.8 minutes per corner at tt, within the budget of 12.

In the run of `bash .ci/run` on a clean clone of commit 39dba12, with XNOR2_X1, HA_X1 and MAJ3_X1 drawn, the tt session took 232.2 s and the ss session 242.1 s. At tt XNOR2_X1 took 100 transients in 9.3 s, HA_X1 150 in 18.9 s and MAJ3_X1, with its fast groups, 150 in 15.0 s, where FA_X1 took 67.7 s against 52.9 s in the run alone above.

With CMP42_X1 drawn and given fast groups (42 groups), `make -j3 models` ran the tt session beside the ss session and the kit's in 667.4 s, 11.1 minutes, of which CMP42_X1 took 1218 transients and 450.3 s. In the run of `bash .ci/run` on a clean clone of commit a81b6c3 the tt session took 776.1 s (CMP42_X1 521.0 s) and the ss session 684.7 s, over the 12 minutes, while a second characterisation ran by mistake on other cores of the same machine, so that run is slower than one alone would be. CI's characterisation step took 794 s of its 15 minutes. The windows were cut for that reason.

The windows were then cut to their present form: each half ends at 80 % of the ramp plus the time constants and the allowance, and no earlier than the ramp's end plus five time constants, and X4 and CIN of CMP42_X1 got an allowance of 0.3 ns. Decks of one side state's 25 grid points, written with the session's own procedures at tt, ran with the old windows, the new ones and a quarter of the step: INV_X1 A, XOR2_X1 A, XNOR2_X1 A, FA_X1 A and HA_X1 A in their first side state, MAJ3_X1 A in its second, and CMP42_X1 X1 in its first and X2 in its tenth. Against the quarter step, the worst delay or slew of each deck took the same share of the larger of 2 % and 1 ps with either window, within 0.02 (largest 0.63, MAJ3_X1 A to Y rising at 63.3 ps and 72.1 fF), and the supply energy of each half lay within 1.2 fJ of it with the new windows and within 1.2 fJ with the old (the largest differences at 300 fF, where a half's supply energy is over 400 fJ). The new windows took 7 to 8 % fewer time points, and with an allowance of 0.3 ns the decks of CMP42_X1 X4 (sixth side state) and CIN (first) took 9 % fewer again, with the same worst share as at 0.5 ns (0.45 and 0.49). The tt session of commit 1c1cdf3 and of this code then ran side by side, one core each, beside a run of signoff on two other cores: 874.4 and 806.2 s, CMP42_X1 624.8 and 565.6 s (1218 and 1195 transients: ten of its choices kept another state whose sum of ranking delays differs by less than 0.1 %, mostly states that differ only in inputs that the group's output does not depend on, such as X4 and CIN for COUT), FA_X1 75.8 and 68.5 s, and DFF_X1, whose windows are its own, 104.1 and 109.6 s. Both are slower than the same code alone, so only the share compares: 7.8 % of the session. Outside CMP42_X1, whose kept states moved, every delay and slew of the two Liberty files lay within 0.71 of the bound, and every internal energy entry within 1.2 fJ (HA_X1 CO from B falling, at 2.5 ns and 300 fF). In the run of `bash .ci/run` on a clean clone of commit 8e3b3c7, alone on the machine, the tt session took 635.2 s (CMP42_X1 1195 transients in 438.0 s, FA_X1 68.4 s, DFF_X1 81.0 s) and the ss session 610.3 s, within the 12 minutes, and CI's characterisation step 652 s of its 15 minutes. In the run on a clean clone of commit cfc5348, with DLY_X1 (25 transients, 1.9 s), BUF_X2 (25, 2.4 s) and TIE (no arcs) added and the code unchanged, the tt session took 770.1 s (CMP42_X1 505.6 s, DFF_X1 123.7 s) and the ss session 696.6 s, and the characterisation step 791 s. That is 21 % more time for 2 % more transients, the machine's speed between the two runs, and it puts the tt session over the 12 minutes again. The run on a clean clone of commit cb85374, with the same build, took 706.1 s at tt (CMP42_X1 481.7 s, DFF_X1 97.2 s) and 650.1 s at ss. The ranking of the present form (Side states) runs 79 more transients at tt, all in CMP42_X1. The tt session of commit e370c38 and of commit 3ac713e, which added it, ran side by side, one core each: 855.6 and 950.1 s, CMP42_X1 593.3 and 675.2 s (1195 and 1274 transients), so the ranking costs 11 % of the session, and the same code took 21 % longer on that machine than in the run of cb85374. In the run of `bash .ci/run` on a clean clone of commit 3ac713e the tt session took 997.6 s (CMP42_X1 701.4 s, DFF_X1 143.4 s), the ss session 927.4 s, and CI's characterisation step 1036 s, over its 15 minutes, in the run on a clean clone of commit e3ffc6f, with the same code, 891.5 s (CMP42_X1 649.3 s, DFF_X1 118.3 s), 824.5 s and 931 s, and in the run on a clean clone of commit 46c3591 777.1 s (CMP42_X1 565.2 s, DFF_X1 94.3 s), 743.7 s and 810 s. The budget stays an open row of signoff/pending until the library is inside it with a margin for the machine.

The two reference sessions ran INV_X1, XOR2_X1, FA_X1 and DFF_X1 at tt, one with a quarter of the step and no ramp term, and one with 20 time constants. Against both, every delay, slew and flip-flop limit of this code lay within the larger of 2 % and 1 ps (the largest share of that bound was 0.87, DFF_X1's CLK to Q rise at 0.733 ns and 300 fF), every pin capacitance within 0.4 %, and every pin energy within 1.4 % (0.012 fJ). The internal energy at 300 fF differed by up to 2.5 fJ (12 %) from the quarter step, at DFF_X1's QN fall at 0.733 ns, and the code of commit 60ddea8 differed by the same at the same point: at large loads the internal energy is a small difference between the supply energy and the 432 fJ of the load, and the step sets it to a few fJ.

Before this form, the tt session of the six cells took 704 s and the kit's session 635 s (CI run at 0ba4cf0). The cuts were, in order of their share: the constraint grid of 4 by 4 points with bracketed searches in place of 5 by 5 with 8 fixed steps, and a 15 ps step for the searches (DFF_X1 from 1,038 transients to 436); the kit's cells at their comparison points alone (1,238 transients to 101); a cell's outputs in shared transients and ranking runs that are also points of the tables (FA_X1 from 461 transients to 300); runs with one edge alone for side states kept for that edge; and the flip-flops' leakage from an operating point.
