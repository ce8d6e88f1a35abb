MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := $(or $(PYTHON_EXE),python3)

CELLS := INV_X1 TAP
TEMPLATE := template/template.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all gds lef views check signoff copies test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views check signoff

views: gds lef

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

# committed copies, refreshed before a commit and never in CI
copies: $(LEF)
	cp $(LEF) lef/

check: $(GDS) scripts/template.py
	$(PYTHON) scripts/template.py $(TEMPLATE) $(GDS)

signoff: views
	signoff run signoff/retally.toml

test:
	bash tests/run

clean:
	rm -rf build
