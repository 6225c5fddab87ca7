FARNA loopback against normal gain, tone path and bias monitor
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
* the coil is switched out by rcoil_link for the modes a tester runs without it
xcoil tankp emf farna_coil
vemf emf coil_end dc 0 ac 1
rcoil_link coil_end tankn 1m

* MODE PINS
* driven through 1 kohm as from the sequencer, NORMAL to start
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
rmode_short short_on 0 1k
vmode_tone tone_drive_on 0 0
rmode_tone tone_drive_on tone_on 1k
vmode_mon mon_drive 0 0
rmode_mon mon_drive mon_on 1k

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 dc 0 ac 0
vatest atest 0 0.4

xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 farna_trim
xdut tankp tankn outp outn tone atest iref rst_n clk step sdi sen short_on tone_on tone_gnd mon_on
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 blank vdd 0 farna_top
xloadp outp farna_load
xloadn outn farna_load

.control
save vdd tankp tankn outp outn tone i(vatest)

* One instance steps through the modes, so that a mismatch sample compares
* the two gains of the same part, as a tester does.

* NORMAL WITH COIL
op
let supply = v(vdd)
set supply_volts = "$&supply"
let atest_off_ua = abs(i(vatest)) * 1e6
print atest_off_ua
ac lin 1 500meg 500meg
let normal = db((v(outp)-v(outn))/(v(tankp)-v(tankn)))
set normal_db = "$&normal"
print normal

* NORMAL WITHOUT COIL, TONE APPLIED
alter rcoil_link 1e12
alter @vemf[acmag] = 0
alter @vtone[acmag] = 1
ac lin 1 500meg 500meg
let tone_leak_db = db((v(outp)-v(outn))/v(tone))
print tone_leak_db

* LOOPBACK WITHOUT COIL
alter vmode_gnd dc = 0
alter vmode_tone dc = $supply_volts
ac lin 1 500meg 500meg
let loop = db((v(outp)-v(outn))/(v(tankp)-v(tankn)))
let delta_db = abs(loop - $normal_db)
let tone_gain_db = db((v(outp)-v(outn))/v(tone))
let tone_tank_db = db((v(tankp)-v(tankn))/v(tone))
print loop delta_db tone_gain_db tone_tank_db

* BIASMON
alter vmode_tone dc = 0
alter vmode_gnd dc = $supply_volts
alter vmode_mon dc = $supply_volts
op
let atest_mon_ua = -i(vatest) * 1e6
print atest_mon_ua
.endc
.end
