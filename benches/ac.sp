FARNA tank-to-load gain, normal mode
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
xcoil tankp emf farna_coil
vemf emf tankn dc 0 ac 1

* MODE PINS
* NORMAL: only tone_gnd high, driven through 1 kohm as from the sequencer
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
ac lin 101 400meg 600meg
let gain = db((v(outp)-v(outn))/(v(tankp)-v(tankn)))
meas ac gain500_db find gain at=500meg
meas ac gain_min_db min gain from=450meg to=550meg
meas ac gain_max_db max gain from=450meg to=550meg
let flatness_db = (gain_max_db - gain_min_db)/2
print flatness_db

* gain curve for the datasheet
wrdata ac_gain.txt gain
.endc
.end
