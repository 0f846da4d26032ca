# filam_ctrl on sky130hd through the stock OpenROAD-flow-scripts flow ($FLOW_HOME).
# Run by scripts/flow.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<work folder>
FILAM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
LIBDIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = filam_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FILAM_ROOT)/rtl/filam_ctrl.sv
export SDC_FILE           = $(FILAM_ROOT)/flow/filam_ctrl/constraint.sdc
# SystemVerilog (logic, always_ff, typed localparams) read by Yosys's built-in slang
export SYNTH_HDL_FRONTEND = slang

# Two corners in every step, so the flow repairs both: slow (ss, 100 C, 1.60 V) for setup,
# fast (ff, -40 C, 1.95 V) for hold. Synthesis maps on the platform's typical Liberty.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# 100 ps over zero: the estimate before extraction may differ from the routed figure
export HOLD_SLACK_MARGIN = 0.1
# Every port is timed from its clock pin, not from the tree's mean arrival (STROBE and COMP
# follow CLK_CAL's pin through gates and the comparator), so the SDC is not read again after
# the tree and the flow's own repair after clock tree synthesis stays in place.
export SKIP_CTS_REPAIR_TIMING = 0

# 34 flops and about 130 gates: a small core, lightly filled so it routes at once
export CORE_UTILIZATION = 30
# fixed detailed-routing seed: the same RTL routes the same way every run
export OR_SEED = 7
# per-corner slack and power into the final metrics
export POST_FINAL_REPORT_TCL = $(FILAM_ROOT)/flow/filam_ctrl/figures.tcl
