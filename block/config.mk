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
# Core origin on whole sites and rows, four rows of 96 sites.

export DIE_AREA  = 0 0 57.60 50.40
export CORE_AREA = 5.76 8.40 51.84 42.00
export PLACE_DENSITY = 0.30

# Flow
# The library has no buffer, so ports are not buffered and no repair
# inserts one.

export DONT_BUFFER_PORTS       = 1
export REMOVE_ABC_BUFFERS      = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export GPL_TIMING_DRIVEN       = 0
export TNS_END_PERCENT         = 0
export OR_SEED                 = 42
export SKIP_REPORT_METRICS     = 1
