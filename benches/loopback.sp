FARNA loopback against normal gain, tone path and bias monitor
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

vsupply vdd 0 {vdd}

* NORMAL WITH COIL
iref1 vdd iref1 100u
xcoil tankp1 emf farna_coil
vemf emf tankn1 dc 0 ac 1
vgnd1 gnd_drive1 0 {vdd}
rgnd1 gnd_drive1 tone_gnd1 1k
rshort1 short_on1 0 1k
rtone1 tone_on1 0 1k
rmon1 mon_on1 0 1k
xtester1 tone1 tone_drive1 farna_tester
vtone1 tone_drive1 0 0
vatest1 atest1 0 0.4
xdut1 tankp1 tankn1 outp1 outn1 tone1 atest1 iref1 rst_n1 clk1 step1 short_on1 tone_on1 tone_gnd1 mon_on1 vdd 0 farna_top
xloadp1 outp1 farna_load
xloadn1 outn1 farna_load

* LOOPBACK WITHOUT COIL
iref2 vdd iref2 100u
rgnd2 tone_gnd2 0 1k
rshort2 short_on2 0 1k
vtone_on2 tone_on_drive2 0 {vdd}
rtone2 tone_on_drive2 tone_on2 1k
rmon2 mon_on2 0 1k
xtester2 tone2 tone_drive2 farna_tester
vtone2 tone_drive2 0 dc 0 ac 1
vatest2 atest2 0 0.4
xdut2 tankp2 tankn2 outp2 outn2 tone2 atest2 iref2 rst_n2 clk2 step2 short_on2 tone_on2 tone_gnd2 mon_on2 vdd 0 farna_top
xloadp2 outp2 farna_load
xloadn2 outn2 farna_load

* NORMAL WITHOUT COIL
* the tone must not leak while the shunt holds inj
iref3 vdd iref3 100u
vgnd3 gnd_drive3 0 {vdd}
rgnd3 gnd_drive3 tone_gnd3 1k
rshort3 short_on3 0 1k
rtone3 tone_on3 0 1k
rmon3 mon_on3 0 1k
xtester3 tone3 tone_drive3 farna_tester
vtone3 tone_drive3 0 dc 0 ac 1
vatest3 atest3 0 0.4
xdut3 tankp3 tankn3 outp3 outn3 tone3 atest3 iref3 rst_n3 clk3 step3 short_on3 tone_on3 tone_gnd3 mon_on3 vdd 0 farna_top
xloadp3 outp3 farna_load
xloadn3 outn3 farna_load

* BIASMON
iref4 vdd iref4 100u
vgnd4 gnd_drive4 0 {vdd}
rgnd4 gnd_drive4 tone_gnd4 1k
rshort4 short_on4 0 1k
rtone4 tone_on4 0 1k
vmon4 mon_drive4 0 {vdd}
rmon4 mon_drive4 mon_on4 1k
xtester4 tone4 tone_drive4 farna_tester
vtone4 tone_drive4 0 0
vatest4 atest4 0 0.4
xdut4 tankp4 tankn4 outp4 outn4 tone4 atest4 iref4 rst_n4 clk4 step4 short_on4 tone_on4 tone_gnd4 mon_on4 vdd 0 farna_top
xloadp4 outp4 farna_load
xloadn4 outn4 farna_load

.control
save tankp1 tankn1 outp1 outn1 tankp2 tankn2 outp2 outn2 tone2 outp3 outn3 tone3 i(vatest1) i(vatest4)

* bias monitor current into atest
op
let atest_mon_ua = -i(vatest4) * 1e6
let atest_off_ua = abs(i(vatest1)) * 1e6
print atest_mon_ua atest_off_ua

ac lin 1 500meg 500meg
let normal = db((v(outp1)-v(outn1))/(v(tankp1)-v(tankn1)))
let loop = db((v(outp2)-v(outn2))/(v(tankp2)-v(tankn2)))
let delta_db = abs(loop - normal)
let tone_gain_db = db((v(outp2)-v(outn2))/v(tone2))
let tone_tank_db = db((v(tankp2)-v(tankn2))/v(tone2))
let tone_leak_db = db((v(outp3)-v(outn3))/v(tone3))
print normal loop delta_db tone_gain_db tone_tank_db tone_leak_db
.endc
.end
