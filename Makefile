# FARNA build, main run and tests

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup main test pytest signoff pending clean

all: seq layout

include flow/seq.mk
include flow/flow.mk
include layout/layout.mk
include model/model.mk
include benches/trim.mk
include tb/logic.mk

# PYTHON PACKAGES
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN RUN
# the whole chain at the typical corner, with a plot of the tone at the tank and the loads
main: setup all
	signoff sim signoff/farna.toml chain --corner tt
	$(PYTHON) doc/plot_chain.py build/signoff/farna.sim.chain/spec/chain/tt/chain_wave.txt doc/chain_tt.png

# CROSSINGS
# the short benches at tt and at the crossing corners, run by hand and outside CI
CROSSING_CONFIG := signoff/farna.toml
CROSSING_BENCHES := ac noise s22 loopback cmfb startup
CROSSING_CORNERS := tt:27 ss_hot_low:105 ff_hot_high:105 ss_cold_low:-40 ff_cold_high:-40
CROSSING_RUNS := build/crossings

.PHONY: crossings

# Every bench runs at its own corner's temperature, set with --at because the locked noise row asks for 105 C.
# The corners run one after another, each with at most three ngspice runs at once, and a miss does not stop
# the loop: doc/crossings.py judges the figures and fails on any that is missing.
crossings: setup
	@mkdir -p $(CROSSING_RUNS)
	@for pair in $(CROSSING_CORNERS); do \
		corner=$${pair%%:*}; temp=$${pair#*:}; \
		echo "signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp"; \
		signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp \
			--samples 0 -j 3 --out $(CROSSING_RUNS)/$$corner 2>&1 | tee $(CROSSING_RUNS)/$$corner.log; \
	done
	$(PYTHON) doc/crossings.py --config $(CROSSING_CONFIG) --runs $(CROSSING_RUNS) \
		--reference $(firstword $(subst :, ,$(firstword $(CROSSING_CORNERS)))) \
		--corners $(foreach pair,$(wordlist 2,99,$(CROSSING_CORNERS)),$(firstword $(subst :, ,$(pair)))) \
		--benches $(CROSSING_BENCHES) --output doc/crossings.md

# RECOVERY WITHOUT BLANK
# The recovery bench with blank left low and a record 3 us longer at every corner, the blanked case at
# tt for the curve, and the compression bench at tt. Outside CI: these gate nothing and take about
# 8 CPU-minutes a corner. Without blank signoff sim reports the blanked row missed and exits non-zero,
# so its status is not taken; doc/recovery.py reads every run and fails on one missing or cut short.
RECOVERY_RUNS := build/recovery
RECOVERY_CORNERS := tt ss_cold ss_hot ff_cold ss_hot_low ff_hot_high ss_cold_low ff_cold_high

.PHONY: recovery-open

recovery-open: setup
	rm -rf $(RECOVERY_RUNS) && mkdir -p $(RECOVERY_RUNS)
	signoff sim signoff/farna.toml recovery --corner tt --samples 0 --out $(RECOVERY_RUNS)/blank_tt
	signoff sim signoff/farna.toml compression --corner tt --samples 0 --out $(RECOVERY_RUNS)/compression_tt
	@for corner in $(RECOVERY_CORNERS); do \
		echo "signoff sim signoff/farna.toml recovery --corner $$corner --at blank_level=0 --at record_end=4.5u"; \
		signoff sim signoff/farna.toml recovery --corner $$corner --samples 0 --at blank_level=0 --at record_end=4.5u \
			--out $(RECOVERY_RUNS)/open_$$corner > $(RECOVERY_RUNS)/open_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) doc/recovery.py --runs $(RECOVERY_RUNS) --corners $(RECOVERY_CORNERS) \
		--output doc/recovery.md --plot doc/recovery.png

# DATASHEET
# made from the runs that `make signoff` leaves in build/signoff, with the model's long record
.PHONY: datasheet

datasheet: setup model-record
	$(PYTHON) doc/plots.py --run build/signoff/farna --output doc
	$(PYTHON) doc/plot_chain.py build/signoff/farna/spec/chain/tt/chain_wave.txt doc/chain_tt.png
	$(PYTHON) doc/datasheet.py

# TESTS
test: setup all seq-smoke pytest pending signoff datasheet

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# farna.toml prints as it runs; the other configurations run beside it into logs of
# their own, printed after it, since none of them needs the whole machine.
SIGNOFF_MAIN := signoff/farna.toml
SIGNOFF_OTHERS := $(filter-out $(SIGNOFF_MAIN),$(CONFIGS))

signoff:
	@mkdir -p build
	@status=0; pids=""; for config in $(SIGNOFF_OTHERS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(SIGNOFF_MAIN) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_OTHERS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

clean:
	rm -rf build
