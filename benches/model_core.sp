FARNA model bench, input coupling and core gain
.include header.spice
.include cells.spice
.include board.inc

vsupply vdd 0 {vdd}
iref vdd iref 100u
vatest atest 0 0.4

* TANK NODE
* driven differentially at 0 V, the level its ties hold
vtankp tankp 0 dc 0 ac 0.5
vtankn tankn 0 dc 0 ac 0.5 180

* CORE WITH ITS BIAS AND BOTH FOLLOWERS AS ITS LOAD
xcore tankp tankn lnap lnan cmmid cmmid vbn vbp nbias ncmfb vcm imon vdd 0 farna_core
xbias iref 0 atest rst_n clk step sdi sen 0 nbias vdd vbn vbp vcm vbuf nbuf ncmfb imon vdd 0 farna_bias
xbufp lnap outp vbuf nbuf vdd 0 farna_buffer
xbufn lnan outn vbuf nbuf vdd 0 farna_buffer
xloadp outp farna_load
xloadn outn farna_load

.control
save tankp tankn lnap lnan xcore.gnp xcore.gnn

* gate over tank and core output over gate
ac lin 1 1meg 1meg
let coupling_1meg = mag((v(xcore.gnp)-v(xcore.gnn))/(v(tankp)-v(tankn)))
print coupling_1meg
ac lin 1 50meg 50meg
let coupling_50meg = mag((v(xcore.gnp)-v(xcore.gnn))/(v(tankp)-v(tankn)))
let core_50meg = mag((v(lnap)-v(lnan))/(v(xcore.gnp)-v(xcore.gnn)))
print coupling_50meg core_50meg
ac lin 1 500meg 500meg
let coupling_500meg = mag((v(xcore.gnp)-v(xcore.gnn))/(v(tankp)-v(tankn)))
let core_500meg = mag((v(lnap)-v(lnan))/(v(xcore.gnp)-v(xcore.gnn)))
print coupling_500meg core_500meg
.endc
.end
