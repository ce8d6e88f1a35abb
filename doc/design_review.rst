Design review
=============

The first table holds the findings of the review of the first plan, which were fixed in the plan before any cell was drawn. The second holds the cases of the second review of the plan, each of which held for the plan as written. The third holds faults found while building, the fourth the review of the characteriser, the fifth the review of the macro plan, and the sixth the review of the side-state groups of MAJ3_X1. Each row names the test or run that covers it, or says that none exists yet and why. Open items are also rows of signoff/pending.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Fault and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - PMOS active up to 3.00 um put the gate's pSD at 3.30, above the 3.18 band, so flipped rows left 0.12 um of pSD space (pSD.b 0.31) and pSD landed on a TAP's n-tap. NMOS gates from 0.36 um sat 0.18 um from the p-tap pSD (pSD.j 0.30).
     - high
     - PMOS active 1.99 to 2.88 um, NMOS active 0.48 to 1.37 um.
     - Signoff's abutment check passes INV_X1 and TAP in every pair and flip, in rows that share rails. In the run of ``bash .ci/run`` on a clean clone of commit e5aa028, its array (build/signoff/retally/abutment/placed.gds, read by its prBoundary shapes) holds a TAP at x = 6.72 to 7.68 um in the lower row under a flipped INV_X1 at x = 6.24 to 7.68 um in the row above, and flipped TAPs over INV_X1 at x = 0.96 to 3.84 um. tests/test_template.py holds the cases just past each active edge (PMOS top 2.89, PMOS bottom 1.98, NMOS 0.475 and 1.375), each of which fails the template check.
   * - 2
     - OpenROAD's ``tapcell -distance 36`` starts one or two distances into a row, so a cell at x = 0.5 um was 35.5 um from a tie (LU.b 20) and a short row had none. The macro's encoder rows had no TAP.
     - high
     - ``-endcap_master TAP`` with ``-distance 36``, and a TAP in the middle of every macro row and slice.
     - Signoff's routed check runs the kit's decks on rowblock, which has a TAP at both ends of each of its nine rows, and in the run of ``bash .ci/run`` on a clean clone of commit 0ba4cf0 found no violation, LU.a and LU.b included. The macro is not built yet. The spacing rule is in the row template page.
   * - 3
     - The macro benches needed about 120 CPU-minutes before parasitics, against the CI budget.
     - high
     - Encoder bench at 150 MHz with 17 codes, binding rows at tt and ss only, fmax and the large bubble draw in make targets, C-only flat extraction, benches timed before the list is fixed.
     - Measured bench times in the README and ``signoff run signoff/pvtmon.toml`` within budget. The macro is not built, so no test exists yet.
   * - 4
     - The global placer's ``remove_buffers`` deletes DLY_X1 and BUF_X2 from rowblock, so the block stops using every row cell.
     - high
     - ``set_dont_touch`` on those instances.
     - blocks/rowblock/dont_touch.txt names BUF_X2 and DLY_X1, and platform/dont_touch.tcl keeps every instance of them before the floorplan (Routed block). Neither cell is drawn, so rowblock holds neither yet and no run covers the fix.
   * - 5
     - LEF and Verilog written straight into their committed folders made ``[[rebuilt]]`` compare a file with itself, and the layout faults patched a ``.mag`` that signoff never reads without a rebuild.
     - medium
     - Every view is built under build/. ``make copies`` refreshes the committed copies and is never run by CI. The layout faults give ``build = "make gds"``.
     - Signoff's rebuilt check compares lef/, lib/, verilog/ and doc/datasheets/ with their builds in CI and passes for INV_X1 and TAP. The layout faults do not exist yet.
   * - 6
     - Kit-like cell widths gave a 24 um slice and about 70 um of encoder row against 54, a TAP at one end of a slice left active over 20 um from a tie, and the second CMP42's CIN needed a TIE.
     - medium
     - About 24 x 47 um with six encoder rows, TAP mid-row, a TIE in the encoder, LEF size from the tiled layout.
     - Signoff's lef and drc checks on PVTMON8. The macro is not built, so no test exists yet.
   * - 7
     - Kit clock-to-Q, XOR2 and setup gave a launch overhead of 0.40 ns at tt and 0.61 ns at ss, which put the tt sample on tap 5 and cut the ss wrap margin.
     - medium
     - DLY_X1 target 0.38 ns, so tt reaches 5.5 taps, ss 3.2 and ff 8.2. Overheads are taken again from DFF_X1 and XOR2_X1 once characterised.
     - The measure bench (count_tt 4 to 6) and the taps-reached figure against a hand calculation from the Liberty. Neither exists yet.
   * - 8
     - The first P edge loads a count of 8 and COUNT holds an arbitrary value before it, and an unset latch can sit at mid-rail in the operating point.
     - medium
     - ``.ic`` on every flip-flop, nothing read before the third P edge, and the datasheet states when CODE is valid.
     - The encoder and measure benches. Neither exists yet. The rule is in the PVTMON8 page.
   * - 9
     - One table per side state gave CMP42_X1 SUM 80 groups, windows needed up to 15 ns, and setup and hold were left out of the characterisation budget.
     - medium
     - One table per related pin and sense, 5 by 5 tables, windows sized per point, 15 minutes per corner, measured.
     - The characterisation time per corner in the README and signoff's arcs check, which passes INV_X1 at tt and ss. The XOR-type groups are not built yet. Second-review case 1 adds a fastest-state group to this fix.
   * - 10
     - Corner configurations holding only ff, sf and fs stopped at validation, and a ``[[rebuilt]]`` over all five Liberty files failed CI.
     - medium
     - Corner configurations carry all five corners and their own ``[[rebuilt]]``. CI compares tt and ss only.
     - ``make corners`` and ``signoff validate`` on both corner configurations. Neither exists yet.
   * - 11
     - The plan asked for an own LU.a check, which the kit's maximal deck already holds.
     - low
     - No own latch-up check is written.
     - Signoff's routed check on rowblock, whose DRC runs the maximal deck with LU.a.
   * - 12
     - Two cells placed two sites apart leave 0.48 um between their NWells (NW.b 0.62), so a block of the central cells alone cannot pass DRC.
     - medium
     - FILL (one site) is drawn with the routed block.
     - Signoff's routed check on rowblock, with FILL as the only filler, finds no NW.b error. The same block without FILL failed on 4 NW.b and 14 LU.a errors.

Second review of the plan
-------------------------

The cases were found by reading the plan. Each held for the plan as written, and each concerns a part that is not built yet, so none could be simulated. The rule of each fix is written into the page of the part, and each case is a row of signoff/pending until its part is built with the test named here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Fault and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Each XOR-type arc holds only its slowest side state, and its ``when`` claims every state of its sense, so timing analysis also takes the slow delay as the minimum. CMP42_X1 X1 to SUM with X2 to X4 and CIN low passes straight through both sum stages, two stages faster than with X2 and X4 high. A hold check through the fast state is reported clean and fails in silicon.
     - high
     - Each pin and sense gets a group for its slowest side state and a group of its own for its fastest one (Characterisation, Side states).
     - tests/test_groups.sh reads the committed tt Liberty. FA_X1 S has two groups for every pin and sense, each side state of the sense lies in exactly one of them, and their delays differ (A to S, positive: 269.3 ps when B&CI, 239.8 ps when !B&!CI, at 215.6 ps and 17.32 fF). A copy in which the fast group claims the slow group's state fails. Signoff's arcs check passes every group at its own ``when`` at tt and ss. tests/test_session.sh shows the same on a three-input XOR of the kit's xor2.
   * - 2
     - Setup and hold bisection had no pass criterion, so it could converge on the edge of metastability, where Q captures but leaves far later than the delay table says, and a zero-slack path would miss at the next stage.
     - high
     - A step passes only with correct capture and clock-to-Q at most 10 % above its settled value, and the passing end of the last interval is written (Characterisation, Flip-flops).
     - tests/test_char.sh replays recorded searches. A last step whose Q stands just short of half the supply at 1.1 times the settled delay fails, so the limit is the step above it, and one just past half the supply passes. A Q that crosses late but ends at its rail fails, as do a wrong capture and a QN short of its rail, and a search in which every step passed or every step failed stops the reader. tests/test_bisection.sh repeats one setup search of DFF_X1 at tt and runs the same search on a circuit that cannot converge, which stops the reader. In the run of ``bash .ci/run`` on a clean clone of commit 37a0b72, signoff's arcs check passed DFF_X1's setup, hold and pulse width at tt and ss. At tt the table gives a setup of 121 ps for a rising D at 63.33 ps on CLK and 215.6 ps on D, and the cell works at 129.1 ps and is disturbed at 84.69 ps.
   * - 3
     - P has no reset, so it rises on odd or even CLK edges. A self test that changes TEST once per P period races the samplers in one of the two phases, and a good macro fails on some power-ups. The encoder bench sets P with ``.ic`` and never meets the bad phase.
     - medium
     - Each TEST word is held for six CLK periods and COUNT is read at their end, and the self test is simulated from both initial states of P (PVTMON8, TEST timing).
     - None yet. The macro and pvtmon_top are not built.
   * - 4
     - PVTMON8 had no Liberty view, so a path from CODE into a user's register was never timed. CODE follows CLK by about 1.1 ns at ss, and a register fed through 1.6 ns of logic at 400 MHz fails, mixing two counts.
     - high
     - A PVTMON8 Liberty at tt and ss with CLK to COUNT and CODE delays and TEST setup and hold from the flat netlist, used in pvtmon_top (PVTMON8, Timing views).
     - None yet. The macro is not built.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Fault and failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The first TAP let Magic place its tap contacts on its own 0.34 um grid. A tap strip is shared with the flipped row, so two TAPs one site apart in neighbouring rows overlapped their cuts partly, and the merged cuts failed CntB.a1, CntB.b, CntB.b2 and CntB.h1 in signoff's abutment check.
     - high
     - Single cuts centred on the Metal2 columns, so the cuts of two TAPs coincide or stand 0.32 um apart (Row template, TAP and tap spacing).
     - Signoff's abutment check, which passes on the present TAP in every pair and flip.
   * - B2
     - The two-site goal for INV_X1 cannot be met with a vertical gate, which needs 0.81 um of Activ against the 0.75 um that Act.b leaves in two sites. Horizontal gates fit but limit both transistors to about 0.40 um.
     - medium
     - INV_X1 is three sites (4.84 um2), within its limit. The two-site goal is retired, and the density goal is ``area_vs_kit``, the area of six cells over that of the kit's nearest six, at most 0.70 (Row template, Cells on the template).
     - The goals of signoff/retally.toml. ``INV_X1.area_um2`` at most 4.84 passes. ``area_vs_kit`` needs five cells that are not drawn yet and is a row of signoff/pending.
   * - B3
     - Row cell LEF declared ``SYMMETRY Y``, which forbids the flip about the x axis that a cell needs in an MX row. OpenROAD, with eight rows on retally_site, ``tapcell -distance 36`` with TAP as tap and end cap, and global and detailed placement of 60 chained INV_X1, put every INV_X1, end cap and tap into the four R0 rows and left the MX rows empty. A block placed so can pass every sign-off check while using half its rows, and its MX rows hold no tie.
     - high
     - scripts/lef.tcl writes ``SYMMETRY X Y`` for every row cell, and the site keeps ``SYMMETRY Y`` (Row template, Placement).
     - tests/test_placement.sh, run by ``make test``. The committed LEF places INV_X1 and TAP in both R0 and MX rows with a logic cell and a TAP in every row. Copies that declare only ``SYMMETRY Y`` for every cell, for INV_X1 alone and for TAP alone fail, as do a missing and a garbled LEF. Signoff's lef and rebuilt checks pass on the rebuilt LEF.
   * - B4
     - With XOR2_X1 in the library, the placement test's single chain at 30 % utilisation left ROW_7 without a logic cell (two to 32 logic cells in the other rows), so the test failed on a good LEF. The last stop's note had named this risk.
     - medium
     - Eight chains, each with its own pins, at 40 % utilisation (Row template, Placement). The check that every row holds a logic cell is kept.
     - tests/test_placement.sh with INV_X1, XOR2_X1 and TAP: the committed LEF passes with 10 to 20 logic cells in every row, and the copies with only SYMMETRY Y for every cell, for INV_X1, for XOR2_X1 and for TAP still fail on the orientation check.
   * - B5
     - One side state per input edge, ranked at 63.3 and 734 ps, left CMP42_X1 X1 to CARRY 11 % under its slowest state at 2.5 ns.
     - high
     - Candidates from three ranking points, each entry from the slowest.
     - tests/test_slowest.sh.

Review of the characteriser
---------------------------

The first form of the characteriser put a copy of the cell for every pin, output and side state of every cell into one netlist, and ran all copies together in one transient at each grid point, 25 transients per corner. It was reviewed after it had characterised INV_X1 and TAP. The reviewer ran its scripts on stand-ins for the library (the kit's schematic netlists of sg13g2_dlygate4sd3_1, buf_2, xor2_1, a22oi_1 and tiehi, a 28-transistor mirror adder and two of them as a 4:2 compressor, 247 copies in all) at tt with ngspice-45 and one thread.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Fault and failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Shared transients grow with every copy. Single grid points of the 247-copy deck took 8 to 38 minutes (2.5 ns and 1 fF: 6,356 time points, 2.8 GB), at least 30,894 time points per corner, about 4 to 5 hours against 15 minutes. The step followed the fastest cell and the window the slowest, the 66 leakage copies rode along in every transient, and every side state was run at every point.
     - high
     - One small circuit per group (pin, output and sense), loaded with ``source`` and dropped with ``remcirc`` in the one session of the corner, with its own window and step. Side states are ranked at two grid points and only the slowest is tabled. Leakage is one operating point of its own, and only the measured vectors are saved (Characterisation, Sessions and Side states).
     - The session times of ``make -j2 models`` in the README. In the run of ``bash .ci/run`` on a clean clone of commit 5a4531c, INV_X1, TAP and sg13g2_inv_1 at tt took 1.9 s for 50 transients on one core, and tests/test_session.sh ran sg13g2_a22oi_1 (four groups of three side states, 174 transients) in 13.5 s. The library's time is measured again as each cell is added.
   * - C2
     - A slow cell such as DLY_X1 beside INV_X1 stretched every window, and a drive of 20 for DLY_X1 would have raised the bound to 58,894 time points and 131 ns transients.
     - medium
     - Covered by the fix of C1, because each group now has the window of its own cell.
     - None yet. DLY_X1 is not drawn.
   * - C3
     - The settle check allowed 2 % of VDD, worth 8.6 fJ at 300 fF against an internal energy of about 3.2 fJ. INV_X1 with a drive of 1.2 in place of 5 ended 13.6 mV short of the rail and passed, and rise_power at 18.6 ps and 300 fF came out -1.57 fJ where it is 3.35 fJ.
     - high
     - The energy put into each load is taken from the output's measured rise in each half window, and the check allows 1 % of VDD.
     - Run on INV_X1 at tt with the session of this fix and the drive changed in a copy of the cell table: a drive of 1.2 now stops the session (Y at 1.1864 V, not settled), and a drive of 1.6 gives rise_power at 18.6 ps and 300 fF of 3.458 fJ against 3.337 fJ with the drive of 5, 3.6 % apart where the first form was 19 % apart.
   * - C4
     - A cell with outputs and no inputs (the kit's tiehi as TIE) stopped the Liberty writer with "has no arcs", and marking it physical would drop its pins.
     - medium
     - An output whose function is constant is written with its function and no arcs.
     - tests/char.tcl writes a tie cell with HI and LO and its Verilog model, and still refuses a logic output without arcs.
   * - C5
     - The writer refuses an output with both senses from one pin. CMP42_X1 CARRY is such an output and was missing from the list in the Characterisation page.
     - medium
     - The list names CARRY. The groups for both senses come with XOR2_X1.
     - Signoff/pending row ``plan:case:xor_fastest_side_state``.
   * - C6
     - Leakage includes the current of the high inputs' source (16.8 pA of 54.3 pA for INV_X1 with A high at tt), which would be a factor of 1.45 if leakage were taken from VDD alone.
     - none
     - None. Signoff's arcs check takes all sources (65.21 pW for that state at tt) and passes.
     - Signoff's arcs check at tt and ss.
   * - C7
     - With every side state at every point, the first form's per-entry merge took slew and energy from the state with the largest delay, which can differ from the largest slew (sg13g2_a22oi_1 A1: 292.6 against 342.5 ps at 2.5 ns and 1 fF).
     - low
     - Each edge's tables now come from one side state, the slowest by delay at two grid points. Signoff asks for the delay of the slowest state, and its check of slews and energy in a multi-state cell is seen once such a cell of the library is characterised.
     - None yet. The library's first cells with several side states are FA_X1 and MAJ3_X1.

Review of the macro plan
------------------------

These findings come from the review of the macro plan in the Design review of the first plan, which worked each case from the committed Liberty of DFF_X1 and XOR2_X1 in operation, at limits and against the budgets. The macro is not built, so the rows of its parts name the benches that are to cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Fault and failing case
     - Severity
     - Fix
     - Test or run
   * - M0
     - Launches alternate in sense, and with TEST XORed straight into the sample the sampler's setup differs by about 55 ps between a rising and a falling D, so COUNT alternates 3, 2, 3, 2 at a fixed ss corner.
     - high
     - D_i = tap_i ^ TEST_i ^ !L, so a reached tap always gives a rising D and a 1. DLY_X1's rise and fall delays match within 3 %.
     - The measure bench's spread, limit 0 at tt and ss. None yet. The macro is not built.
   * - M1
     - L drove the first DLY_X1, eight TEST gates and 47 um of Metal2, about 50 fF, so the tt reach fell to about 4 taps and COUNT read 3 or 4.
     - high
     - L drives only the first DLY_X1 and one BUF_X2, which drives the TEST gates.
     - The measure bench and the taps reached against a hand calculation from the Liberty. None yet.
   * - M2
     - The encoder bench at 150 MHz needs a full traverse, and the ss chain with overhead is 6.37 ns against a 6.67 ns period.
     - high
     - Benches at 400 MHz. The encoder bench reads the reach word with TEST = 0 and applies a code c as TEST = c ^ m.
     - The encoder bench at tt and ss. None yet.
   * - M3
     - At 6.8 s per simulated ns the planned benches needed about 42 CPU-minutes per corner against 10.
     - high
     - One start-up per bench, codes at 400 MHz, the first flat run timed before the bench list is fixed.
     - Bench times in the README. None yet.
   * - M4
     - Characterisation of the remaining cells overruns its budget. DFF_X1 took about 528 of the 704 s of the tt session at 0ba4cf0, and CMP42_X1 has about 37 groups against FA_X1's 15, so tt would reach 16 to 21 minutes.
     - medium
     - The kit's 4 by 4 constraint grid with bracketed searches, leakage by operating point, the kit's cells only at the points that the comparison reads, a cell's outputs sharing their transients, windows of seven output time constants with a step of at least a 600th of the ramp, and the budget checked on a stand-in of CMP42_X1 made of two FA_X1 netlists (Characterisation, Time).
     - In the run of ``bash .ci/run`` on a clean clone of commit 70e6e99 (two cores, empty HOME), ``make -j2 models`` took 215 s against 1249 s at 0ba4cf0, and the tt session 198.7 s against 704 s. Signoff's liberty and arcs checks pass every drawn cell at tt and ss, and its faults check still catches DFF_X1's halved clock-to-output tables. ``make standin`` on this code projects the whole library to 11.3 minutes per corner at tt alone and 11.8 minutes beside three other sessions, and the session itself took 674.1 s there against 784.2 s for the code of commit 60ddea8 beside it (Characterisation, Time). Against a quarter of the step and against 20 time constants, delays, slews and flip-flop limits stayed within the larger of 2 % and 1 ps. tests/test_search.sh and tests/test_char.sh hold the bracket, widening, operating-point and time-step cases.
   * - M5
     - TEST reaches the samplers about 0.2 ns before their clock, so a word switched at a sampling edge is partly captured, and the self test compared COUNT with popcount(TEST) while COUNT is popcount(TEST ^ m).
     - medium
     - Benches switch TEST at P's falling edges. The self test reads m with TEST = 0 first and checks popcount(w ^ m).
     - The encoder bench and the pvtmon_top self test from both initial states of P. None yet.

Review of the side-state groups
-------------------------------

MAJ3_X1's pins drive Y in one sense from two side states (B&!C and !B&C for A). The plan gives a slow and a fast group only to outputs that are not unate. A first form of the change gave every pin and sense with several side states both groups. A reviewer with no part in it ran copies of the session on the extracted netlists at tt, read the groups' `when` conditions for every pin of sg13g2_a21oi_1, MAJ3_X1, FA_X1 and the CMP42_X1 stand-in, and timed MAJ3_X1 B in OpenSTA against ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Fault and failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The first form decided a group's `when` and its fast group by one flag, so a sense of one side state lost its `when`, and the Liberty writer stopped on XOR2_X1 A ("drives Y with both senses, and its positive_unate group has no when"). No Liberty could be written.
     - high
     - A group takes a `when` and a fast group where its output is not unate in the pin, or where the cell's entry in scripts/char/cells.tcl asks for fast groups (MAJ3_X1) and the sense has several states.
     - tests/char.tcl (a sum of one state per sense keeps its `when`; fast_groups splits MAJ3's unate groups, and the same cell without it does not); ``make models``.
   * - G2
     - Given to every unate group, fast groups raise the stand-in's CARRY to 16 groups against the plan's 14, COUT from 3 to 6 and FA_X1 from 15 to 18, and the stand-in took 522.4 s against 496.6 s side by side, about 12.3 minutes projected for the library against 12.
     - medium
     - Only the cells whose entries ask for them get them: MAJ3_X1, and CMP42_X1 once it was drawn, whose CARRY then has 16 groups against the plan's 14. FA_X1 CO keeps the slowest state alone, and the hold optimism that this leaves is a row of signoff/pending. The time is that of the drawn CMP42_X1 in the README's run.
     - tests/hand_groups.tcl runs both states of MAJ3_X1 A by hand against its two groups.
   * - G3
     - The fast state is the one with the least sum of both edges' delays, so in a group of three or more states the fast table can miss the fastest state of one edge. In the stand-in, X1 to SUM (negative sense, rising input, 63.3 ps and 4.16 fF) reads 524.7 ps where !X2&!X3&X4&!CIN gives 430.5 ps, and X4 to CARRY and X2 to COUT are 9 ps off at 0.734 ns and 72 fF. Hold analysis through these arcs is optimistic by that much.
     - high
     - None yet. It is a row of signoff/pending, and belongs to CMP42_X1.
     - None yet.

