FARNA recovery from a transmit burst, with blank held over the burst
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

* BURST AND PROBE
* The burst is 1 us of 500 MHz from 200 ns. Its EMF gives 0.95 V peak differential at the
* tank at tt without blank. The probe tone runs throughout at 1/1000 of the burst's EMF.
.param burst_emf = 0.18
.param burst_start = 200n
.param burst_end = 1200n
.param probe_emf = {burst_emf / 1000}
.param blank_level = {vdd}
.param record_end = 1.5u
.csparam burst_start = {burst_start}
.csparam burst_end = {burst_end}
.csparam record_end = {record_end}

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
xcoil tankp emf farna_coil
vprobe emf burst_top sin(0 {probe_emf} 500meg)
bburst burst_top tankn v = (time >= burst_start && time <= burst_end) ? burst_emf * sin(2 * pi * 500meg * (time - burst_start)) : 0

* BLANK
* high from 10 ns before the burst to its end, through 1 kohm as from the tester
vblank blank_drive 0 pwl(0 0 {burst_start - 10.5n} 0 {burst_start - 10n} {blank_level} {burst_end} {blank_level} {burst_end + 0.5n} 0)
rblank blank_drive blank 1k

* MODE PINS
* NORMAL, driven through 1 kohm as from the sequencer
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
print burst_start burst_end record_end > recovery_timing.txt
let stop = record_end
tran 20p $&stop 0 20p
let tank = v(tankp) - v(tankn)
let load = v(outp) - v(outn)
linearize tank load
wrdata recovery_wave.txt tank load
.endc
.end
