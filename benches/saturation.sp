FARNA saturation margin of the tails, pairs and follower sinks
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
xcoil tankp emf farna_coil
vemf emf tankn 0

* MODE PINS
* NORMAL, driven through 1 kohm as from the sequencer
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
xloadp outp farna_load
xloadn outn farna_load

* The device table goes to a file, and benches/saturation_post.py finds each device in it
* by the nets of its terminals, because the extracted core's devices carry no schematic names.
.control
op
let cm_offset_mv = (v(xdut.cmmid) - v(xdut.vcm)) * 1000
print cm_offset_mv
show m : vds vdsat id > saturation_show.txt
.endc
.end
