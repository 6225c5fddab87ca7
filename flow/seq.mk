SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SEQ_BUILD := $(SEQ_ROOT)/build/rtl
SEQ_SOURCES := $(SEQ_ROOT)/rtl/farna_seq.sv $(SEQ_ROOT)/rtl/farna_reg.sv $(SEQ_ROOT)/rtl/farna_logic.sv
SEQ_COSIM := $(SEQ_BUILD)/farna_logic_cosim.vvp
SEQ_SMOKE := $(SEQ_BUILD)/smoke

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
SEQ_IVERILOG_FLAGS := -g2012 -Wall

# Keep the default goal of an including Makefile
seq_saved_goal := $(.DEFAULT_GOAL)

.PHONY: seq seq-smoke seq-clean

seq: $(SEQ_COSIM)

$(SEQ_COSIM): $(SEQ_SOURCES) $(SEQ_ROOT)/rtl/farna_logic_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(SEQ_IVERILOG_FLAGS) -s farna_logic_cosim -o $@ $^

# ngspice folds deck text to lower case, sim_args included, so the run folder
# holds a link named $root (not $ROOT) for the path in seq_cosim.inc.
seq-smoke: $(SEQ_COSIM)
	@mkdir -p $(SEQ_SMOKE)
	ln -sfn $(SEQ_ROOT) '$(SEQ_SMOKE)/$$root'
	cd $(SEQ_SMOKE) && timeout 120 $(NGSPICE) -b $(SEQ_ROOT)/tests/rtl/cosim_smoke.sp > cosim_smoke.log 2>&1; \
	  status=$$?; grep -E '^(PASS|FAIL|smoke)' cosim_smoke.log; exit $$status

seq-clean:
	rm -rf $(SEQ_COSIM) $(SEQ_SMOKE)

.DEFAULT_GOAL := $(seq_saved_goal)
