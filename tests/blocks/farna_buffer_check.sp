farna_buffer check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/farna_buffer.spice
.param vsup=1.8
.temp 27

* SUPPLY AND BIAS
vdd_gain vdd_gain 0 {vsup}
vdd_zout vdd_zout 0 {vsup}
vbuf vbuf 0 {0.78*vsup}
iref_gain vdd_gain nbuf_gain 100u
xref_gain nbuf_gain nbuf_gain 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
iref_zout vdd_zout nbuf_zout 100u
xref_zout nbuf_zout nbuf_zout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* GAIN INTO THE BENCH LOAD
vsig src_gain 0 dc 0.9 ac 1
rsrc_gain src_gain in_gain 600
xgain in_gain out_gain vbuf nbuf_gain vdd_gain 0 farna_buffer
cpad_gain out_gain 0 0.5p
cblock out_gain load 10n
rload load 0 50

* OUTPUT IMPEDANCE
vquiet src_zout 0 dc 0.9
rsrc_zout src_zout in_zout 600
xzout in_zout out_zout vbuf nbuf_zout vdd_zout 0 farna_buffer
itest 0 out_zout dc 0 ac 1

.control
set num_threads=1
op
let vds_sink = v(out_gain)
let vds_follow = v(vdd_gain) - v(out_gain)
let isink = -i(vdd_gain) - 100u
print vds_sink vds_follow
print isink

ac lin 21 450e6 550e6
let zout = v(out_zout)
let rout = real(zout)
let ypad = 2*pi*frequency*0.5e-12*j(1)
let zpad = 1/(1/zout + ypad)
let s22 = db((zpad - 50)/(zpad + 50))
let gain = db(v(load)/v(in_gain))
let rout_min = minimum(rout)
let rout_max = maximum(rout)
let s22_max = maximum(s22)
let gain_min = minimum(gain)
let gain_max = maximum(gain)
meas ac gain500 find gain at=500e6
meas ac rout500 find rout at=500e6
print rout_min rout_max s22_max
print gain_min gain_max
.endc
.end
