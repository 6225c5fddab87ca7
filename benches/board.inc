* Bench parts outside the IP. The coil resistance and the 50 ohm loads are noiseless,
* because their noise is not the front end's own.

* RECEIVE COIL
* 6.53 nH and 3.74 ohm, Q of 5.49 at 500 MHz; the EMF source goes between emf and tankn
.subckt farna_coil tankp emf
lcoil tankp coil_mid 6.53n
rcoil coil_mid emf 3.74 noisy=0
.ends farna_coil

* OUTPUT LOAD
* bond pad, DC block and a 50 ohm cable
.subckt farna_load out
cpad out 0 0.5p
cblock out cable 10n
rcable cable 0 50 noisy=0
.ends farna_load

* TESTER TONE
* 50 ohm source, DC-coupled at 0 V
.subckt farna_tester tone drive
rsource drive tone 50 noisy=0
.ends farna_tester

* TRIM PINS
* Each bank bit from a source at the supply through 1 kohm, as from the register's
* buffers. trim_code is the register's reset code unless a bench alters it.
.param trim_code = 46
.func trim_bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
.subckt farna_trim trim6 trim5 trim4 trim3 trim2 trim1 trim0
vbit6 drive6 0 {vdd * trim_bit(trim_code, 6)}
vbit5 drive5 0 {vdd * trim_bit(trim_code, 5)}
vbit4 drive4 0 {vdd * trim_bit(trim_code, 4)}
vbit3 drive3 0 {vdd * trim_bit(trim_code, 3)}
vbit2 drive2 0 {vdd * trim_bit(trim_code, 2)}
vbit1 drive1 0 {vdd * trim_bit(trim_code, 1)}
vbit0 drive0 0 {vdd * trim_bit(trim_code, 0)}
rbit6 drive6 trim6 1k
rbit5 drive5 trim5 1k
rbit4 drive4 trim4 1k
rbit3 drive3 trim3 1k
rbit2 drive2 trim2 1k
rbit1 drive1 trim1 1k
rbit0 drive0 trim0 1k
.ends farna_trim

* RECEIVE COIL WITH ITS OWN NOISE
* farna_coil with rcoil noisy at the circuit's temperature, for the system noise figure
.subckt farna_coil_noisy tankp emf
lcoil tankp coil_mid 6.53n
rcoil coil_mid emf 3.74
.ends farna_coil_noisy

* OFF-CHIP COIL FOR CHANNEL 2
* The class's inductance and Q count the coil and both bond wires (1 nH and
* 0.1 ohm each). ltotal and qtotal give the class member, by default the bench
* coil of 5 nH with Q 20 at 500 MHz; the class corners are 4 nH with Q 15 and
* 6 nH with Q 30. The EMF source goes between emfp and emfn. The series
* resistance is 2 pi 500 MHz ltotal / qtotal, written out because ngspice's
* parameter expressions have no pi.
.subckt farna_coil_wide padp padn emfp emfn ltotal=5n qtotal=20
lwirep padp wirep 1n
rwirep wirep coil_in 0.1 noisy=0
lcoil coil_in coil_mid {ltotal - 2n}
rcoil coil_mid emfp {3.141592653589793e9 * ltotal / qtotal - 0.2} noisy=0
lwiren emfn wiren 1n
rwiren wiren padn 0.1 noisy=0
.ends farna_coil_wide

* OFF-CHIP COIL WITH ITS OWN NOISE
* farna_coil_wide with the coil's and the wires' resistances noisy at the circuit's temperature
.subckt farna_coil_wide_noisy padp padn emfp emfn ltotal=5n qtotal=20
lwirep padp wirep 1n
rwirep wirep coil_in 0.1
lcoil coil_in coil_mid {ltotal - 2n}
rcoil coil_mid emfp {3.141592653589793e9 * ltotal / qtotal - 0.2}
lwiren emfn wiren 1n
rwiren wiren padn 0.1
.ends farna_coil_wide_noisy

* CHANNEL 2 TRIM PINS
* as farna_trim, for the wide bank's eight bits; trim_wide_code is the register's
* reset code for trim2 unless a bench alters it
.param trim_wide_code = 79
.subckt farna_trim_wide trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
vbit7 drive7 0 {vdd * trim_bit(trim_wide_code, 7)}
vbit6 drive6 0 {vdd * trim_bit(trim_wide_code, 6)}
vbit5 drive5 0 {vdd * trim_bit(trim_wide_code, 5)}
vbit4 drive4 0 {vdd * trim_bit(trim_wide_code, 4)}
vbit3 drive3 0 {vdd * trim_bit(trim_wide_code, 3)}
vbit2 drive2 0 {vdd * trim_bit(trim_wide_code, 2)}
vbit1 drive1 0 {vdd * trim_bit(trim_wide_code, 1)}
vbit0 drive0 0 {vdd * trim_bit(trim_wide_code, 0)}
rbit7 drive7 trim7 1k
rbit6 drive6 trim6 1k
rbit5 drive5 trim5 1k
rbit4 drive4 trim4 1k
rbit3 drive3 trim3 1k
rbit2 drive2 trim2 1k
rbit1 drive1 trim1 1k
rbit0 drive0 trim0 1k
.ends farna_trim_wide

* SUPPLY BOND WIRE
* 1 nH and 0.1 ohm between the board and a supply pad, one each for vdd and vss
.subckt farna_bond board chip
lwire board wire 1n
rwire wire chip 0.1 noisy=0
.ends farna_bond
