FARNA whole chain, damped 500 MHz tone from the coil to the 50 ohm loads

* TESTER CLOCK, STEP, RESET AND REGISTER PINS
* 100 MHz through 1 kohm with 0.5 ns edges; reset released at 50 ns, step held low
vclk clk_drive 0 pulse(0 {vdd} 5n 0.5n 0.5n 4.5n 10n)
rclk clk_drive clk 1k
vrst rst_drive 0 pulse(0 {vdd} 50n 0.5n 0.5n 1 2)
rrst rst_drive rst_n 1k
vstep step_drive 0 0
rstep step_drive step 1k
vsdi sdi_drive 0 0
rsdi sdi_drive sdi 1k
vsen sen_drive 0 0
rsen sen_drive sen 1k

.include chain_body.inc
.end
