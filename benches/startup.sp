FARNA start-up from a supply ramp, idle power and headroom
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

* SUPPLY RAMP
* 1 us ramp from 0 V; the reference current follows it
vsupply vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 100u)

* COIL
xcoil tankp emf farna_coil
vemf emf tankn 0

* MODE PINS
* NORMAL, with tone_gnd following the supply through 1 kohm
rmode_gnd vdd tone_gnd 1k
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
save vdd outp outn i(vsupply) xdut.cmmid xdut.lnap xdut.lnan xdut.xcore.sn xdut.xcore.sp xdut.core_vdd xdut.core_vss
tran 5n 12u 0 5n uic

* settled output common mode
let cm = v(xdut.cmmid)
meas tran cm_final avg cm from=11u to=12u
let cm_error = abs(cm - cm_final)
meas tran settle_time when cm_error=10m fall=last
let settle_us = settle_time * 1e6
print settle_us

* idle supply power
meas tran supply_volts avg v(vdd) from=11u to=12u
meas tran supply_current avg i(vsupply) from=11u to=12u
let power_mw = -supply_current * supply_volts * 1000
print power_mw

* least drain-source voltage in the core, from the core's own rails
meas tran core_vss avg v(xdut.core_vss) from=11u to=12u
meas tran core_vdd avg v(xdut.core_vdd) from=11u to=12u
meas tran source_n avg v(xdut.xcore.sn) from=11u to=12u
meas tran source_p avg v(xdut.xcore.sp) from=11u to=12u
meas tran out_p avg v(xdut.lnap) from=11u to=12u
meas tran out_n avg v(xdut.lnan) from=11u to=12u
let tail_n = source_n - core_vss
let tail_p = core_vdd - source_p
let pair_n = out_p - source_n
let pair_p = source_p - out_p
let least = tail_n
if tail_p < least
  let least = tail_p
end
if pair_n < least
  let least = pair_n
end
if pair_p < least
  let least = pair_p
end
if out_n - source_n < least
  let least = out_n - source_n
end
if source_p - out_n < least
  let least = source_p - out_n
end
let tail_vds_min_v = least
print tail_p pair_n pair_p tail_vds_min_v
.endc
.end
