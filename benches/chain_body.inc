.include ../spice/farna_top.spice
.include board.inc
.include seq_cosim.inc
.param vdd=1.8

vsupply vdd 0 {vdd}
iref vdd iref 100u

* COIL
* 1 mV EMF at 500 MHz from 300 ns, decaying with a 200 ns time constant
xcoil tankp emf farna_coil
vemf emf tankn sin(0 1m 500meg 300n 5meg)

* LOGIC
* the bank's code comes from the register's reset value through its buffers
xseq clk rst_n step sdi sen short_on tone_on tone_gnd mon_on sdo
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd farna_logic_dig

* TESTER PINS
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
vatest atest 0 0.4

xdut tankp tankn outp outn tone atest iref rst_n clk step sdi sen short_on tone_on tone_gnd mon_on
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 blank vdd 0 farna_top
xloadp outp farna_load
xloadn outn farna_load

.control
save tankp tankn outp outn tone_gnd
tran 20p 700n 0 20p
let tank = v(tankp) - v(tankn)
let load = v(outp) - v(outn)
meas tran tank_rms rms tank from=350n to=650n
meas tran load_rms rms load from=350n to=650n
meas tran normal_level avg v(tone_gnd) from=100n to=650n
let gain_db = db(load_rms / tank_rms)
print gain_db
wrdata chain_wave.txt tank load
.endc
