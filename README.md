# retally

retally is a standard-cell library and a tiled PVT-monitor macro (PVTMON8) for the IHP SG13G2 process at 1.2 V on its sg13_lv devices. Every layout is a Magic `.mag` file drawn by hand with the kit's tech file, every cell has one hand-written CDL schematic, and Tcl scripts drive Magic, Netgen, KLayout and ngspice to write the other views. The Liberty at tt and ss, the Verilog models and the datasheets come from the project's own characteriser, described in the Characterisation page. The cells sit on an eight-track row template of their own, described in the Row template page.

The library so far holds INV_X1, XOR2_X1, XNOR2_X1, HA_X1, FA_X1, MAJ3_X1, CMP42_X1, DLY_X1, BUF_X2, DFF_X1, TIE, TAP and FILL. Everything else that the library and the macro will hold is listed, with its reason, in signoff/pending.

## Setting up

A fresh machine needs the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Netgen, OpenROAD, ngspice, Tcl (`tclsh`), KLayout's Python module (`$PYTHON_EXE`, else `python3`), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and KLayout on the path, Icarus Verilog and the `signoff` command, which is the project's sign-off tool for DRC, abutment, LVS, extraction, LEF, logic, Liberty and arcs. Then:

    make         # builds every view and runs the sign-off
    make test    # runs the tests; CI calls it

Only a run of `signoff run signoff/retally.toml` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, and is not a sign-off.

`bash .ci/run` is what CI runs: it installs the Debian packages it needs, checks for the tools above, runs `make views check`, `make -j2 models`, `make block`, `make signoff` and `make test`, and prints signoff/pending at the end.

## Targets

| Target | What it does |
|---|---|
| `make gds` | exports mag/CELL.mag with Magic and adds the pSD band with KLayout, into build/gds/CELL.gds |
| `make lef` | writes build/lef/CELL.lef with Magic from the exported GDS |
| `make check` | holds every exported GDS to the row template (scripts/template.py) |
| `make extract` | `signoff extract` of every cell and of the kit cells that the characteriser compares with, into build/extracted/ |
| `make models` | characterises tt and ss, and the kit's cells at tt for the comparison (one ngspice session each, two at a time with `-j2`), and writes the Liberty, Verilog and datasheets under build/ |
| `make block` | places and routes rowblock with OpenROAD-flow-scripts on a platform of the library's own views, into build/rowblock/6_final.odb and build/rowblock/6_final.gds (Routed block) |
| `make signoff` | `signoff run signoff/retally.toml` on what was just built |
| `make copies` | copies the built LEF, Liberty, Verilog and datasheets into lef/, lib/, verilog/ and doc/datasheets/, before a commit; CI never runs it, so the rebuilt check compares each committed copy with a fresh build |
| `make test` | runs tests/run, two tests at a time, whose last line reads 'N passed, N failed'; a test that fails while signoff/pending lists it in a row `test:NAME` counts as a listed miss and does not fail the run, and a listed test that passes fails it |
| `make standin` | characterises the library's cells and a stand-in of CMP42_X1, two FA_X1 netlists wired as a compressor, in one tt session under build/standin/, for the time of the whole library per corner (Characterisation, Time); CI never runs it |

`scripts/lvs.sh CELL` runs Netgen on one exported cell against its CDL while drawing. It ties the cell's wells to its rails as a row's TAP cells do, and it cannot judge a cell without devices, such as TAP or FILL. Sign-off LVS is signoff's.

tests/test_fo4.sh, tests/test_kit.sh and tests/test_bisection.sh need `make models` first. The first two compare the FO4 delay of the tables with an inverter chain in ngspice, and the characteriser's sg13g2_inv_1 with the kit's own Liberty (Characterisation, Checks of the characteriser). The third repeats one setup search of DFF_X1 from the tt session and runs the same search on a copy of the circuit that cannot converge, which must stop the reader (Characterisation, Flip-flops). tests/test_groups.sh also needs them: it runs XNOR2_X1 and MAJ3_X1 in ngspice decks set up by hand and compares each side-state group of the built tt Liberty with them (Characterisation, Checks of the characteriser). So does tests/test_cout.sh, which toggles CIN of the extracted CMP42_X1 at tt for all 16 levels of X1 to X4 and requires COUT to stay within 10 % of VDD of maj(X1, X2, X3), and which must fail on a copy of the netlist with X1 and CIN swapped (Row template, Cells on the template). So does tests/test_slowest.sh, which runs every side state of CMP42_X1's groups from X1 to CARRY and SUM at 2.5 ns and 1 fF at tt and ss and holds each table of the committed Liberty to the slowest state of its group (Characterisation, Checks of the characteriser).

tests/test_search.sh runs the bracketed search of the flip-flop checks in ngspice on steps that pass from a set point up, with limits inside, just outside and far outside the starting bracket, the last widening allowed and one more, which must stop the session, and checks that the Tcl replay agrees (Characterisation, Searches).

tests/test_rowblock.sh runs the testbench of rowblock on the committed Verilog models with Icarus Verilog, over all 256 input words (Routed block, Logic).

tests/placement.tcl places every cell of the Makefile's CELLS from the committed LEF in eight OpenROAD rows, and fails unless each cell stands in both R0 and MX rows (Row template, Placement). `make test` runs it through tests/test_placement.sh.

## Folders

| Folder | Holds |
|---|---|
| mag/ | the layouts |
| cdl/ | the schematics |
| verilog/ | the Verilog models, copied from build/verilog/ |
| lef/ | the committed LEF, copied from build/lef/ |
| lib/ | the committed Liberty at tt and ss, copied from build/lib/ |
| blocks/ | the routed block rowblock: its netlist, SDC, ORFS configuration, testbench and list of kept cells |
| platform/ | the ORFS platform files that `make block` copies into build/platform/ |
| template/ | the site LEF, the OpenROAD track definitions and template.tcl with every template number |
| scripts/ | the export, band, LEF, template-check and LVS scripts, and the characteriser in scripts/char/ |
| benches/ | signoff's benches, such as the supply currents of TAP and FILL |
| spec/ | the locked specification, a copy of the project's lock |
| signoff/ | the sign-off configuration and the pending list |
| tests/ | the test runner, the tests, the OpenROAD placement script and the test cases |
| doc/ | the reference pages, the design review and the datasheets in doc/datasheets/ |

## Step times

Measured by `bash .ci/run` on a clean clone of commit 46c3591, held to two cores with `taskset -c 0,1` and run with an empty HOME, on 2026-12-21, with nothing else running on the machine. The whole run took 26 min 6 s. The budgets are the plan's, and they leave the macro's 27 minutes free within CI's 60.

| Step | Budget on 2 cores | Measured |
|---|---|---|
| GDS, LEF, template check (`make views check`) | 2 min | 12 s |
| extraction and characterisation, tt and ss side by side and then the kit's points (`make -j2 models`) | 15 min | 810 s |
| rowblock through OpenROAD-flow-scripts (`make block`) | 3 min | 48 s |
| `signoff run signoff/retally.toml` (`make signoff`) | 8 min | 517 s, over |
| project tests (`make test`) | 4 min | 178 s |

Each session is one ngspice process on one core. In that run the tt session (all thirteen row cells, 2585 transients) took 777.1 s, over the 12 minutes that the plan gives a corner, the ss session (2633 transients) 743.7 s, and the session of the kit's cells at tt (sg13g2_inv_1, sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_and2_1, sg13g2_a21oi_1, sg13g2_dfrbpq_1, sg13g2_buf_2 and sg13g2_dlygate4sd3_1 at the points that the comparison reads, 254 transients) 23.0 s. In the signoff step the arcs check took 408 s over 1361 items and the four planted faults 108 s. The runs on clean clones of commits e3ffc6f and 3ac713e earlier that day, with the same characterisation code, took 891.5 and 997.6 s for the tt session, 931 and 1036 s for the characterisation step, and 508 and 612 s for the signoff step. The ranking of side states at three grid points (Characterisation, Side states) costs 11 % of the tt session: side by side on one machine, the tt session of commit e370c38 took 855.6 s and that of 3ac713e 950.1 s. The run on a clean clone of commit cb85374, on 2026-12-20 and with the session code of e370c38, had taken 706.1 s for the tt session and 497 s for the signoff step. The three runs of the present code on one day differ by 28 % at tt, so only runs side by side compare. Both budgets are open rows of signoff/pending. The time of each cell is in the Characterisation page, Time.

The macro is not built yet, so its steps have no time.
