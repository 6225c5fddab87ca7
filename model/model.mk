MODEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: model-signoff

# the model bench, run by signoff at each corner
model-signoff:
	tclsh $(MODEL_ROOT)/benches/model.tcl run
