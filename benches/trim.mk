TRIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: trim-signoff

# the trim bench, run by signoff at each corner
trim-signoff:
	tclsh $(TRIM_ROOT)/benches/trim.tcl run
