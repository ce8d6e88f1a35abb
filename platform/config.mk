# RETALLY_HOME and RETALLY_CELLS come from the project's Makefile

export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

# library
export TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(RETALLY_HOME)/template/retally_site.lef
export ADDITIONAL_LEFS = $(RETALLY_CELLS:%=$(RETALLY_HOME)/lef/%.lef)
export TYP_LIB_FILES = $(RETALLY_HOME)/build/lib/retally_tt_1p20V_25C.lib
export SLOW_LIB_FILES = $(RETALLY_HOME)/build/lib/retally_ss_1p08V_125C.lib
export FAST_LIB_FILES =
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(RETALLY_CELLS:%=$(RETALLY_HOME)/build/gds/%.gds)
# the delay cell is a buffer by its function, and the resizer must not take it as one
export DONT_USE_CELLS = TAP DLY_X1

# rows, taps and grid
export PLACE_SITE = retally_site
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export FILL_CELLS = $(filter FILL,$(RETALLY_CELLS))

# routing
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

# buffers and ties
export MIN_BUF_CELL_AND_PORTS = BUF_X2 A Y
export CTS_BUF_LIST = BUF_X2
export TIEHI_CELL_AND_PORT = TIE HI
export TIELO_CELL_AND_PORT = TIE LO

# Only the library's Liberty is read, so no step can place a kit cell. The ports are left
# unbuffered, because the block is sized for its netlist, and the library has no diode, so antenna
# repair stays off.
export DONT_BUFFER_PORTS = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# GDS
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
