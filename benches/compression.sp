FARNA compression at the tank, a 500 MHz tone in rising steps
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

* TONE STEPS
* Ten EMF levels from 2.5 to 100 mV in 60 ns steps, 1.5 times apart, so the tank
* spans about 5 mV to well past compression. Each level is read over the last 40 ns of its step.
.param step_time = 60n
.param first_emf = 2.5m
.param ratio = 1.5
.csparam step_time = {step_time}
.csparam step_count = 10

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
xcoil tankp emf farna_coil
bemf emf tankn v = first_emf * ratio ** min(floor(time / step_time), 9) * sin(2 * pi * 500meg * time)

* MODE PINS
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
rmode_short short_on 0 1k
rmode_tone tone_on 0 1k
rmode_mon mon_on 0 1k

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
vatest atest 0 0.4

xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 farna_trim
xdut tankp tankn outp outn tone atest iref rst_n clk step sdi sen short_on tone_on tone_gnd mon_on
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 blank vdd 0 farna_top
xloadp outp farna_load
xloadn outn farna_load

.control
save tankp tankn outp outn
set wr_singlescale
print step_time step_count > compression_steps.txt
let stop = step_time * step_count
tran 20p $&stop 0 20p
let tank = v(tankp) - v(tankn)
let load = v(outp) - v(outn)
linearize tank load
wrdata compression_wave.txt tank load
.endc
.end
