TRIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: trim-signoff

# the trim bench, run by signoff at each corner
trim-signoff:
	tclsh $(TRIM_ROOT)/benches/trim.tcl run

.PHONY: trim-wide-signoff

# the trim_wide bench, channel 2 with the off-chip coil class, run by signoff at each corner
trim-wide-signoff:
	tclsh $(TRIM_ROOT)/benches/trim_wide.tcl run
