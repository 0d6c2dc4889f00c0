VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp

RTL_MODULES := divider freq_count ref_watchdog out_gate dsm lock_detect band_search gain_trim pi_filter \
               regs sequencer flebo_ctrl
RTL_SOURCES := $(addprefix rtl/,$(addsuffix .sv,$(RTL_MODULES)))
RTL_COSIM   := benches/cosim/flebo_cosim.sv
RTL_BUILD   := build/rtl
RTL_MODELS  := tests/rtl/dco_model.sv
RTL_BENCHES := tb_preset tb_sequencer tb_regs tb_divider tb_out_gate tb_freq_count tb_ref_watchdog tb_gain_trim tb_band_search tb_lock_detect tb_pi_filter tb_dsm tb_flebo_ctrl

RTL_VERILATOR_RUNS := $(addprefix rtl-verilator-,$(RTL_BENCHES))
RTL_ICARUS_RUNS    := $(addprefix rtl-icarus-,$(RTL_BENCHES))

.PHONY: rtl-lint rtl-test $(RTL_VERILATOR_RUNS) $(RTL_ICARUS_RUNS)

# LINT
# Each module on its own, then the top and the d_cosim wrapper.
rtl-lint:
	for module in $(filter-out flebo_ctrl,$(RTL_MODULES)); do \
	  $(VERILATOR) --lint-only -Wall --top-module $$module $(RTL_SOURCES) || exit 1; \
	done
	$(VERILATOR) --lint-only -Wall --top-module flebo_ctrl $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module flebo_cosim $(RTL_COSIM) $(RTL_SOURCES)

# TESTBENCHES
# Every testbench runs under both simulators. Icarus is four-state, so it also
# catches unknown values that Verilator cannot show. A run fails on a non-zero
# exit or on any FAIL line in its log.
rtl-test: $(RTL_VERILATOR_RUNS) $(RTL_ICARUS_RUNS)

$(RTL_VERILATOR_RUNS): rtl-verilator-%:
	@mkdir -p $(RTL_BUILD)/verilator
	$(VERILATOR) --binary --timing --no-sched-zero-delay --timescale 1ns/1ps --build-jobs 1 --top-module $* \
	  --Mdir $(RTL_BUILD)/verilator/$* -o $* $(RTL_SOURCES) $(RTL_MODELS) tests/rtl/$*.sv > $(RTL_BUILD)/verilator/$*.build.log
	@$(RTL_BUILD)/verilator/$*/$* > $(RTL_BUILD)/verilator/$*.log 2>&1; status=$$?; \
	  cat $(RTL_BUILD)/verilator/$*.log; \
	  test $$status -eq 0 && ! grep -q '^FAIL' $(RTL_BUILD)/verilator/$*.log

$(RTL_ICARUS_RUNS): rtl-icarus-%:
	@mkdir -p $(RTL_BUILD)/icarus
	$(IVERILOG) -g2012 -s $* -o $(RTL_BUILD)/icarus/$*.vvp $(RTL_SOURCES) $(RTL_MODELS) tests/rtl/$*.sv
	@$(VVP) -n $(RTL_BUILD)/icarus/$*.vvp > $(RTL_BUILD)/icarus/$*.log 2>&1; status=$$?; \
	  cat $(RTL_BUILD)/icarus/$*.log; \
	  test $$status -eq 0 && ! grep -q '^FAIL' $(RTL_BUILD)/icarus/$*.log
