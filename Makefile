MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := $(or $(PYTHON_EXE),python3)

CELLS := INV_X1 TAP FILL XOR2_X1 FA_X1 CMP42_X1 XNOR2_X1 HA_X1 MAJ3_X1 DLY_X1 BUF_X2 TIE DFF_X1
KIT_CELLS := sg13g2_inv_1 sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_and2_1 sg13g2_a21oi_1 sg13g2_dfrbpq_1 sg13g2_buf_2 sg13g2_dlygate4sd3_1
# extracted for the test of side-state ranking
RANK_CELLS := sg13g2_a22oi_1
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
TEMPLATE := template/template.tcl
CHAR := scripts/char/lib.tcl scripts/char/cells.tcl scripts/char/corners.tcl scripts/char/sequential.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
LIB_tt := build/lib/retally_tt_1p20V_25C.lib
LIB_ss := build/lib/retally_ss_1p08V_125C.lib
LIBS := $(LIB_tt) $(LIB_ss)
KIT_LIB := build/kit/retally_kit_tt_1p20V_25C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheets/%.md) build/datasheets/comparison.md

BLOCK := rowblock
BLOCK_RESULTS := build/orfs/results/ihp-sg13g2/$(BLOCK)/base
ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/blocks/$(BLOCK)/config.mk \
	WORK_HOME=$(CURDIR)/build/orfs RETALLY_HOME=$(CURDIR) RETALLY_CELLS="$(CELLS)" \
	OPENROAD_EXE=$(shell command -v openroad) YOSYS_EXE=$(shell command -v yosys)

.PHONY: all gds lef views check extract models libs verilog datasheets block signoff copies test standin clean
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: views check models block signoff

views: gds lef

models: libs verilog datasheets

libs: $(LIBS) $(KIT_LIB)

verilog: $(VERILOG)

datasheets: $(DATASHEETS)

gds: $(GDS)

lef: $(LEF)

build/gds/raw/%.gds: mag/%.mag scripts/gds.tcl
	@mkdir -p build/log
	CELL=$* OUT=$@ $(MAGIC) scripts/gds.tcl > build/log/gds_$*.log 2>&1 || { cat build/log/gds_$*.log; exit 1; }
	@test -s $@

build/gds/%.gds: build/gds/raw/%.gds $(TEMPLATE) scripts/band.py scripts/template.py
	$(PYTHON) scripts/band.py $(TEMPLATE) $< $@

build/lef/%.lef: build/gds/%.gds cdl/%.cdl $(TEMPLATE) scripts/lef.tcl
	@mkdir -p build/log
	CELL=$* GDS=$< CDL=cdl/$*.cdl OUT=$@ $(MAGIC) scripts/lef.tcl > build/log/lef_$*.log 2>&1 || { cat build/log/lef_$*.log; exit 1; }
	@test -s $@

extract: build/extracted/cells.stamp

build/extracted/cells.stamp: $(GDS) $(CELLS:%=cdl/%.cdl) signoff/retally.toml Makefile
	@mkdir -p build/log
	signoff extract signoff/retally.toml $(CELLS) $(KIT_CELLS) $(RANK_CELLS) > build/log/extract.log 2>&1 || { cat build/log/extract.log; exit 1; }
	touch $@

# one session for each corner and one for the kit's cells at tt; make -j2 shares them between two cores
build/char/tt/results.tcl: build/extracted/cells.stamp scripts/char/session.tcl $(CHAR)
	tclsh scripts/char/session.tcl tt build/char/tt build/extracted $(CELLS)

build/char/ss/results.tcl: build/extracted/cells.stamp scripts/char/session.tcl $(CHAR)
	tclsh scripts/char/session.tcl ss build/char/ss build/extracted $(CELLS)

build/char/kit/results.tcl: build/extracted/cells.stamp scripts/char/session.tcl $(CHAR)
	tclsh scripts/char/session.tcl tt build/char/kit build/extracted $(KIT_CELLS)

# the library's cells and the CMP42_X1 stand-in in one tt session of a folder of their own, for the
# time of the whole library per corner
standin: build/extracted/cells.stamp scripts/char/session.tcl $(CHAR) tests/cases/char/CMP42_X1_standin.spice
	rm -rf build/standin
	mkdir -p build/standin/netlists
	cp $(CELLS:%=build/extracted/%.spice) build/standin/netlists/
	cat build/extracted/FA_X1.spice tests/cases/char/CMP42_X1_standin.spice > build/standin/netlists/CMP42_X1.spice
	tclsh scripts/char/session.tcl tt build/standin/run build/standin/netlists $(filter-out CMP42_X1,$(CELLS)) CMP42_X1

build/lib/retally_%.lib: build/char/$$(firstword $$(subst _, ,$$*))/results.tcl $(LEF) scripts/char/liberty.tcl $(CHAR)
	tclsh scripts/char/liberty.tcl $(firstword $(subst _, ,$*)) $< $@ retally_$* $(LEF) -- $(CELLS)

$(KIT_LIB): build/char/kit/results.tcl scripts/char/liberty.tcl $(CHAR)
	tclsh scripts/char/liberty.tcl tt $< $@ retally_kit_tt_1p20V_25C $(KIT_LEF) -- $(KIT_CELLS)

build/verilog/%.v: $(LIB_tt) scripts/char/verilog.tcl scripts/char/libread.tcl $(CHAR)
	tclsh scripts/char/verilog.tcl $(LIB_tt) build/verilog $*

build/datasheets/%.md: $(LIBS) $(KIT_LIB) build/extracted/cells.stamp scripts/char/datasheet.tcl scripts/char/libread.tcl $(CHAR)
	tclsh scripts/char/datasheet.tcl build/datasheets $(LIBS) $(KIT_LIB) build/extracted $*

build/datasheets/comparison.md: $(LIB_tt) $(KIT_LIB) scripts/char/comparison.tcl scripts/char/datasheet.tcl scripts/char/libread.tcl $(CHAR)
	tclsh scripts/char/comparison.tcl $@ $(LIB_tt) $(KIT_LIB) $(CELLS)

block: build/$(BLOCK)/6_final.odb build/$(BLOCK)/6_final.gds

# ORFS platform
build/platform/config.mk: $(wildcard platform/*) template/make_tracks.tcl
	@test -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	rm -rf build/platform
	mkdir -p build/platform
	cp platform/* template/make_tracks.tcl build/platform/
	ln -s $(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl build/platform/setRC.tcl

build/$(BLOCK)/6_final.odb build/$(BLOCK)/6_final.gds &: build/platform/config.mk $(filter-out %_tb.v,$(wildcard blocks/$(BLOCK)/*)) \
		$(TEMPLATE) template/retally_site.lef $(CELLS:%=lef/%.lef) $(GDS) $(LIBS)
	@mkdir -p build/log build/$(BLOCK)
	rm -rf build/orfs
	$(ORFS) finish > build/log/block.log 2>&1 || { tail -n 40 build/log/block.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/$(BLOCK)/

# committed copies, refreshed before a commit and never in CI
copies: $(LEF) $(LIBS) $(VERILOG) $(DATASHEETS)
	cp $(LEF) lef/
	mkdir -p lib doc/datasheets
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) doc/datasheets/

check: $(GDS) scripts/template.py
	$(PYTHON) scripts/template.py $(TEMPLATE) $(GDS)

signoff: views models block
	signoff run signoff/retally.toml

test:
	bash tests/run

clean:
	rm -rf build
