FARNA whole chain with the test pins open, as in the application

* TEST PINS
* clk, step and rst_n are left open, so only their pull-downs hold the sequencer

.include chain_body.inc
.end
