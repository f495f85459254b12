# ============================================================================
#  config.mk    stock-flow settings of the sequencer
# ============================================================================

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)
CELL_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME    = sequencer
export PLATFORM       = sky130hd
export VERILOG_FILES  = $(SEQUENCER_ROOT)/logic/sequencer.sv
export SDC_FILE       = $(SEQUENCER_FLOW)/constraint.sdc

# ---------------------------------------------------------------- corners
# ss is slower cold than hot at 1.6 V, and ff is fastest cold
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
# One met4 and one met5 strap of the stock grid fit in this core.
export DIE_AREA       = 0 0 46 46
export CORE_AREA      = 5.52 5.44 40.48 40.8
export PLACE_DENSITY  = 0.6

# ---------------------------------------------------------------- leakage
# The cells leak and clock in power-down, so the ports stay unbuffered and
# the clock tree is built of the smallest buffer.
# The tree has one cluster and no dummy loads.
export DONT_BUFFER_PORTS = 1
export CTS_ARGS          = -buf_list sky130_fd_sc_hd__clkbuf_1 -sink_clustering_enable \
                           -sink_clustering_size 10 -sink_clustering_max_diameter 100 \
                           -dont_use_dummy_load -repair_clock_nets
