export DESIGN_NAME = central
export DESIGN_NICKNAME = central
export PLATFORM = ihp-sg13g2

KB_ROOT := $(abspath $(dir $(DESIGN_CONFIG))../..)

export VERILOG_FILES = $(KB_ROOT)/block/central/central.v
export SDC_FILE = $(KB_ROOT)/block/central/central.sdc

# The group's views go beside the platform's, which sets SC_LEF and LIB_FILES
# itself. The platform appends ADDITIONAL_TYP_LIBS to LIB_FILES, so Yosys
# reads the group's typical Liberty in synthesis as any user's design would.
export ADDITIONAL_LEFS = $(KB_ROOT)/lef/kb_central.lef
export ADDITIONAL_TYP_LIBS = $(KB_ROOT)/lib/kb_central_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(KB_ROOT)/lib/kb_central_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(sort $(wildcard $(KB_ROOT)/build/gds/kb_*.gds))

# Repair would take kb_cdly_1 and kb_cdly_2 (X = A) for buffers and remove
# them, so every kb_ instance is held and no kb_ cell is ever inserted, and
# ABC never maps logic onto a kb_ cell.
export PRE_FLOORPLAN_TCL = $(KB_ROOT)/block/central/dont_touch.tcl
export PRE_CTS_TCL = $(KB_ROOT)/block/central/cts_release.tcl
export POST_CTS_TCL = $(KB_ROOT)/block/central/cts_hold.tcl
export POST_GLOBAL_ROUTE_TCL = $(KB_ROOT)/block/central/clock_restore.tcl
export DONT_USE_CELLS += kb_*

# The platform's power ring wants a core of 100 um or more.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.30

export OR_SEED = 1

# The router stops after 25 of its 64 iterations. The Metal2 shorts at
# kb_ddc_1's CLK and W pins (signoff/pending, routed) reached their floor
# of one to four violations by the 21st iteration in a clean-clone make
# test of 2026-12-25, and all 64 iterations took 23 min 15 s of wall time
# and 5,617 s of CPU there.
export DETAILED_ROUTE_END_ITERATION = 25
