# Routed block

rowblock counts the ones in an eight-bit word. It is placed and routed by OpenROAD-flow-scripts (ORFS) with the library's own cells only, and signoff's routed check holds its GDS to the kit's DRC and LVS and to the cells as they are now drawn. The netlist is written by hand in blocks/rowblock/rowblock.v and is not synthesised.

## Ports

| Port | Direction | Function |
|---|---|---|
| clock | input | clock of every register, rising edge |
| data[7:0] | input | word to be counted |
| count[3:0] | output | number of ones in data, two rising clock edges after the word is applied |
| VDD, VSS | supply | pins on the Metal4 straps |

## Logic

Eight DFF_X1 register the inputs (held[7:0]) and four DFF_X1 register the count. Between them, a 4:2 compressor and adders reduce the eight bits weight by weight:

| Instance | Cell | Inputs | Outputs |
|---|---|---|---|
| compress_0 | CMP42_X1 | held[0] to held[3], held[4] on CIN | sum_0 (weight 1), carry_0 and carry_1 (weight 2) |
| add_2_odd, add_2_sum, add_2_sum_inv | XOR2_X1, XNOR2_X1, INV_X1 | sum_0, held[5], held[6] | odd_05, sum_2_n, sum_2 |
| add_2_carry, add_2_carry_inv | MAJ3_X1, INV_X1 | sum_0, held[5], held[6] | carry_2_n, carry_2 |
| half_0 | HA_X1 | sum_2, held[7] | total[0], carry_3 (weight 2) |
| add_3 | FA_X1 | carry_0, carry_1, carry_2 | sum_3 (weight 2), carry_4 (weight 4) |
| half_1 | HA_X1 | sum_3, carry_3 | total[1], carry_5 (weight 4) |
| half_2 | HA_X1 | carry_4, carry_5 | total[2], total[3] |

The compressor adds five of the eight bits. The other three are added to its sum by two-input gates and an inverting carry: add_2_sum compares the parity of sum_0 and held[5] with held[6], so it gives the inverted sum, and MAJ3_X1 gives the inverted majority. Two INV_X1 restore them. The QN outputs of all registers are left open.

The block holds 12 DFF_X1, 1 CMP42_X1, 1 FA_X1, 3 HA_X1, 1 XOR2_X1, 1 XNOR2_X1, 1 MAJ3_X1 and 2 INV_X1 (370 sites, 596.74 um2), and the flow adds TAP and FILL.

tests/test_rowblock.sh simulates the netlist with Icarus Verilog on the committed models in verilog/. The testbench (blocks/rowblock/rowblock_tb.v) applies all 256 words and compares count with a popcount of each. A copy of the netlist with the two outputs of half_1 exchanged must fail.

## Timing

blocks/rowblock/rowblock.sdc gives one clock of 5.0 ns on clock, and 1.0 ns of input and output delay on the other ports. In the tt Liberty after routing, in the run of `bash .ci/run` on a clean clone of commit a81b6c3, the longest path (data_reg_1 through compress_0's SUM, add_2_carry, add_2_carry_inv, add_3's S, half_1's CO and half_2's S to count_reg_2) arrives at 1.70 ns, which leaves 3.16 ns of setup slack, and the shortest (data_reg_7 through half_0 to count_reg_0) leaves 0.39 ns of hold slack. The clock net is not buffered.

## Platform

`make block` writes the ORFS platform into build/platform/ from platform/ and template/make_tracks.tcl, and links the kit platform's setRC.tcl from `$FLOW_HOME/platforms/ihp-sg13g2`. ORFS then runs on blocks/rowblock/config.mk with its work folders under build/orfs/, and the final database and GDS are copied to build/rowblock/6_final.odb and build/rowblock/6_final.gds. The whole flow took 42 s on two cores in that run, against a budget of 3 minutes.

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

No kit cell is read, so no step can insert one. The core is 9 rows of 54 sites (25.92 x 30.24 um) at (2.40, 3.36) in a die of 30.72 x 36.96 um. The netlist fills 76 % of it, and 84 % with the 18 TAPs at the row ends. The rows are shorter than 36 um, so they hold no other TAP.

Without FILL, detailed placement leaves gaps of two sites, where the NWells of the two neighbours stand 0.48 um apart (NW.b asks 0.62 um) and the row's NWell is cut into pieces without a tie (LU.a). In a run of `make block` with FILL left out of the Makefile's CELLS, signoff's routed check found 14 LU.a and 4 NW.b errors in the block.

### Steps left out

The library has no buffer, tie cell or antenna diode yet, and the resizer stops with RSZ-0022 or RSZ-0110 when it finds no buffer. The following steps are therefore turned off in platform/config.mk or replaced in platform/no_buffer.tcl:

| Step | Setting |
|---|---|
| tie fanout repair | `SKIP_REPAIR_TIE_FANOUT = 1` |
| timing repair in the floorplan | `REMOVE_ABC_BUFFERS = 1`, which runs `remove_buffers` instead |
| timing-driven global placement | `GPL_TIMING_DRIVEN = 0` |
| port buffers | `DONT_BUFFER_PORTS = 1` |
| `repair_design` after placement | left out by platform/no_buffer.tcl (`PRE_RESIZE_TCL`) while no Liberty cell is a buffer |
| clock tree synthesis | left out by platform/no_buffer.tcl (`PRE_CTS_TCL`) while no Liberty cell is a buffer |
| timing repair after CTS and global routing | `SKIP_CTS_REPAIR_TIMING = 1`, `SKIP_INCREMENTAL_REPAIR = 1` |
| antenna repair | `SKIP_ANTENNA_REPAIR = 1`, `SKIP_ANTENNA_REPAIR_PRE_GRT = 1`, `SKIP_ANTENNA_REPAIR_POST_DRT = 1` |

### Kept cells

`remove_buffers` and the resizer would remove buffers and delay cells that the netlist asks for. blocks/rowblock/dont_touch.txt lists the cells whose instances are kept (BUF_X2 and DLY_X1, one name to a line), and platform/dont_touch.tcl runs `set_dont_touch` on each of their instances before the floorplan (`PRE_FLOORPLAN_TCL`).

## Checks

The `[routed]` section of signoff/retally.toml names build/rowblock/6_final.odb and build/rowblock/6_final.gds. Signoff's routed check passes when every drawn row cell is in the block as it is now drawn, and the block's GDS has no error in the kit's DRC decks (the main deck with LU.b and the maximal deck with LU.a) and matches its netlist in LVS. The cells that are not drawn yet stand in signoff/pending. In the run of `bash .ci/run` on a clean clone of commit a81b6c3 it gave:

| Item | Result |
|---|---|
| uses/CMP42_X1, uses/DFF_X1, uses/FA_X1, uses/FILL, uses/HA_X1, uses/INV_X1, uses/MAJ3_X1, uses/TAP, uses/XNOR2_X1, uses/XOR2_X1 | as now drawn |
| lvs | 496 devices match |
| drc/KLayout | no violation |
| routed_instances | 120, of which 80 FILL and 18 TAP |
