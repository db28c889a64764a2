# ----------------------------------------------------------------------
# config.mk  ORFS design configuration of the prescaler logic
# ----------------------------------------------------------------------

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = prescaler_logic
export DESIGN_NICKNAME = prescaler_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/clock_gate.sv \
                       $(LOGIC_ROOT)/rtl/ring_counter.sv \
                       $(LOGIC_ROOT)/rtl/calibrator.sv \
                       $(LOGIC_ROOT)/rtl/prescaler_logic.sv
export SDC_FILE      = $(LOGIC_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------

# Pin access in the router costs from a fraction of a second to about a
# minute for each cell type, so adders are built from plain gates and
# synthesis and sizing keep to simple cells and the smallest reset flop.
# The floorplan step's own repair does not read this list.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += $(foreach cell,$(COSTLY_CELLS),sky130_fd_sc_hd__$(cell)_*) \
                         sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dfrtp_4
COSTLY_CELLS = fa ha maj3 mux4 mux2i xor3 xnor3 and3 \
             a222oi a2111o a2111oi o2111a o2111ai a311o a311oi o311a o311ai \
             a41o a41oi o41a o41ai a32o a32oi o32a o32ai a221o a221oi o221a o221ai \
             a2bb2o a2bb2oi o2bb2a o2bb2ai a21bo a21boi o21ba o21bai \
             and4b and4bb or4b or4bb nand4b nand4bb nor4b nor4bb \
             dfstp dfsbp dfbbp dfbbn dfrbp dfxbp

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# ----------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------

# The setup margin keeps repair working until the ring paths clear the
# 0.15 ns that the slow corner must keep.
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

# The tree moves every clock arrival, so the SDC is read again once it is
# built and timing is repaired there instead of in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_ROOT)/flow/post_cts.tcl
export LOGIC_SDC              = $(SDC_FILE)

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

export MAX_ROUTING_LAYER = met4

# The detailed router reuses the access points of global routing instead
# of computing them a second time.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
