# Row template

Every retally row cell is drawn on one template of eight Metal1 tracks. The site is `retally_site` (CLASS CORE, 0.48 x 3.36 um, SYMMETRY Y), and a cell is a whole number of sites wide. Rows are flipped in turn and share their rails, so the template is symmetric about each rail in everything that two rows share. The numbers below are held once in template/template.tcl, which the export, LEF and check scripts read.

## Layers

| Item | Value | Reason |
|---|---|---|
| Site | 0.48 x 3.36 um | one Metal2 pitch by eight Metal1 pitches |
| Metal1 tracks | horizontal, pitch 0.42, offset 0 | rails on tracks 0 and 8, signals on tracks 1 to 7 |
| Metal2 tracks | vertical, pitch 0.48, offset 0.24 | one access column in the middle of each site |
| Metal3 to Metal5 tracks | 0.42 horizontal, 0.48 vertical, alternating | the grid of the kit's technology LEF |
| VSS rail | Metal1, y = -0.12 to 0.12, full width | under the 0.30 um wide-metal width, so track 1 keeps 0.22 um of space |
| VDD rail | Metal1, y = 3.24 to 3.48, full width | as VSS |
| NWell | y = 1.68 to 3.75, x = -0.24 to width + 0.24 | the wells of flipped rows merge over the VDD rail |
| pSD band | y = 1.68 to 3.18, full width | one pSD edge height in every cell |
| PMOS active | y = 1.99 to 2.88 | 0.31 inside the well (NW.c) and 0.33 from a TAP's n-tap strip (pSD.i plus pSD.d1) |
| NMOS active | y = 0.48 to 1.37 | 0.31 outside the well (NW.d) and 0.33 from a TAP's p-tap strip (pSD.j plus pSD.c1) |

The OpenROAD track definitions are in template/make_tracks.tcl and the site in template/retally_site.lef.

## pSD band

Magic writes no implant of its own drawing. It derives pSD from p-diffusion (0.18 um around it) and from PMOS gates (0.30 um around them) when it writes GDS, so the derived lower edge steps by 0.12 um between gates and plain diffusion, and two abutting cells can leave slivers. The export therefore adds the band (y = 1.68 to 3.18 over the full cell width) to each GDS in a KLayout step (scripts/band.py) and merges it with Magic's pSD. The band's lower edge at 1.68 is then the only pSD edge in the lower half of the PMOS region. With PMOS active ending at 2.88, the pSD around a gate ends at 3.18, level with the band top, so the bands of two flipped rows stay 0.36 um apart (pSD.b asks 0.31) and a TAP's n-tap strip keeps the 0.03 um of pSD.d1.

Sign-off reads the exported GDS and never the `.mag`, because a `.mag` is judged as Magic's own GDS without the band.

## Pins

A signal pin is Metal1. Its metal must hold a Via1 landing (0.29 x 0.21 um, either way round) centred on a Metal2 track column and on a Metal1 track from 1 to 7, so that the router reaches it from Metal2 without a Metal1 jog. The rails are the VDD and VSS pins and carry SHAPE ABUTMENT in the LEF. Pin directions in the LEF come from the `*.PININFO` line of the cell's CDL.

Inside the cell, every drawn layer except the rails, the tap strips, the NWell and the pSD band keeps at least half its spacing rule from the left and right sides (0.105 um for Activ, 0.09 um for GatPoly and Metal1), so that any two cells abut in any flip.

## Placement

Every cell LEF declares SYMMETRY X Y, and the site keeps SYMMETRY Y as the kit's CoreSite does. Rows alternate between R0 and MX, so a cell that declares only SYMMETRY Y can stand only in the R0 rows. OpenROAD then leaves every other row empty, and `tapcell` puts no TAP into an MX row.

tests/placement.tcl places the library in OpenROAD. It reads the kit's technology LEF, the site and the committed LEF of every cell in the Makefile's CELLS, makes a core of eight rows at 40 % utilisation with the tracks of template/make_tracks.tcl, runs `tapcell` as below, and places 60 copies of each logic cell in eight chains, one to a row. The copies of each cell take the rows in turn, every chain is spread evenly along its own row, detailed placement then legalises the instances, and `filler_placement` puts FILL into every site that is left. It fails unless `check_placement` passes, every instance has an orientation that both its row and its LEF's SYMMETRY allow, every cell stands in both R0 and MX rows, every row holds a logic cell, a TAP and a FILL, and no site is left empty. `make test` runs it on the committed LEF, which must pass, and on copies that must fail: every cell with only SYMMETRY Y, INV_X1 alone, XOR2_X1 alone, FA_X1 alone, DFF_X1 alone, TAP alone, FILL alone, a missing LEF and a garbled one.

Global placement is not used, because it spread the chains unevenly. With DFF_X1 added it left ROW_7 without a logic cell at 40 %, although every cell stood in both kinds of row. Seeding fills every row before detailed placement, which moves an instance by a few sites and into a neighbouring row only where it must (11 of the 240 on the committed LEF). A cell that declares only SYMMETRY Y is moved out of the MX rows in this way. A library usable only in R0 rows still fits its four rows at 80 %, so the failing copies fail on the orientation check and not on legalisation.

`filler_placement` gives each filler the orientation of its row whatever its LEF declares, and `check_placement` does not compare orientations with SYMMETRY. A FILL that declares only SYMMETRY Y is therefore placed flipped in every MX row without an error. The test compares the orientation of every instance with the SYMMETRY of its master, which catches that copy.

## TAP and tap spacing

Row cells hold no well or substrate ties. TAP is two sites wide (0.96 um) and holds an n-tap strip under VDD and a p-tap strip under VSS, each 0.30 um of Activ centred on its rail and running the full cell width, so that abutted TAPs merge their strips (Act.b). The strips are drawn with Magic's nsd and nsc, and psd and psc types. The kit's Magic tech writes nBuLay under an NWell that holds its ntap type (NBL.a then asks 1.0 um of width and NBL.b 1.5 um between TAPs) and SUBCUT under its ptap type, and neither belongs in a digital cell. A one-site TAP fails pSD.k, because the p-tap's pSD would cover 0.19 um2 against 0.25 um2.

The contacts of both strips are single 0.16 um cuts centred on the Metal2 columns (x = 0.24 and 0.72 in the cell). A tap strip lies under a shared rail, so it meets the strip of a TAP in the flipped neighbouring row, which may sit any number of sites to the side. Cuts that repeat with the site pitch either coincide or stand 0.32 um apart. Cuts on Magic's default 0.34 um grid overlapped partly at a one-site offset and merged into bars, which failed CntB.a1, CntB.b, CntB.b2 and CntB.h1 in signoff's abutment check of the first TAP.

The kit's latch-up rules LU.a and LU.b allow 20 um from any P+ or N+ active to its tie. TAP cells are placed at both ends of every row and at most 36 um apart along it, so that no active lies more than 18 um from a tie along its own rail. The distance across a row, under 3.4 um, raises that to at most 18.4 um. OpenROAD's `tapcell` gets `-distance 36` and `-endcap_master TAP`, because without end caps it starts the first tap one or two distances into the row and a short row gets none. The kit's maximal deck, which signoff runs, checks LU.a and LU.b on the routed block and on the macro. No cell-level check of the spacing is made.

## FILL

FILL is the filler cell, one site wide (0.48 um). It contains the VDD and VSS rails, the NWell and the pSD band of the template and nothing else, so it has no devices and no ties. Its NWell and band merge with those of the cells on either side, and the TAPs of the row tie its well through them. Every gap between cells must be filled, because the NWells of two cells placed two sites apart stand 0.48 um apart, and NW.b asks 0.62 um. A gap of one site leaves the wells touching, and a gap of any width can be closed by FILL alone. The cell is drawn by scripts/fill.tcl, which writes mag/FILL.mag. Its LEF class is CORE SPACER.

## Cells on the template

| Cell | Sites | Area (um2) | Devices |
|---|---|---|---|
| INV_X1 | 3 | 4.84 | sg13_lv_nmos 0.64/0.13, sg13_lv_pmos 0.89/0.13 |
| TAP | 2 | 3.23 | none |
| FILL | 1 | 1.61 | none |
| XOR2_X1 | 7 | 11.29 | sg13_lv_nmos 0.64/0.13 (NOR2 and N gate) and 0.89/0.13 (A and B in series), sg13_lv_pmos 0.89/0.13 |
| FA_X1 | 25 | 40.32 | sg13_lv_nmos 0.64/0.13, sg13_lv_pmos 0.64/0.13 (carry and sum stages) and 0.89/0.13 (output inverters) |
| CMP42_X1 | 49 | 79.03 | FA_X1's, twice |
| XNOR2_X1 | 7 | 11.29 | sg13_lv_nmos 0.89/0.13, sg13_lv_pmos 0.64/0.13 (NAND2 and N gate) and 0.89/0.13 (B and A in series) |
| HA_X1 | 10 | 16.13 | sg13_lv_nmos 0.30/0.13 (NOR2 of A and B), 0.38/0.13 (NAND2) and 0.64/0.13 (outputs), sg13_lv_pmos 0.30/0.13 (NAND2 and NOR2 of A and B) and 0.89/0.13 (outputs) |
| MAJ3_X1 | 6 | 9.68 | sg13_lv_nmos 0.89/0.13, sg13_lv_pmos 0.89/0.13 |
| BUF_X2 | 5 | 8.06 | sg13_lv_nmos 0.64/0.13, sg13_lv_pmos 0.89/0.13 |
| DLY_X1 | 6 | 9.68 | sg13_lv_nmos 0.42/0.48 (stages) and 0.89/0.26 (load on N), sg13_lv_pmos 0.89/0.48 (stages) and 0.89/0.26 (load on N) |
| TIE | 2 | 3.23 | sg13_lv_nmos 0.30/0.13, sg13_lv_pmos 0.30/0.13 |
| DFF_X1 | 20 | 32.26 | sg13_lv_nmos 0.30/0.13 (latches), 0.42/0.13 (clock inverters) and 0.64/0.13 (outputs), sg13_lv_pmos 0.30/0.13, 0.64/0.13 and 0.89/0.13 |

INV_X1 meets its limit of 4.84 um2 (the kit's sg13g2_inv_1 scaled to the 3.36 um row). Two sites (3.23 um2) cannot hold it under the kit's rules. A vertical gate with a contact on each side needs 0.81 um of Activ, because Cnt.c keeps 0.07 um of Activ around each 0.16 um contact and Cnt.f keeps 0.11 um between a contact and the gate (0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.07). Two sites leave 0.75 um once each side keeps 0.105 um, half of Act.b. The 0.05 um enclosure that Cnt.c.digibnd allows inside DigiBnd would still need 0.77 um. Horizontal gates fit in two sites but limit both transistors to about 0.40 um of width, about half of the kit's inverter (0.74 and 1.12 um). The two-site goal is therefore retired.

XOR2_X1 is the AOI21 of A, B and their NOR2 (N), ten transistors with a restoring output. Both diffusion strips run unbroken under the gates A, B, N, B and A from left to right. The NMOS strip holds VSS, N, VSS, Y, the series node and VSS, and the PMOS strip holds N, the NOR2's series node, VDD, the pull-up node, Y and the pull-up node again. The two pull-up contacts are joined by a strap under the VDD rail. The A wire runs just below the PMOS active, the B wire below it and the N wire below that, with the N gate contacted over a 0.64 um NMOS. Y cannot cross these wires, so it leaves its PMOS contact to the right, runs down the right side of the cell and reaches its NMOS contact from the right, below the A contact on the fifth gate. The cell is drawn by scripts/xor2.tcl, which writes mag/XOR2_X1.mag.

The six-site goal (2.88 um) cannot be met with Metal1 alone. Six sites leave 2.67 um of Activ between the side margins. Five gates in one strip need 2.65 um only when one gap carries no contact in either row (0.18 um instead of 0.38 um). A break in a strip adds at least 0.29 um, because Act.c keeps 0.23 um of Activ beyond each gate and Act.b 0.21 um between the strips. That fixes the strips up to a mirror (NMOS VSS, series node, Y, VSS, N, VSS and PMOS N, series node, VDD, pull-up node, Y, pull-up node), and then the N and Y contacts alternate along the channel between the rows, so the two nets must cross. The gates stand at their minimum spacing, so no poly jumper fits between them, and the crossing would need Metal2. Seven sites allow the full 0.38 um in every gap, where N and Y no longer alternate, and leave room at the right side for the Y path.

FA_X1 is the 28-transistor mirror adder with an inverter on each output. The NMOS network of each stage is the mirror image of its PMOS network, so every gate runs as one poly column through both rows. From left to right the cell holds the input pins, the carry stage (gates A, B, CI, B and A over the PMOS nodes x1, VDD, x1, COB, x2 and VDD), the COB bridge, the CO inverter, the CO bridge, the contact of the sum stage's COB gate, the sum stage (gates COB, A, B, CI, CI, B and A over VDD, x3, SB, x3, SB, x5, x4 and VDD), the SB bridge and the S inverter. The adder transistors are 0.64 um wide, which leaves 1.12 um between the rows for exactly three input wires (A at y = 1.94, CI at 1.60 and B at 1.26, each 0.16 um high) with every gate contact on its own wire. No other Metal1 can cross between the rows there, so COB, SB and CO cross on poly bridges in the diffusion breaks. Each row holds two wire heights over its active, the supply contacts at the outer edge and the node straps and bridge links at the inner edge (y = 0.89 and 2.31), with SB's second strap and the CO link at the outer height where no supply contact is in the way. The S output is the only Metal1 crossing, at the right end beyond the input wires. The sum stage places its COB device at the supply end of the stack (VDD, COB, x3, then A, B and CI in parallel to SB), which computes the same function and brings the COB gate to the edge of its strip. A poly jog just above the NMOS active takes that gate to a contact left of the strip. The Metal1 wire from the COB bridge to that contact (x = 4.16 to 5.86 um, y = 0.89 to 1.05 um) is the only connection from COB to the sum stage's COB gates, because the CO inverter's gate is tied to the COB bridge in poly. The cell is drawn by scripts/fa.tcl, which writes mag/FA_X1.mag.

The 14-site goal (6.72 um, 22.6 um2) is not met, and FA_X1 takes 25 sites. With Metal1 alone, the gap between the rows holds exactly the three input wires, so every other net that changes rows crosses on a poly bridge in a diffusion break of its own (COB, CO and SB), and the sum stage's COB gate needs a contact of its own beside its strip. The goal stays open in signoff/pending.

CMP42_X1 is two FA_X1 side by side, 56 transistors. Adder a takes X1, X2 and X3 and gives COUT from its carry, so COUT never depends on X4 or CIN, and adder b adds adder a's sum to X4 and CIN and gives SUM and CARRY. scripts/cmp42.tcl places the two adders 11.52 um apart, one site closer than their width, joins adder a's S to adder b's A with one Metal2 wire on two via1 (x = 11.13 to 12.39 um, y = 1.995 to 2.205 um, an obstruction in the LEF), and flattens the result, so that mag/CMP42_X1.mag holds no FA_X1 instance and its pin labels are its own. The overlap leaves 0.205 um of Metal1 between adder b's CI wire and adder a's S strip, and a second site would put the wire across the strip. The goal of 1.8 times FA_X1 (45 sites, 72.58 um2) is not met, and CMP42_X1 takes 49 sites. Meeting it needs a drawing in which the two adders share their rows.

XNOR2_X1 is the OAI21 of A, B and their NAND2 (N), the dual of XOR2_X1 with the rows exchanged. It keeps XOR2_X1's gate columns (A, B, N, B and A). The NMOS strip holds N, the NAND2's series node, VSS, the pull-down node, Y and the pull-down node again, with the two pull-down contacts joined by a strap under the Y contact, and the PMOS strip holds VDD, N, VDD, Y, the series node and VDD. The A wire runs low between the rows, B in the middle and N high, and Y goes round the right end of the A wire. Its six-site goal fails for the reason that XOR2_X1's does: with five gates in six sites only the two series nodes can go without a contact, that fixes the strips, and both Y contacts then stand left of the fifth gate column, so the input on that gate would have to cross Y in Metal2. The cell is drawn by scripts/xnor2.tcl, which writes mag/XNOR2_X1.mag.

HA_X1 is fourteen transistors: a NAND2 of A and B (N), an inverter that gives CO from N, a NOR2 of A and B (M), and a NOR2 of M and CO that gives S. The NAND2 and the first NOR2 share the A and B gate columns, so each row holds two stacked strips, 0.30 and 0.38 um wide, and those four pairs of transistors are narrow. The output stages have INV_X1's and XOR2_X1's widths. CO crosses the middle of the cell to reach the S gate, and N and M each reach their own gate through a poly bar with a contact at each end, between which CO passes. It meets its ten-site goal. The cell is drawn by scripts/ha.tcl, which writes mag/HA_X1.mag.

MAJ3_X1 is the inverting mirror carry gate, FA_X1's carry stage with all ten transistors at 0.89 um and without an output inverter. Each row is one strip under the gates B, A, A, B and C. The PMOS strip reads VDD, x1, VDD, x2, Y and x1, with no contact on x2, and the NMOS strip mirrors it. The two A gates stand side by side and are joined in poly between the rows, the B wire dips below the A pin to reach the inner B gate, and the x1 and y1 straps change height at the uncontacted x2 and y2 nodes to pass over the Y contact. It meets its six-site goal. The cell is drawn by scripts/maj3.tcl, which writes mag/MAJ3_X1.mag.

TIE holds HI at VDD and LO at VSS without a gate on either rail. It is a cross-coupled pair: an NMOS with its gate on HI pulls LO to VSS, and a PMOS with its gate on LO pulls HI to VDD. The only DC path of each output is the channel of its own transistor, so the operating point has HI at VDD and LO at VSS, and a cell that starts in the opposite state is brought back by leakage. Both gates run horizontally across their strips, which is what fits the cell into two sites (0.96 um), because a vertical gate with a contact on each side needs the three sites of INV_X1. One site leaves 0.30 um for GatPoly between the side margins, less than the two end caps alone. Each strip is 0.30 um wide, the width of one contact with its Activ enclosure, and leaves 0.18 um of GatPoly end cap on either side within the 0.09 um side margins. The NMOS strip holds VSS at the bottom and LO at the top, and the PMOS strip HI at the bottom and VDD at the top. The HI gate leaves its strip on the left and is contacted above the NMOS active, and the LO gate leaves on the right and is contacted below the PMOS active. HI comes down the left side from the PMOS drain and LO up the right side from the NMOS drain, with both pins at y = 1.68 um on the two Metal2 columns. The extracted netlist settles to HI = 1.2 V and LO within 0.1 uV of VSS in an operating point at tt, ss and ff. The cell is drawn by scripts/tie.tcl, which writes mag/TIE.mag.

DLY_X1 is the tap of the PVTMON8 delay line, two identical inverters of long-channel devices with the inner node N between them. In the line the second stage drives the next DLY_X1, one XOR2_X1 input and 3.36 um of Metal2, while the first drives only the second stage's gate. Two identical stages give equal rise and fall delays only when they see equal loads, so N also carries the gates of an nmos and a pmos (0.89/0.26 each) whose sources and drains sit on their own rails, about the input of an XOR2_X1. Because that load follows the corner as the XOR2_X1 input does, the ratio of rise to fall stays within 0.5 % of one at tt, ss and ff in benches/dly_slice.sp, which holds input B of every XOR2_X1 low. In the line B is the XNOR of TEST_i and L, so it is high while a falling edge runs, and with B at the line's levels the ratio is further from one. Balancing the stages by their PMOS to NMOS ratio alone would save one site, but in schematic runs of that form the ratio moved by 2 % between tt and ss (1.015 to 0.994 with NMOS 0.30/0.50 and PMOS 0.89/0.50). From left to right both rows read Y, the stage 2 gate, the rails, the load gate, the rails, the stage 1 gate and N. The load gate spans the full NMOS height, so the NMOS strip rises from 0.42 to 0.89 um between its two rail contacts. The stage 2 and load gates are joined by a poly bridge over the first rail column, which N reaches on a wire at y = 1.60 to 1.76 um above the A contact on the stage 1 gate. A is pinned at x = 2.16 and y = 1.26, and Y at x = 0.24 and y = 1.68. The cell is drawn by scripts/dly.tcl, which writes mag/DLY_X1.mag.

benches/dly_slice.sp measures the middle of five DLY_X1 in a chain driven by a ramp, each tap loaded by the next DLY_X1, input A of an XOR2_X1 whose B is held low, and the wire as a capacitor of 0.26 fF from the Metal2 area and perimeter capacitances of the kit's Magic extraction rules. The rows dly_rise and dly_fall hold the delay to 0.42 to 0.46 ns at tt, and dly_balance holds the ratio to 0.97 to 1.03 at tt and ss. On the extracted netlists:

| Corner | Rise (ns) | Fall (ns) | Rise over fall |
|---|---|---|---|
| tt (1.20 V, 25 C) | 0.439 | 0.437 | 1.005 |
| ss (1.08 V, 125 C) | 0.702 | 0.699 | 1.004 |
| ff (1.32 V, -40 C) | 0.300 | 0.299 | 1.002 |

The ff figures come from ngspice on the same deck, because signoff runs the cell configuration at tt and ss only.

BUF_X2 is an inverter of INV_X1's size driving two INV_X1 fingers in parallel, which share the Y drain. Each row is one strip under the gates A, N and N, and reads N, the shared supply, Y and the supply again from left to right. A is contacted just above the NMOS active and pinned at y = 1.26 um, with its pad reaching right under the pin. N rises along the left side of the cell from its two contacts and crosses over the A gate at y = 1.68 um to a contact on the first output gate, and a poly bar under Y joins the second output gate to it. Y is pinned at 1.68 um right of that contact. The shared VSS contact holds a single cut, so that its strap ends 0.18 um below the A pin. The cell is drawn by scripts/buf2.tcl, which writes mag/BUF_X2.mag.

The four-site goal (1.92 um, 6.45 um2) cannot be met, and BUF_X2 takes five sites. The PMOS devices fill the whole PMOS height, so the three gates stand in one strip with four contacted nodes, which needs 1.83 um of Activ (0.07 + 0.16 at each end and 0.51 for each gate with its contact, 0.11 + 0.13 + 0.11 + 0.16). Four sites leave 1.71 um once each side keeps 0.105 um, and the 0.05 um enclosure of Cnt.c.digibnd would still need 1.79 um. The limit lies in the diffusion, so Metal2 would not lift it.

DFF_X1 is a static master-slave flip-flop of 28 transistors. Two inverters make CN and CP from CLK, and each latch is a clocked inverter, a forward inverter and a clocked feedback inverter. The master (node MB, output M) is open while CLK is low and the slave (node S, forward output SB) while CLK is high. Q is inverted from S and QN from Q, so neither output is part of a latch loop. From left to right the cell holds the clock inverters, the master strip (gates D, CP/CN, CN/CP, M and MB), the slave strip (gates M, CN/CP, CP/CN, SB and S) and the output inverters, with each clocked gate given as PMOS/NMOS. The latch transistors are 0.30 um wide, so that the gap between the rows holds five heights for 0.16 um contacts, at y = 0.92, 1.26, 1.60, 1.94 and 2.28 um. CP runs at 1.26 and CN at 1.94 from the clock inverters to the slave, the latch nodes reach their gates above and below the clock wires at 2.28 and 0.92, and M returns to the master's feedback gate at 1.60. The two clocked gates that share MB, and the two that share S, take opposite clocks in the two rows, so CN and CP change heights between them, CN on a step of poly and CP in Metal1. Such a pair stands 0.79 um apart instead of 0.51 um. CP reaches its wire from the NMOS row on a poly jumper beside the clock inverters, the two rows of M meet on the poly of the slave's M gate, and S leaves the slave strip in poly under the SB and Q straps. D is pinned at y = 0.84 below the wires, CLK at 2.10, and Q and QN at 1.68. The 13-site goal (6.24 um) is not met, and DFF_X1 takes 20 sites. With Metal1 alone the clock wires and the node connections fill all five heights. The two crossings therefore take 0.79 um each, a gate contacted beside a clock pad at a neighbouring height stands 0.40 um from it instead of 0.31 um, and the four strips leave three breaks. The cell is drawn by scripts/dff.tcl, which writes mag/DFF_X1.mag.

The density goal is the library's area against the kit's nearest cells. The figure `area_vs_kit` in signoff/retally.toml is the summed area of INV_X1, XOR2_X1, XNOR2_X1, BUF_X2, DLY_X1 and DFF_X1 over that of sg13g2_inv_1, sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_buf_2, sg13g2_dlygate4sd3_1 and sg13g2_dfrbpq_1 (108.864 um2 in the kit's LEF), and its goal is at most 0.70. It stays open in signoff/pending until all six cells are drawn. Areas are the `area_um2` figures of `signoff run signoff/retally.toml`.

## Template check

scripts/template.py holds every exported GDS to this page: width a multiple of 0.48, rails exactly 0.24 um wide on y = 0 and 3.36 with their labels, NWell exactly as above, the pSD band covered with its only edges in the PMOS half at 1.68 and 3.18, PMOS and NMOS active inside their heights, any other Activ a full-width tap strip on a rail, and each signal pin on Metal1 over a track point as above. `make check` runs it on every exported cell.
