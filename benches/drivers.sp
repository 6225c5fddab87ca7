FARNA bank switch drivers, code 63 to 64 and back on both banks
.include ../spice/farna_bank.spice
.include ../spice/farna_bank_wide.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param first_step = 1n
.param second_step = 5n
.param record_end = 9n
.csparam supply = {vdd}
.csparam first_step = {first_step}
.csparam second_step = {second_step}
.csparam record_end = {record_end}

vsupply vdd 0 {vdd}

* TANK
* held at the 0 V that the bank's ties give it, with no coil or core
vtank tank 0 0

* REGISTER
* Ideal steps take every code from 63 to 64 and back: bit 6 rises and falls,
* bits 5 to 0 fall and rise, and trim2's bit 7 stays low.
vbit6 bit6 0 pwl(0 0 {first_step} 0 {first_step + 1p} {vdd} {second_step} {vdd} {second_step + 1p} 0)
vlow_bits low_bits 0 pwl(0 {vdd} {first_step} {vdd} {first_step + 1p} 0 {second_step} 0 {second_step + 1p} {vdd})
vbit7 bit7 0 0

* The output cells of the flow's final netlist (6_final.v), where a
* sky130_fd_sc_hd__buf_2 drives every trim1 and trim2 port
xtrim1_6 bit6     0 0 vdd vdd out1_6 sky130_fd_sc_hd__buf_2
xtrim1_5 low_bits 0 0 vdd vdd out1_5 sky130_fd_sc_hd__buf_2
xtrim1_4 low_bits 0 0 vdd vdd out1_4 sky130_fd_sc_hd__buf_2
xtrim1_3 low_bits 0 0 vdd vdd out1_3 sky130_fd_sc_hd__buf_2
xtrim1_2 low_bits 0 0 vdd vdd out1_2 sky130_fd_sc_hd__buf_2
xtrim1_1 low_bits 0 0 vdd vdd out1_1 sky130_fd_sc_hd__buf_2
xtrim1_0 low_bits 0 0 vdd vdd out1_0 sky130_fd_sc_hd__buf_2
xtrim2_7 bit7     0 0 vdd vdd out2_7 sky130_fd_sc_hd__buf_2
xtrim2_6 bit6     0 0 vdd vdd out2_6 sky130_fd_sc_hd__buf_2
xtrim2_5 low_bits 0 0 vdd vdd out2_5 sky130_fd_sc_hd__buf_2
xtrim2_4 low_bits 0 0 vdd vdd out2_4 sky130_fd_sc_hd__buf_2
xtrim2_3 low_bits 0 0 vdd vdd out2_3 sky130_fd_sc_hd__buf_2
xtrim2_2 low_bits 0 0 vdd vdd out2_2 sky130_fd_sc_hd__buf_2
xtrim2_1 low_bits 0 0 vdd vdd out2_1 sky130_fd_sc_hd__buf_2
xtrim2_0 low_bits 0 0 vdd vdd out2_0 sky130_fd_sc_hd__buf_2

* ROUTE
* 0.1 pF and 450 ohm a pin, about 0.5 mm of met2 as in the flow's output loads
.subckt farna_route out pin
cnear out 0 50f
rwire out pin 450
cfar pin 0 50f
.ends farna_route
xroute1_6 out1_6 trim1_6 farna_route
xroute1_5 out1_5 trim1_5 farna_route
xroute1_4 out1_4 trim1_4 farna_route
xroute1_3 out1_3 trim1_3 farna_route
xroute1_2 out1_2 trim1_2 farna_route
xroute1_1 out1_1 trim1_1 farna_route
xroute1_0 out1_0 trim1_0 farna_route
xroute2_7 out2_7 trim2_7 farna_route
xroute2_6 out2_6 trim2_6 farna_route
xroute2_5 out2_5 trim2_5 farna_route
xroute2_4 out2_4 trim2_4 farna_route
xroute2_3 out2_3 trim2_3 farna_route
xroute2_2 out2_2 trim2_2 farna_route
xroute2_1 out2_1 trim2_1 farna_route
xroute2_0 out2_0 trim2_0 farna_route

* BANKS
xbank1 tank tank trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 vdd 0 farna_bank
xbank2 tank tank trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 vdd 0 farna_bank_wide

.control
save xbank1.gate6 xbank1.gate5 xbank1.gate4 xbank1.gate3 xbank1.gate2 xbank1.gate1 xbank1.gate0
+ xbank2.gate7 xbank2.gate6 xbank2.gate5 xbank2.gate4 xbank2.gate3 xbank2.gate2 xbank2.gate1 xbank2.gate0
set wr_singlescale
set wr_vecnames
print supply first_step second_step record_end > drivers_timing.txt
let stop = record_end
tran 10p $&stop

* SWITCH GATES
let trim1_6 = v(xbank1.gate6)
let trim1_5 = v(xbank1.gate5)
let trim1_4 = v(xbank1.gate4)
let trim1_3 = v(xbank1.gate3)
let trim1_2 = v(xbank1.gate2)
let trim1_1 = v(xbank1.gate1)
let trim1_0 = v(xbank1.gate0)
let trim2_7 = v(xbank2.gate7)
let trim2_6 = v(xbank2.gate6)
let trim2_5 = v(xbank2.gate5)
let trim2_4 = v(xbank2.gate4)
let trim2_3 = v(xbank2.gate3)
let trim2_2 = v(xbank2.gate2)
let trim2_1 = v(xbank2.gate1)
let trim2_0 = v(xbank2.gate0)
wrdata drivers_wave.txt trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
.endc
.end
