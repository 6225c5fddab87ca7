FARNA whole chain with the test pins open, as in the application

* TEST PINS
* clk, step, rst_n, sdi and sen are left open, so only their pull-downs hold the
* sequencer and the register

.include chain_body.inc
.end
