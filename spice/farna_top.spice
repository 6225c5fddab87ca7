.include farna_core.spice
.include farna_buffer.spice
.include farna_tank.spice
.include farna_bank.spice
.include farna_short.spice
.include farna_inject.spice
.include farna_bias.spice
.include farna_enable.spice

.subckt farna_top tankp tankn outp outn tone atest iref rst_n clk step sdi sen short_on tone_on tone_gnd mon_on
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 blank vdd vss
xtank tankp tankn vss farna_tank
xbank tankp tankn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss farna_bank
xshort tankp tankn short_on blank vdd vss farna_short
xinject tone tankp tankn tone_on tone_gnd vdd vss farna_inject
* the CM sense wire leaves the core so that the loop can be probed without a break
xcore tankp tankn lnap lnan cmmid cmmid vbn vbp nbias_core ncmfb_core vcm imon core_vdd core_vss farna_core
* CORE SUPPLY STRAPS
* drawn resistance of the core's vdd and vss straps (doc/failures.md), which a
* capacitance-only extraction leaves out; the rail bench doubles both
rcorevdd vdd core_vdd 0.8
rcorevss core_vss vss 0.5
xbufp lnap outp vbuf_buf nbuf_buf vdd vss farna_buffer
xbufn lnan outn vbuf_buf nbuf_buf vdd vss farna_buffer

* CHANNEL ENABLE
* The single channel is always on. farna_dual drives the same block from en1 and en2,
* so the rows here judge the channel as it is built there.
xen vdd nbias nbias_core ncmfb ncmfb_core vbuf vbuf_buf nbuf nbuf_buf outp outn vdd vss farna_enable
* the second channel's tail feed is tied to vdd, where it carries no current
xbias iref mon_on atest rst_n clk step sdi sen blank nbias vdd vbn vbp vcm vbuf nbuf ncmfb imon vdd vss farna_bias

* WIRE LOADS
* tank routing to the core and switches, estimate
cwtp tankp vss 50f
cwtn tankn vss 50f
* the bank's MIM bottom plates, metal3 over substrate, estimate
cwbp tankp vss 250f
cwbn tankn vss 250f
.ends farna_top
