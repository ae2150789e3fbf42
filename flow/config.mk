export DESIGN_NAME = tetlo_bandcal
export DESIGN_NICKNAME = tetlo_bandcal
export PLATFORM = sky130hd

BANDCAL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# flow/run.tcl can point BANDCAL_RTL at a copy under build/
BANDCAL_RTL ?= $(BANDCAL_ROOT)/rtl/tetlo_bandcal.sv
export VERILOG_FILES = $(BANDCAL_RTL)
export SDC_FILE = $(BANDCAL_ROOT)/flow/constraint.sdc

# the cts stage erases SDC_FILE before its hooks run
export BANDCAL_SDC = $(SDC_FILE)

export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 20000

export DIE_AREA = 0 0 150 150
export CORE_AREA = 10 10 140 140
export PLACE_DENSITY = 0.55

BANDCAL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BANDCAL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(BANDCAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BANDCAL_ROOT)/flow/post_cts.tcl

export NUM_CORES = 2
export OR_SEED = 7

# every stage that legalises the placement
export PRE_DETAIL_PLACE_TCL = $(BANDCAL_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(BANDCAL_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BANDCAL_ROOT)/flow/padding.tcl
