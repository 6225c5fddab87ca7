FARNA common-mode loop margin and step
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

vsupply vdd 0 {vdd}
iref vdd iref 100u

* FRONT END WITH THE PROBE
* farna_top's wiring, with the probe in the wire from the R_L midpoint to the CMFB sense gate
xcoil tankp emf farna_coil
vemf emf tankn 0
xtank tankp tankn 0 farna_tank
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 farna_trim
xbank tankp tankn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 farna_bank
xshort tankp tankn short_on 0 vdd 0 farna_short
xinject tone tankp tankn tone_on tone_gnd vdd 0 farna_inject
xcore tankp tankn lnap lnan cmmid cmsense vbn vbp nbias_core ncmfb_core vcm imon core_vdd core_vss farna_core
rcorevdd vdd core_vdd 0.8
rcorevss core_vss 0 0.5
xbufp lnap outp vbuf_buf nbuf_buf vdd 0 farna_buffer
xbufn lnan outn vbuf_buf nbuf_buf vdd 0 farna_buffer
xen vdd nbias nbias_core ncmfb ncmfb_core vbuf vbuf_buf nbuf nbuf_buf outp outn vdd 0 farna_enable
xbias iref mon_on atest rst_n clk step sdi sen 0 nbias vdd vbn vbp vcm vbuf nbuf ncmfb imon vdd 0 farna_bias
cwtp tankp 0 50f
cwtn tankn 0 50f
cwbp tankp 0 250f
cwbn tankn 0 250f
xloadp outp farna_load
xloadn outn farna_load

* MODE PINS
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
rmode_short short_on 0 1k
rmode_tone tone_on 0 1k
rmode_mon mon_on 0 1k
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
vatest atest 0 0.4

* TIAN PROBE
* voltage and current injection, with no DC break
vtian cmmid cmsense dc 0 ac 1
itian 0 cmmid dc 0 ac 0

.control
save cmmid i(vtian)
ac dec 40 100k 10g
wrdata tian_voltage.txt v(cmmid) i(vtian)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 100k 10g
wrdata tian_current.txt v(cmmid) i(vtian)

* closed-loop step of 10 mV through the probe source, which the loop adds to the midpoint
alter @itian[acmag] = 0
alter @vtian[pulse] = [ 0 10m 1u 100p 100p 1 2 ]
* 1 Gohm from every node to ground and gear integration for the step. Without the shunt
* Newton took about 27 iterations a time point in two mismatch samples at tt and the
* transient stalled near 1 ps; with the channel enable another sample stalled under the
* trapezoidal rule. Gear reads the same overshoot at tt (0.936 against 0.932%).
option rshunt=1e9
option method=gear
tran 0.1n 1.5u 0 0.1n
meas tran cm_before avg v(cmmid) from=0.9u to=1u
meas tran cm_after avg v(cmmid) from=1.4u to=1.5u
meas tran cm_peak max v(cmmid) from=1u to=1.4u
let overshoot = (cm_peak - cm_after) / (cm_after - cm_before) * 100
let overshoot_pct = overshoot
if overshoot < 0
  let overshoot_pct = 0
end
print cm_before cm_after overshoot_pct
.endc
.end
