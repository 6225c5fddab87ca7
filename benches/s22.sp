FARNA output match in 50 ohm, both sides
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
xcoil tankp emf farna_coil
vemf emf tankn 0

* MODE PINS
vmode_gnd gnd_drive 0 {vdd}
rmode_gnd gnd_drive tone_gnd 1k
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

* OUTPUT PORTS
* pad and DC block as in the load, with a 50 ohm port in place of each cable
cpadp outp 0 0.5p
cblockp outp cablep 10n
vportp cablep 0 dc 0 ac 1 portnum 1 z0 50
cpadn outn 0 0.5p
cblockn outn cablen 10n
vportn cablen 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 41 400meg 600meg
let Rbase = 50
wrs2p s22.s2p
.endc
.end
