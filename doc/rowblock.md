# Routed block

rowblock counts the ones in an eight-bit word. It is placed and routed by OpenROAD-flow-scripts (ORFS) with the library's own cells only, and signoff's routed check holds its GDS to the kit's DRC and LVS and to the cells as they are now drawn. The netlist is written by hand in blocks/rowblock/rowblock.v and is not synthesised.

## Ports

| Port | Direction | Function |
|---|---|---|
| clock | input | clock of every register, rising edge |
| data[7:0] | input | word to be counted |
| count[3:0] | output | number of ones in data, two rising clock edges after the word is applied |
| revision[1:0] | output | constant 2'b10 |
| VDD, VSS | supply | pins on the Metal4 straps |

## Logic

Eight DFF_X1 register the inputs (held[7:0]) and four DFF_X1 register the count, all clocked through the kept buffer clock_buffer (BUF_X2), below which clock tree synthesis builds its own tree. Between the registers, a 4:2 compressor and adders reduce the eight bits weight by weight:

| Instance | Cell | Inputs | Outputs |
|---|---|---|---|
| compress_0 | CMP42_X1 | held[0] to held[3], held[4] on CIN | sum_0 (weight 1), carry_0 and carry_1 (weight 2) |
| add_2_odd, add_2_sum, add_2_sum_inv | XOR2_X1, XNOR2_X1, INV_X1 | sum_0, held[5], held[6] | odd_05, sum_2_n, sum_2 |
| add_2_carry, add_2_carry_inv | MAJ3_X1, INV_X1 | sum_0, held[5], held[6] | carry_2_n, carry_2 |
| hold_delay | DLY_X1 | held[7] | held_7_late |
| half_0 | HA_X1 | sum_2, held_7_late | total[0], carry_3 (weight 2) |
| add_3 | FA_X1 | carry_0, carry_1, carry_2 | sum_3 (weight 2), carry_4 (weight 4) |
| half_1 | HA_X1 | sum_3, carry_3 | total[1], carry_5 (weight 4) |
| half_2 | HA_X1 | carry_4, carry_5 | total[2], total[3] |

The compressor adds five of the eight bits. The other three are added to its sum by two-input gates and an inverting carry: add_2_sum compares the parity of sum_0 and held[5] with held[6], so it gives the inverted sum, and MAJ3_X1 gives the inverted majority. Two INV_X1 restore them. hold_delay holds back held[7], whose path through half_0 was the block's shortest. The QN outputs of all registers are left open. One TIE (revision_tie) drives revision, HI on bit 1 and LO on bit 0.

The netlist holds 12 DFF_X1, 1 CMP42_X1, 1 FA_X1, 3 HA_X1, 1 XOR2_X1, 1 XNOR2_X1, 1 MAJ3_X1, 2 INV_X1, 1 DLY_X1, 1 BUF_X2 and 1 TIE (383 sites, 617.71 um2), and the flow adds TAP, FILL, the clock tree's BUF_X2 and its own TIE cells.

tests/test_rowblock.sh simulates the netlist with Icarus Verilog on the committed models in verilog/. The testbench (blocks/rowblock/rowblock_tb.v) applies all 256 words and compares count with a popcount of each. It also checks revision. A copy of the netlist with the two outputs of half_1 exchanged must fail.

## Timing

blocks/rowblock/rowblock.sdc gives one clock of 5.0 ns on clock, and 1.0 ns of input and output delay on the other ports. The clock reaches the registers through clock_buffer and a tree of three BUF_X2 that clock tree synthesis builds below it (clkbuf_0 driving two leaf buffers of six registers each), 0.21 ns from the port at tt with no skew between the registers. In the tt Liberty after routing, in the run of `bash .ci/run` on a clean clone of commit cfc5348, the longest path (data_reg_1 through compress_0's SUM, add_2_carry, add_2_carry_inv, add_3's S, half_1's CO and half_2's S to count_reg_2) arrives at 1.94 ns, which leaves 3.14 ns of setup slack, and the shortest (data_reg_6 through add_2_sum, add_2_sum_inv and half_0's S to count_reg_0) leaves 0.53 ns of hold slack. Before hold_delay the path from data_reg_7 through half_0 was the shortest, with 0.39 ns.

## Platform

`make block` writes the ORFS platform into build/platform/ from platform/ and template/make_tracks.tcl, and links the kit platform's setRC.tcl from `$FLOW_HOME/platforms/ihp-sg13g2`. ORFS then runs on blocks/rowblock/config.mk with its work folders under build/orfs/, and the final database and GDS are copied to build/rowblock/6_final.odb and build/rowblock/6_final.gds. `make block` took 49 s on two cores in the run of `bash .ci/run` on a clean clone of commit cfc5348, against a budget of 3 minutes, of which ORFS's own stages took 14 s.

| Item | Source |
|---|---|
| technology LEF | the kit's sg13g2_tech.lef |
| cell LEF | template/retally_site.lef and lef/CELL.lef of each cell in the Makefile's CELLS |
| Liberty | build/lib/retally_tt_1p20V_25C.lib as typical, build/lib/retally_ss_1p08V_125C.lib as slow |
| GDS | build/gds/CELL.gds, which holds the pSD band |
| site and tracks | retally_site and template/make_tracks.tcl |
| taps | `tapcell -distance 36 -tapcell_master TAP -endcap_master TAP` (platform/tapcell.tcl) |
| power grid | Metal1 rails (0.24 um) on every row, Metal4 straps 1.2 um wide with VDD and VSS 1.2 um apart every 14.4 um (platform/pdn.tcl) |
| filler | FILL, whenever the Makefile's CELLS holds it, placed after detailed routing |
| GDS layer map | the kit platform's sg13g2.lyt and sg13g2.map |

No kit cell is read, so no step can insert one. The core is 10 rows of 58 sites (27.84 x 33.60 um) at (2.40, 3.36) in a die of 32.64 x 40.32 um. The flow reports 66 % of it filled after the floorplan and 73 % with the 20 TAPs at the row ends, before the clock tree adds three BUF_X2. The rows are shorter than 36 um, so they hold no other TAP. The 9 rows of 54 sites that held the block before DLY_X1, BUF_X2 and TIE came in reached 87 %, and detailed placement failed on four instances.

Without FILL, detailed placement leaves gaps of two sites, where the NWells of the two neighbours stand 0.48 um apart (NW.b asks 0.62 um) and the row's NWell is cut into pieces without a tie (LU.a). In a run of `make block` with FILL left out of the Makefile's CELLS, signoff's routed check found 14 LU.a and 4 NW.b errors in the block.

### Buffers, ties and repairs

platform/config.mk names BUF_X2 as the flow's buffer (`MIN_BUF_CELL_AND_PORTS = BUF_X2 A Y`, `CTS_BUF_LIST = BUF_X2`) and TIE for its tie cells (`TIEHI_CELL_AND_PORT = TIE HI`, `TIELO_CELL_AND_PORT = TIE LO`), so `repair_design`, clock tree synthesis, the timing repairs after it and tie fanout repair all run with the library's cells. Tie fanout repair gives each of the two revision nets a TIE of its own in place of revision_tie. DLY_X1 is in `DONT_USE_CELLS` beside TAP, because its function makes it a buffer to the resizer, which otherwise buffered the twelve ports with it. The ports are left unbuffered (`DONT_BUFFER_PORTS = 1`), because the block is sized for its netlist. The library has no antenna diode, so `SKIP_ANTENNA_REPAIR`, `SKIP_ANTENNA_REPAIR_PRE_GRT` and `SKIP_ANTENNA_REPAIR_POST_DRT` stay set.

### Kept cells

`remove_buffers` and the resizer would remove buffers and delay cells that the netlist asks for. blocks/rowblock/dont_touch.txt lists the cells whose instances are kept (BUF_X2 and DLY_X1, one name to a line), and platform/dont_touch.tcl runs `set_dont_touch` on each of their instances before the floorplan (`PRE_FLOORPLAN_TCL`), here clock_buffer and hold_delay. Later global connections skip an instance that is not to be touched (ODB-0383), so the script joins every cell's VDD and VSS pins to the supply nets first.

## Checks

The `[routed]` section of signoff/retally.toml names build/rowblock/6_final.odb and build/rowblock/6_final.gds. Signoff's routed check passes when every drawn row cell is in the block as it is now drawn, and the block's GDS has no error in the kit's DRC decks (the main deck with LU.b and the maximal deck with LU.a) and matches its netlist in LVS. In the run of `bash .ci/run` on a clean clone of commit cfc5348 it gave:

| Item | Result |
|---|---|
| uses/BUF_X2, uses/CMP42_X1, uses/DFF_X1, uses/DLY_X1, uses/FA_X1, uses/FILL, uses/HA_X1, uses/INV_X1, uses/MAJ3_X1, uses/TAP, uses/TIE, uses/XNOR2_X1, uses/XOR2_X1 | as now drawn |
| lvs | 530 devices match |
| drc/KLayout | no violation |
| routed_instances | 189: 140 FILL, 20 TAP, 12 DFF_X1, 4 BUF_X2, 3 HA_X1, 2 TIE, 2 INV_X1 and one each of CMP42_X1, FA_X1, XOR2_X1, XNOR2_X1, MAJ3_X1 and DLY_X1 |
