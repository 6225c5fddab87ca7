FARNA wake-up of channel 2 from its enable, channel 1 on
.include ../spice/farna_dual.spice
.include board.inc
.param vdd=1.8
.param wake = 4u

* The kit's ESD diodes in farna_pad have a series resistance under 1 nohm, which
* leaves the matrix ill-conditioned. Under the trapezoidal rule the error pumps
* channel 2's tank up by a volt over microseconds until the core's common mode
* collapses. Gear holds it at tt and the ss corners, not at the ff corners.
.option method=gear

* SUPPLY RAMP
* 1 us ramp from 0 V through the bond wires; the reference current follows it
vsupply board_vdd 0 pwl(0 0 1u {vdd})
xbondvdd board_vdd vdd farna_bond
xbondvss vss 0 farna_bond
iref board_vdd iref pwl(0 0 1u 100u)

* COILS
xcoil1 tankp1 emf1 farna_coil
vemf1 emf1 tankn1 0
xcoil2 pad2p pad2n emf2p emf2n farna_coil_wide
vemf2 emf2p emf2n 0

* MODE PINS
* NORMAL and channel 1 enabled, following the supply through 1 kohm
rmode_gnd board_vdd tone_gnd 1k
rmode_short short_on 0 1k
rmode_tone tone_on 0 1k
rmode_mon mon_on 0 1k
ren1 board_vdd en1 1k

* CHANNEL 2 ENABLE
* low through the ramp, then a 1 ns edge at wake, as from the register
ven2 en2_drive 0 pwl(0 0 {wake} 0 {wake + 1n} {vdd})
ren2 en2_drive en2 1k

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
vatest atest 0 0.4

xtrim1 trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 farna_trim
xtrim2 trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 farna_trim_wide
xdut tankp1 tankn1 pad2p pad2n outp1 outn1 outp2 outn2 tone atest iref rst_n clk step sdi sen
+ short_on tone_on tone_gnd mon_on en1 en2
+ trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 blank vdd vss farna_dual
xloadp1 outp1 farna_load
xloadn1 outn1 farna_load
xloadp2 outp2 farna_load
xloadn2 outn2 farna_load

.control
save vdd vss outp2 outn2 xdut.cmmid1 xdut.cmmid2 i(vsupply)
tran 5n 15u 0 5n uic

* channel 2 off, just before its enable rises
meas tran off_p avg v(outp2) from=3u to=4u
meas tran off_n avg v(outn2) from=3u to=4u
let off_level_v = abs(off_p)
if abs(off_n) > off_level_v
  let off_level_v = abs(off_n)
end
print off_level_v

* settled output common mode, core and buffer outputs, each within 10 mV
let core_cm = v(xdut.cmmid2)
let out_cm = (v(outp2) + v(outn2)) / 2
meas tran core_final avg core_cm from=14u to=15u
meas tran out_final avg out_cm from=14u to=15u
let core_error = abs(core_cm - core_final)
let out_error = abs(out_cm - out_final)
meas tran core_settled when core_error=10m fall=last
meas tran out_settled when out_error=10m fall=last
let core_settle_us = (core_settled - 4u) * 1e6
let out_settle_us = (out_settled - 4u) * 1e6
let wakeup_us = core_settle_us
if out_settle_us > wakeup_us
  let wakeup_us = out_settle_us
end
print core_settle_us out_settle_us wakeup_us

* channel 1's common mode and the die's supply while channel 2 wakes
let ch1_cm = v(xdut.cmmid1)
meas tran ch1_before avg ch1_cm from=3u to=4u
let ch1_error = abs(ch1_cm - ch1_before)
meas tran ch1_step max ch1_error from=4u to=15u
let ch1_step_mv = ch1_step * 1000
let die_supply = v(vdd) - v(vss)
meas tran die_min min die_supply from=4u to=15u
meas tran die_before avg die_supply from=3u to=4u
let supply_dip_mv = (die_before - die_min) * 1000
print ch1_step_mv supply_dip_mv

* idle power with both channels on, settled, at the die
meas tran current_both avg i(vsupply) from=14u to=15u
meas tran volts_both avg die_supply from=14u to=15u
let power_both_mw = -current_both * volts_both * 1000
print power_both_mw
.endc
.end
