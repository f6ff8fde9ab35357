# Tadlo's logic (tadlo_logic: the controller tadlo_ctrl with its code registers tadlo_codes
# and its decoder tadlo_dec, and its register block tadlo_regs, an APB3 slave on its own
# clock PCLK) through the stock ASAP7 OpenROAD-flow-scripts flow. Run from a run folder as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<project>/flow/config.mk
# (benches/flow.tcl does this). The d_cosim wrapper is simulation only and is not read.

# This folder and the project's root, from this file's own path.
export TADLO_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export TADLO_ROOT     := $(abspath $(TADLO_FLOW_DIR)/..)

export PLATFORM    = asap7
export DESIGN_NAME = tadlo_logic

export VERILOG_FILES      = $(TADLO_ROOT)/rtl/tadlo_logic.sv $(TADLO_ROOT)/rtl/tadlo_regs.sv \
                            $(TADLO_ROOT)/rtl/tadlo_ctrl.sv $(TADLO_ROOT)/rtl/tadlo_codes.sv \
                            $(TADLO_ROOT)/rtl/tadlo_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TADLO_FLOW_DIR)/constraint.sdc

# Synthesis maps to the slow (WC) library; timing repair and the reports see both of the
# kit's library corners, slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 0 C: the operating
# conditions and nom_temperature in the headers of the kit's FF Liberty files).
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Without -noabc, yosys's abc turns the adders into slow ripple chains.
export SYNTH_ARGS = -noabc

# The kit's low-threshold cells, the flavour of the rest of Tadlo (the analog blocks are
# nmos_lvt / pmos_lvt, and the logic's bridge inverters are the kit's _L cells).
export ASAP7_USE_VT = LVT

# A small block: a square core at a modest utilisation, room for the hold buffers.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# No port buffers: each timed output of the controller leaves its register through the
# register's own inverter straight to the port (a buffer there added 23 ps at the slow corner to a path
# that the cadence holds to tens of ps: flow/constraint.sdc), and pd_late reaches pd_s1 by
# its wire alone. The ports' loads are one kit inverter each; the flow's repair of
# fanout and slew buffers the inputs that need it (rst_n).
export DONT_BUFFER_PORTS = 1

# Repair hold with a margin (ps), so that the fast corner keeps it after routing.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# The flow's only seed.
export OR_SEED = 1
