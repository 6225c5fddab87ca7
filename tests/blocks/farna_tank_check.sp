farna_tank check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/farna_tank.spice
.param vsup=1.8
.temp 27

* DIFFERENTIAL DRIVE
vp drivep 0 dc 0 ac 0.5
vn driven 0 dc 0 ac -0.5
vsensep drivep tankp 0
vsensen driven tankn 0
xtank tankp tankn 0 farna_tank

* DC TIE
vtie tie 0 0.1
xtie tie 0 0 farna_tank

.control
set num_threads=1
op
let rtie = 0.1/(-i(vtie))
print rtie

ac lin 21 450e6 550e6
let ydiff = i(vsensep)/(v(tankp) - v(tankn))
let cdiff = imag(ydiff)/(2*pi*frequency)
let qdiff = imag(ydiff)/real(ydiff)
meas ac cdiff500 find cdiff at=500e6
meas ac q500 find qdiff at=500e6
let lres = 1/((2*pi*500e6)^2*cdiff)
meas ac lres500 find lres at=500e6
.endc
.end
