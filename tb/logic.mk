LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_HAND_RUN := $(LOGIC_ROOT)/build/logic
LOGIC_RUN = $(SIGNOFF_DIR)/logic
LOGIC_FIT = $(SIGNOFF_DIR)/logic_fit.svh
LOGIC_DESIGN := $(LOGIC_ROOT)/rtl/farna_seq.sv $(LOGIC_ROOT)/rtl/farna_reg.sv $(LOGIC_ROOT)/rtl/farna_logic.sv \
	$(LOGIC_ROOT)/model/farna_model.sv
LOGIC_BENCH := $(LOGIC_ROOT)/tb/farna_tb.sv
LOGIC_RESET := $(LOGIC_ROOT)/tb/farna_reset_tb.sv
LOGIC_FIGURE := sh $(LOGIC_ROOT)/tb/logic_figure.sh
LOGIC_REQUIRE :=

VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
LOGIC_SEED := 1

# Two build jobs, no object cache and no -march flags
LOGIC_VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay -j 2 --top-module farna_tb \
	-MAKEFLAGS OBJCACHE=

# Keep the default goal of an including Makefile
logic_saved_goal := $(.DEFAULT_GOAL)

.PHONY: logic logic-signoff mutants

# The model's parameters come from the block runs at this corner, through
# signoff's header and netlist, before either bench is built. Both benches are
# built from source into an emptied folder on every run, and both run even when
# the other fails, so that every FAIL line is seen.
logic-signoff:
	@test -n "$(SIGNOFF_DIR)" || { echo "Error: SIGNOFF_DIR is not set: run under signoff" >&2; exit 1; }
	@rm -rf $(LOGIC_RUN) $(LOGIC_FIT)
	@mkdir -p $(LOGIC_RUN)
	@tclsh $(LOGIC_ROOT)/benches/model.tcl fit-run $(LOGIC_FIT) > $(LOGIC_RUN)/fit.log 2>&1 || \
		{ echo "Error: the model's parameters could not be made, see $(LOGIC_RUN)/fit.log" >&2; \
		  tail -n 20 $(LOGIC_RUN)/fit.log >&2; exit 1; }
	@status=0; \
	if $(VERILATOR) $(LOGIC_VERILATOR_FLAGS) --Mdir $(LOGIC_RUN)/bench $(LOGIC_FIT) $(LOGIC_BENCH) $(LOGIC_DESIGN) \
		> $(LOGIC_RUN)/bench_build.log 2>&1; then \
		$(LOGIC_RUN)/bench/Vfarna_tb +verilator+seed+$(LOGIC_SEED) +verilator+rand+reset+0 \
			> $(LOGIC_RUN)/bench.log 2>&1; \
		$(LOGIC_FIGURE) failures $(LOGIC_RUN)/bench.log $$? $(LOGIC_REQUIRE) || status=1; \
	else \
		echo "Error: Verilator build failed, see $(LOGIC_RUN)/bench_build.log" >&2; \
		tail -n 20 $(LOGIC_RUN)/bench_build.log >&2; status=1; \
	fi; \
	if $(IVERILOG) -g2012 -Wall -s farna_reset_tb -o $(LOGIC_RUN)/reset.vvp $(LOGIC_FIT) $(LOGIC_RESET) $(LOGIC_DESIGN) \
		> $(LOGIC_RUN)/reset_build.log 2>&1; then \
		$(VVP) -n $(LOGIC_RUN)/reset.vvp > $(LOGIC_RUN)/reset.log 2>&1; \
		$(LOGIC_FIGURE) reset_unknowns $(LOGIC_RUN)/reset.log $$? $(LOGIC_REQUIRE) || status=1; \
	else \
		echo "Error: Icarus build failed, see $(LOGIC_RUN)/reset_build.log" >&2; \
		tail -n 20 $(LOGIC_RUN)/reset_build.log >&2; status=1; \
	fi; \
	exit $$status

# Hand run at tt through signoff, with the full logs, which fails on any failed
# check or unknown output. The variables of this make reach signoff's own.
LOGIC_HAND_LOGS = $(LOGIC_HAND_RUN)/spec/logic/tt/logic

logic:
	@rm -rf $(LOGIC_HAND_RUN)
	@signoff sim signoff/farna.toml logic --corner tt --samples 0 --out $(LOGIC_HAND_RUN) > /dev/null 2>&1 || true
	@cat $(LOGIC_HAND_LOGS)/bench.log $(LOGIC_HAND_LOGS)/reset.log 2>/dev/null | grep -v -E '^(failures|reset_unknowns) =' || true
	@status=0; \
	$(LOGIC_FIGURE) failures $(LOGIC_HAND_LOGS)/bench.log 0 --require-zero || status=1; \
	$(LOGIC_FIGURE) reset_unknowns $(LOGIC_HAND_LOGS)/reset.log 0 --require-zero || status=1; \
	exit $$status

# MUTANTS
# Each patch in tests/mutants/ in its own scratch copy, through both logic
# benches at tt and the reset-code test. Outside CI: about 12 minutes.
mutants:
	bash $(LOGIC_ROOT)/tb/mutants.sh $(LOGIC_ROOT)/build/mutants

.DEFAULT_GOAL := $(logic_saved_goal)
