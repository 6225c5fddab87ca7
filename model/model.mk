MODEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: model-signoff

# the model bench, run by signoff at each corner
model-signoff:
	tclsh $(MODEL_ROOT)/benches/model.tcl run

# LONG RECORD
# A damped tone at the coil's EMF with the coil's noise and the receiver's, 41 us
# at 16 GS/s, through the model with the model bench's parameters at tt. Far too
# long for the transistors, so it runs here.
MODEL_RECORD := $(MODEL_ROOT)/build/model_record
MODEL_TT := $(MODEL_RECORD)/sim/spec/model/tt/model

.PHONY: model-record

model-record: setup
	rm -rf $(MODEL_RECORD) && mkdir -p $(MODEL_RECORD)
	signoff sim signoff/farna.toml model --corner tt --out $(MODEL_RECORD)/sim
	iverilog -g2012 -o $(MODEL_RECORD)/record.vvp -Pmodel_drive.RECORD=1 \
		-Pmodel_drive.CODE=$$(sed -n 's/^`define FARNA_MODEL_CODE //p' $(MODEL_TT)/model_fit.svh) \
		$(MODEL_TT)/model_fit.svh $(MODEL_ROOT)/model/farna_model.sv $(MODEL_ROOT)/model/farna_dual_model.sv \
		$(MODEL_ROOT)/benches/model_drive.sv
	cd $(MODEL_RECORD) && vvp -n record.vvp > record_sim.log
	$(PYTHON) $(MODEL_ROOT)/doc/model_record.py $(MODEL_RECORD)/model_record.txt \
		--plot $(MODEL_ROOT)/doc/model_record.png > $(MODEL_RECORD)/record.log
	cat $(MODEL_RECORD)/record.log
