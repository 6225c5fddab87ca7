farna_short check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/farna_short.spice
.param vsup=1.8
.temp 27

vdd vdd 0 {vsup}
von on 0 {vsup}
voff off 0 0

* ON RESISTANCE, 1 MV EACH SIDE OF 0 V
vonp onp 0 1m
vonn onn 0 -1m
xon onp onn on 0 vdd 0 farna_short

* OFF CAPACITANCE
voffp drivep 0 dc 0 ac 0.5
voffn driven 0 dc 0 ac -0.5
vsense drivep offp 0
xoff offp driven off 0 vdd 0 farna_short

.control
set num_threads=1
op
let ron = 2m/(-i(vonp))
let vgate_n = v(xon.gate_n)
let vgate_p = v(xon.gate_p)
print ron
print vgate_n vgate_p

ac lin 21 450e6 550e6
let ydiff = i(vsense)/(v(offp) - v(driven))
let coff = imag(ydiff)/(2*pi*frequency)
let roff = 1/real(ydiff)
meas ac coff500 find coff at=500e6
meas ac roff500 find roff at=500e6
.endc
.end
