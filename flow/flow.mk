# SEQUENCER FLOW
FLOW_RUN := build/flow

.PHONY: flow flow-signoff

flow:
	tclsh flow/flow.tcl $(FLOW_RUN)

flow-signoff:
	tclsh flow/flow.tcl $(or $(SIGNOFF_DIR),$(FLOW_RUN))
