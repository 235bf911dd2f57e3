# ==============================================================================
# config.mk          Sequencer through the stock OpenROAD flow, sky130hd
# ==============================================================================

SEQUENCER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_ROOT     := $(abspath $(SEQUENCER_FLOW_DIR)/../..)
SEQUENCER_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW_DIR)/constraint.sdc

# The flow reads the RTL with its default Verilog frontend, because
# read_slang rejects the power flip-flop's asynchronous set and clear.

# ------------------------------------------------------------------------------
# Corners repaired by the flow
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair works on estimated parasitics, so hold keeps a margin for the
# extracted ones.
export HOLD_SLACK_MARGIN = 0.15

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The die holds two met4 and two met5 stripes of the stock grid.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45

# The ports drive the macro's long control wires, so they get real buffers
# rather than the smallest cell that buffer_ports would choose.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
