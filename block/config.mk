# ---------------------------------------------------------------------------
# config.mk  esvio_port4 for OpenROAD-flow-scripts
# ---------------------------------------------------------------------------

ESVIO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = esvio_port4
export DESIGN_NICKNAME = esvio_port4
export PLATFORM        = ihp-sg13g2
export PLATFORM_DIR    = $(ESVIO_ROOT)/build/platform
include $(PLATFORM_DIR)/config.mk

# Sources
# The port is structural, so synthesis is skipped and the netlist is read as written.

export VERILOG_FILES       = $(ESVIO_ROOT)/block/esvio_port4.v
export SYNTH_NETLIST_FILES = $(ESVIO_ROOT)/block/esvio_port4.v
export SDC_FILE            = $(ESVIO_ROOT)/block/esvio_port4.sdc

# Floorplan
# Core origin on whole sites and rows, six rows of 120 sites.

export DIE_AREA  = 0 0 69.12 67.20
export CORE_AREA = 5.76 8.40 63.36 58.80
export PLACE_DENSITY = 0.30

# Flow
# The port's pins are the slices' and the core's, so they are not buffered.

export DONT_BUFFER_PORTS       = 1
export PRE_FLOORPLAN_TCL       = $(ESVIO_ROOT)/block/keep.tcl
export OR_SEED                 = 42
