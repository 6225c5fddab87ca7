FARNA input-referred noise at the tank node
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

* SUPPLY
vsupply vdd 0 {vdd}

* NORMAL MODE WITH COIL
iref1 vdd iref1 100u
xcoil tankp emf farna_coil
vemf emf tankn dc 0 ac 1
vgnd1 gnd_drive1 0 {vdd}
rgnd1 gnd_drive1 tone_gnd1 1k
rshort1 short_on1 0 1k
rtone1 tone_on1 0 1k
rmon1 mon_on1 0 1k
xtester1 tone1 tone_drive1 farna_tester
vtone1 tone_drive1 0 0
vatest1 atest1 0 0.4
xtrim1 trim6_1 trim5_1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 farna_trim
xdut tankp tankn outp outn tone1 atest1 iref1 rst_n1 clk1 step1 sdi1 sen1 short_on1 tone_on1 tone_gnd1 mon_on1
+ trim6_1 trim5_1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 blank_1 vdd 0 farna_top
xloadp outp farna_load
xloadn outn farna_load

* NOISE MODE WITHOUT COIL
* as the tester reads it, with a 1 A probe across the tank for the switch resistance
iref2 vdd iref2 100u
iprobe tankp2 tankn2 dc 0 ac 1
vgnd2 gnd_drive2 0 {vdd}
rgnd2 gnd_drive2 tone_gnd2 1k
vshort2 short_drive2 0 {vdd}
rshort2 short_drive2 short_on2 1k
rtone2 tone_on2 0 1k
rmon2 mon_on2 0 1k
xtester2 tone2 tone_drive2 farna_tester
vtone2 tone_drive2 0 0
vatest2 atest2 0 0.4
xtrim2 trim6_2 trim5_2 trim4_2 trim3_2 trim2_2 trim1_2 trim0_2 farna_trim
xdut2 tankp2 tankn2 outp2 outn2 tone2 atest2 iref2 rst_n2 clk2 step2 sdi2 sen2 short_on2 tone_on2 tone_gnd2 mon_on2
+ trim6_2 trim5_2 trim4_2 trim3_2 trim2_2 trim1_2 trim0_2 blank_2 vdd 0 farna_top
xloadp2 outp2 farna_load
xloadn2 outn2 farna_load

.control
ac lin 1 1meg 1meg
let short_ron_ohm = mag(v(tankp2)-v(tankn2))
print short_ron_ohm

ac lin 1 500meg 500meg
let gain = mag((v(outp)-v(outn))/(v(tankp)-v(tankn)))
set gain_value = "$&gain"

* per-device summary on, to show that the poly resistors make noise
noise v(outp,outn) vemf lin 1 500meg 500meg 1
let irn_nv = onoise_spectrum / $gain_value * 1e9
let tie_resistor_nv = onoise_r.xdut.xtank.xtiep.rbody / $gain_value * 1e9
print irn_nv tie_resistor_nv

* contributors for the datasheet, each device's total and parts
print all > noise_contributors.txt

noise v(outp2,outn2) vemf lin 1 500meg 500meg
let irn_shorted_nv = onoise_spectrum / $gain_value * 1e9
print irn_shorted_nv

* input-referred noise against frequency for the datasheet
ac lin 21 400meg 600meg
let gain_curve = mag((v(outp)-v(outn))/(v(tankp)-v(tankn)))
wrdata noise_gain.txt gain_curve
noise v(outp,outn) vemf lin 21 400meg 600meg
setplot previous
wrdata noise_output.txt onoise_spectrum
.endc
.end
