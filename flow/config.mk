export PLATFORM    = asap7
export DESIGN_NAME = flebo_ctrl

export VERILOG_FILES = $(addprefix $(FLEBO_ROOT)/rtl/, \
  divider.sv freq_count.sv ref_watchdog.sv out_gate.sv dsm.sv lock_detect.sv band_search.sv \
  gain_trim.sv pi_filter.sv regs.sv sequencer.sv flebo_ctrl.sv)
export SDC_FILE = $(FLEBO_ROOT)/flow/flebo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# A sparser core and placement, so that detailed routing starts from fewer
# pin-access violations, and a setup margin for the step from global-route
# estimates to extracted wires.
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.45
export SETUP_SLACK_MARGIN = 40

export SYNTH_ARGS        = -noabc
export HOLD_SLACK_MARGIN = 20
export POST_FINAL_REPORT_TCL = $(FLEBO_ROOT)/flow/corners.tcl
