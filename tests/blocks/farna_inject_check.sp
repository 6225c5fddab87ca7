farna_inject check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/farna_inject.spice
.include ../../spice/farna_tank.spice
.param vsup=1.8
.temp 27

vdd vdd 0 {vsup}
vhigh high 0 {vsup}
vlow low 0 0

* TONE ON
vtone_on src_on 0 dc 0 ac 1
rtone_on src_on tone_on 50
xinj_on tone_on tankp_on tankn_on high low vdd 0 farna_inject
xtank_on tankp_on tankn_on 0 farna_tank

* NORMAL
vtone_nm src_nm 0 dc 0 ac 1
rtone_nm src_nm tone_nm 50
xinj_nm tone_nm tankp_nm tankn_nm low high vdd 0 farna_inject
xtank_nm tankp_nm tankn_nm 0 farna_tank

* TRANSIENT A, TONE_ON FALLS AS TONE_GND RISES
vona ona 0 pwl(0 {vsup} 1n {vsup} 1.1n 0)
vgnda gnda 0 pwl(0 0 1n 0 1.1n {vsup})
rtonea tonea 0 50
xinja tonea tankpa tankna ona gnda vdd 0 farna_inject
xtanka tankpa tankna 0 farna_tank

* TRANSIENT B, BOTH RISE TOGETHER
vonb onb 0 pwl(0 0 1n 0 1.1n {vsup})
vgndb gndb 0 pwl(0 0 1n 0 1.1n {vsup})
rtoneb toneb 0 50
xinjb toneb tankpb tanknb onb gndb vdd 0 farna_inject
xtankb tankpb tanknb 0 farna_tank

* TRANSIENT C, TONE_GND FALLS AS TONE_ON RISES
vonc onc 0 pwl(0 0 1n 0 1.1n {vsup})
vgndc gndc 0 pwl(0 {vsup} 1n {vsup} 1.1n 0)
rtonec tonec 0 50
xinjc tonec tankpc tanknc onc gndc vdd 0 farna_inject
xtankc tankpc tanknc 0 farna_tank

.control
set num_threads=1
op
let gs_on = v(xinj_on.gs)
let gh_on = v(xinj_on.gh)
let gs_normal = v(xinj_nm.gs)
let gh_normal = v(xinj_nm.gh)
print gs_on gh_on gs_normal gh_normal

ac lin 21 450e6 550e6
let att_on = db((v(tankp_on) - v(tankn_on))/v(tone_on))
let att_normal = db((v(tankp_nm) - v(tankn_nm))/v(tone_nm))
let isolation = att_on - att_normal
meas ac att_on500 find att_on at=500e6
meas ac att_normal500 find att_normal at=500e6
meas ac isolation500 find isolation at=500e6

tran 1p 3n
let vth = 0.3
let series_a = (v(xinja.gs) - v(xinja.inj) gt vth) or (v(xinja.inj) - v(xinja.gs_b) gt vth)
let shunt_a = v(xinja.gh) gt vth
let overlap_a = integ(series_a and shunt_a)
let series_b = (v(xinjb.gs) - v(xinjb.inj) gt vth) or (v(xinjb.inj) - v(xinjb.gs_b) gt vth)
let shunt_b = v(xinjb.gh) gt vth
let overlap_b = integ(series_b and shunt_b)
let series_c = (v(xinjc.gs) - v(xinjc.inj) gt vth) or (v(xinjc.inj) - v(xinjc.gs_b) gt vth)
let shunt_c = v(xinjc.gh) gt vth
let overlap_c = integ(series_c and shunt_c)
let overlap_fall_rise = overlap_a[length(overlap_a) - 1]
let overlap_both_rise = overlap_b[length(overlap_b) - 1]
let overlap_rise_fall = overlap_c[length(overlap_c) - 1]
let series_b_max = maximum(v(xinjb.gs))
print overlap_fall_rise overlap_both_rise overlap_rise_fall
print series_b_max
meas tran series_off_a when v(xinja.gs)=0.3 fall=1
meas tran shunt_on_a when v(xinja.gh)=0.3 rise=1
meas tran shunt_off_c when v(xinjc.gh)=0.3 fall=1
meas tran series_on_c when v(xinjc.gs)=0.3 rise=1
let dead_fall_rise = shunt_on_a - series_off_a
let dead_rise_fall = series_on_c - shunt_off_c
print dead_fall_rise dead_rise_fall
.endc
.end
