FARNA channel 2 output match in 50 ohm, both sides, both channels on
.include ../spice/farna_dual.spice
.include board.inc
.param vdd=1.8

* SUPPLY AND REFERENCE
* vdd and vss reach the die through bond wires
vsupply board_vdd 0 {vdd}
xbondvdd board_vdd vdd farna_bond
xbondvss vss 0 farna_bond
iref board_vdd iref 100u

* COILS
* channel 1 on its on-chip coil, channel 2 on the nominal off-chip coil
xcoil1 tankp1 emf1 farna_coil
vemf1 emf1 tankn1 0
xcoil2 pad2p pad2n emf2p emf2n farna_coil_wide
vemf2 emf2p emf2n 0

* MODE PINS
* NORMAL and both channels enabled, driven through 1 kohm as from the logic
vhigh drive_high 0 {vdd}
rmode_gnd drive_high tone_gnd 1k
rmode_short short_on 0 1k
rmode_tone tone_on 0 1k
rmode_mon mon_on 0 1k
ren1 drive_high en1 1k
ren2 drive_high en2 1k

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


* OUTPUT PORTS
* pad and DC block as in the load, with a 50 ohm port in place of each cable
cpadp outp2 0 0.5p
cblockp outp2 cablep 10n
vportp cablep 0 dc 0 ac 1 portnum 1 z0 50
cpadn outn2 0 0.5p
cblockn outn2 cablen 10n
vportn cablen 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 41 400meg 600meg
let Rbase = 50
wrs2p s22.s2p
.endc
.end
