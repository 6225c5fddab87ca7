FARNA model bench, tank node in the test modes and input-referred noise
.include header.spice
.include cells.spice
.include farna_top_wiring.spice
.include board.inc

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
* switched out by rcoil_link for LOOPBACK, which a tester runs without it
xcoil tankp emf farna_coil
vemf emf coil_end dc 0 ac 1
rcoil_link coil_end tankn 1m

* MODE PINS
* driven through 1 kohm as from the sequencer, NORMAL to start
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
vmode_short short_drive 0 0
rmode_short short_drive short_on 1k
vmode_tone tone_drive_on 0 0
rmode_tone tone_drive_on tone_on 1k
rmode_mon mon_on 0 1k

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
op
let supply = v(vdd)
set supply_volts = "$&supply"

* NORMAL, TANK AND NOISE
ac lin 1 500meg 500meg
let tank_open = mag(v(tankp)-v(tankn))
let gain = mag((v(outp)-v(outn))/(v(tankp)-v(tankn)))
set tank_open_value = "$&tank_open"
set gain_value = "$&gain"
noise v(outp,outn) vemf lin 1 500meg 500meg
let noise_nv = onoise_spectrum / $gain_value * 1e9
print noise_nv

* NOISE MODE, SHORT ACROSS THE COIL
alter vmode_short dc = $supply_volts
ac lin 1 500meg 500meg
let short_residual = mag(v(tankp)-v(tankn)) / $tank_open_value
print short_residual

* LOOPBACK WITHOUT COIL
alter vmode_short dc = 0
alter vmode_gnd dc = 0
alter vmode_tone dc = $supply_volts
alter rcoil_link 1e12
alter @vemf[acmag] = 0
alter @vtone[acmag] = 1
ac lin 1 500meg 500meg
let tone_gain = mag((v(tankp)-v(tankn))/v(tone))
print tone_gain
.endc
.end
