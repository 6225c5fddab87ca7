s22 known answer with resistor loads
* Port 1 sees 100 ohm (S11 = 1/3, -9.54 dB) and port 2 sees 50 ohm (S22 = 0).
vp1 p 0 dc 0 ac 1 portnum 1 z0 50
vp2 n 0 dc 0 ac 1 portnum 2 z0 50
rp p 0 100
rn n 0 50

* wrs2p takes its reference impedance from the Rbase vector. Without it the
* command only prints an error and ngspice still exits 0 with no file written.
.csparam Rbase=50

.control
sp lin 21 400meg 600meg
wrs2p s22.s2p
.endc

.end
