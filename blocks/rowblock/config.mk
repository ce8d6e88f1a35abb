export DESIGN_NAME = rowblock
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(RETALLY_HOME)/build/platform

export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/rowblock.v
export SDC_FILE = $(DESIGN_DIR)/rowblock.sdc
export DONT_TOUCH_LIST = $(DESIGN_DIR)/dont_touch.txt
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/dont_touch.tcl

# ten rows of 58 sites
export DIE_AREA = 0 0 32.64 40.32
export CORE_AREA = 2.4 3.36 30.24 36.96
export PLACE_DENSITY = 0.85
