# FARNA build, main run and tests

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup main test pytest signoff pending clean

all: seq

include flow/seq.mk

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

# TESTS
test: setup all seq-test seq-smoke pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
