# dryad_ctrl through ORFS's stock flow on ihp-sg13g2 (flow/run.sh sets DRYAD_NETLIST and runs it)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ifeq ($(DRYAD_NETLIST),)
  $(error DRYAD_NETLIST is not set: run flow/run.sh)
endif

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = dryad_ctrl
export DESIGN_NICKNAME = dryad_ctrl

# the cell netlist of scripts/synth_ctrl.tcl, with its drive cells: ORFS's synthesis is skipped
export SYNTH_NETLIST_FILES = $(DRYAD_NETLIST)
export VERILOG_FILES = $(DRYAD_NETLIST)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the kit's Liberty; repair at both ends
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# about 110 cells: a small core, rings of the platform's grid around it
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the outputs already have their drive cells (rtl/dryad_ctrl_drive.v): no port buffers, and
# those cells keep their kind and size. Timing-driven placement would remove them as buffers;
# they are held from the first repair on (keep_drive.tcl), not before: repair_design stops
# (RSZ-3006) where it splits a fanout over 8 that includes a held cell
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export POST_RESIZE_TCL = $(FLOW_DIR)/keep_drive.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and 30% of each routing layer held back in global routing
# (the platform's tracks miss that grid, and it holds 5%; with both, one run's global and
# detailed routing took 15 s and 16 s against 6 s and 13 s, both clean)
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2

# not run: the flow's `make lvs` fails as installed on this platform
