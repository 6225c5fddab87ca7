FARNA model bench, followers into 50 and 100 ohm
.include header.spice
.include cells.spice
.include board.inc

vsupply vdd 0 {vdd}
iref vdd iref 100u
vatest atest 0 0.4

* FOLLOWER INPUTS
* the core's outputs, at their tt common mode of half the supply
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180

xbias iref 0 atest rst_n clk step sdi sen 0 nbias vdd vbn vbp vcm vbuf nbuf ncmfb imon vdd 0 farna_bias
xbufp inp outp vbuf nbuf vdd 0 farna_buffer
xbufn inn outn vbuf nbuf vdd 0 farna_buffer

* LOADS
* pad, DC block and cable as in farna_load, with the cable resistance to be stepped
cpadp outp 0 0.5p
cblockp outp cablep 10n
rcablep cablep 0 50 noisy=0
cpadn outn 0 0.5p
cblockn outn cablen 10n
rcablen cablen 0 50 noisy=0

.control
save inp inn outp outn xbufp.gate xbufn.gate

ac lin 1 1meg 1meg
let follower_hp_1meg = mag((v(xbufp.gate)-v(xbufn.gate))/(v(inp)-v(inn)))
print follower_hp_1meg
ac lin 1 50meg 50meg
let follower_hp_50meg = mag((v(xbufp.gate)-v(xbufn.gate))/(v(inp)-v(inn)))
print follower_hp_50meg
ac lin 1 500meg 500meg
let follower_50ohm = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
print follower_50ohm

alter rcablep 100
alter rcablen 100
ac lin 1 500meg 500meg
let follower_100ohm = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
print follower_100ohm
.endc
.end
