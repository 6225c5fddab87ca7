LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_HAND_RUN := $(LOGIC_ROOT)/build/logic
LOGIC_RUN = $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,$(LOGIC_HAND_RUN))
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

.PHONY: logic logic-signoff

# Both benches are built from source into an emptied folder on every run, and
# both run even when the other fails, so that every FAIL line is seen.
logic-signoff:
	@rm -rf $(LOGIC_RUN)
	@mkdir -p $(LOGIC_RUN)
	@status=0; \
	if $(VERILATOR) $(LOGIC_VERILATOR_FLAGS) --Mdir $(LOGIC_RUN)/bench $(LOGIC_BENCH) $(LOGIC_DESIGN) \
		> $(LOGIC_RUN)/bench_build.log 2>&1; then \
		$(LOGIC_RUN)/bench/Vfarna_tb +verilator+seed+$(LOGIC_SEED) +verilator+rand+reset+0 \
			> $(LOGIC_RUN)/bench.log 2>&1; \
		$(LOGIC_FIGURE) failures $(LOGIC_RUN)/bench.log $$? $(LOGIC_REQUIRE) || status=1; \
	else \
		echo "Error: Verilator build failed, see $(LOGIC_RUN)/bench_build.log" >&2; \
		tail -n 20 $(LOGIC_RUN)/bench_build.log >&2; status=1; \
	fi; \
	if $(IVERILOG) -g2012 -Wall -s farna_reset_tb -o $(LOGIC_RUN)/reset.vvp $(LOGIC_RESET) $(LOGIC_DESIGN) \
		> $(LOGIC_RUN)/reset_build.log 2>&1; then \
		$(VVP) -n $(LOGIC_RUN)/reset.vvp > $(LOGIC_RUN)/reset.log 2>&1; \
		$(LOGIC_FIGURE) reset_unknowns $(LOGIC_RUN)/reset.log $$? $(LOGIC_REQUIRE) || status=1; \
	else \
		echo "Error: Icarus build failed, see $(LOGIC_RUN)/reset_build.log" >&2; \
		tail -n 20 $(LOGIC_RUN)/reset_build.log >&2; status=1; \
	fi; \
	exit $$status

# Hand run with the full logs, which fails on any failed check or unknown output
logic:
	@status=0; $(MAKE) --no-print-directory -s logic-signoff SIGNOFF_DIR= LOGIC_REQUIRE=--require-zero \
		> /dev/null || status=1; \
	cat $(LOGIC_HAND_RUN)/bench.log $(LOGIC_HAND_RUN)/reset.log; exit $$status

.DEFAULT_GOAL := $(logic_saved_goal)
