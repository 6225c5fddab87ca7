.include farna_core.spice
.include farna_buffer.spice
.include farna_tank.spice
.include farna_bank.spice
.include farna_bank_wide.spice
.include farna_pad.spice
.include farna_short.spice
.include farna_inject.spice
.include farna_bias.spice
.include farna_enable.spice

.subckt farna_dual tankp1 tankn1 pad2p pad2n outp1 outn1 outp2 outn2 tone atest iref rst_n clk step sdi sen
+ short_on tone_on tone_gnd mon_on en1 en2
+ trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 blank vdd vss

* SHARED BIAS
* channel 1's tail monitor reaches atest; channel 2's copy is left open
xbias iref mon_on atest rst_n clk step sdi sen blank nbias1 nbias2 vbn vbp vcm vbuf nbuf ncmfb imon1 vdd vss farna_bias

* CHANNEL 1, ON-CHIP COIL
xtank1 tankp1 tankn1 vss farna_tank
xbank1 tankp1 tankn1 trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 vdd vss farna_bank
xshort1 tankp1 tankn1 short_on blank vdd vss farna_short
xinject1 tone tankp1 tankn1 tone_on tone_gnd vdd vss farna_inject
xen1 en1 nbias1 nbias_core1 ncmfb ncmfb_core1 vbuf vbuf1 nbuf nbuf1 outp1 outn1 vdd vss farna_enable
xcore1 tankp1 tankn1 lnap1 lnan1 cmmid1 cmmid1 vbn vbp nbias_core1 ncmfb_core1 vcm imon1 core_vdd1 core_vss1 farna_core
rcorevdd1 vdd core_vdd1 0.8
rcorevss1 core_vss1 vss 0.5
xbufp1 lnap1 outp1 vbuf1 nbuf1 vdd vss farna_buffer
xbufn1 lnan1 outn1 vbuf1 nbuf1 vdd vss farna_buffer
cwtp1 tankp1 vss 50f
cwtn1 tankn1 vss 50f
cwbp1 tankp1 vss 250f
cwbn1 tankn1 vss 250f

* CHANNEL 2, OFF-CHIP COIL THROUGH THE PADS
xpadp pad2p tankp2 vdd vss farna_pad
xpadn pad2n tankn2 vdd vss farna_pad
xbank2 tankp2 tankn2 trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 vdd vss farna_bank_wide
xshort2 tankp2 tankn2 short_on blank vdd vss farna_short
xinject2 tone tankp2 tankn2 tone_on tone_gnd vdd vss farna_inject
xen2 en2 nbias2 nbias_core2 ncmfb ncmfb_core2 vbuf vbuf2 nbuf nbuf2 outp2 outn2 vdd vss farna_enable
xcore2 tankp2 tankn2 lnap2 lnan2 cmmid2 cmmid2 vbn vbp nbias_core2 ncmfb_core2 vcm imon2 core_vdd2 core_vss2 farna_core
rcorevdd2 vdd core_vdd2 0.8
rcorevss2 core_vss2 vss 0.5
xbufp2 lnap2 outp2 vbuf2 nbuf2 vdd vss farna_buffer
xbufn2 lnan2 outn2 vbuf2 nbuf2 vdd vss farna_buffer
* tank routing from the pads, estimate
cwtp2 tankp2 vss 100f
cwtn2 tankn2 vss 100f
* the wide bank's MIM bottom plates, estimate: channel 1's 250 fF scaled by
* the bottom-plate area on each node
cwbp2 tankp2 vss 600f
cwbn2 tankn2 vss 600f

* SUPPLY DECOUPLING
* About 200 pF of thin-oxide NMOS capacitance, 1200 of 5/4 with the channel inverted
* under the full supply. With the 2 nH of the vdd and vss bond wires it puts the
* supply resonance near 240 MHz, well under the band, and holds the die's supply
* impedance near 2 ohm at 500 MHz. MIM at 2 fF/um2 would take four times the area.
xdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1200
.ends farna_dual
