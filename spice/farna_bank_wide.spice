.subckt farna_bank_wide tankp tankn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vss
* Channel 2's bank for the off-chip coil class. It holds the channel's fixed
* capacitance and tank ties as well, since channel 2 has no farna_tank.
* Bit k: two MIM stacks of 2^k units in series through an NMOS switch. Each unit
* is 10.4 x 10.4 um (0.216 pF), so a bit adds 2^k x 0.108 pF across the tank.
* That unit is the smallest whose 255 steps take the 4 nH coil to 445 MHz at the
* low MIM corner once the fixed part lets the 6 nH coil reach 555 MHz at the high one.
* Bottom plates face the tank, so their parasitic stays fixed whatever the code.
* Switches are 25 um per unit as in farna_bank, a unit Q of about 100 at tt and
* 450 MHz, so that the bank adds under 10% to the noise power of a 4 nH, Q 15 coil.
* Every MOS: ceil((nf+1)/2) diffusion strips of 0.29 um x W/nf per side, ad = as, pd = ps.
* The switch nodes are tied to vss by 40 kohm, so an open switch has its
* junctions at 0 V and no node floats.
.param unit = 10.4
.param across = 25.4
.param fixed = 26.7

* FIXED PART
* 5.16 pF across the tank and 2.85 pF more from the common-mode units set the
* all-off end. With about 3 pF of pads, LNA input and wiring beside them, the
* 6 nH coil still reaches 555 MHz at the high MIM corner.
xcfp tankp tankn sky130_fd_pr__cap_mim_m3_1 w={across} l={across} m=2
xcfn tankn tankp sky130_fd_pr__cap_mim_m3_1 w={across} l={across} m=2
* 1.43 pF units; the tone enters on tankp alone, and these hold tankn near vss in
* LOOPBACK, as in farna_tank
xcgp tankp vss sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed} m=4
xcgn tankn vss sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed} m=4

* DC TIES
* 20 kohm holds the tank at 0 V against the ESD diodes' leakage, and its noise is
* under 1% of that of the lowest class coil's 150 ohm parallel resistance
xtiep tankp vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xtien tankn vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* BIT 7
xc7p a7 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=128
xs7 a7 trim7 b7 vss sky130_fd_pr__nfet_01v8 w=3200 l=0.15 nf=512 ad=465.81 as=465.81 pd=3361.56 ps=3361.56
xc7n b7 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=128
xt7a a7 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt7b b7 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3

* BIT 6
xc6p a6 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=64
xs6 a6 trim6 b6 vss sky130_fd_pr__nfet_01v8 w=1600 l=0.15 nf=256 ad=233.81 as=233.81 pd=1687.32 ps=1687.32
xc6n b6 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=64
xt6a a6 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt6b b6 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3

* BIT 5
xc5p a5 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=32
xs5 a5 trim5 b5 vss sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=128 ad=117.81 as=117.81 pd=850.2 ps=850.2
xc5n b5 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=32
xt5a a5 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt5b b5 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3

* BIT 4
xc4p a4 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=16
xs4 a4 trim4 b4 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=64 ad=59.81 as=59.81 pd=431.64 ps=431.64
xc4n b4 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=16
xt4a a4 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt4b b4 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3

* BIT 3
xc3p a3 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=8
xs3 a3 trim3 b3 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=32 ad=30.81 as=30.81 pd=222.36 ps=222.36
xc3n b3 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=8
xt3a a3 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt3b b3 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3

* BIT 2
xc2p a2 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=4
xs2 a2 trim2 b2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=16 ad=16.31 as=16.31 pd=117.72 ps=117.72
xc2n b2 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=4
xt2a a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt2b b2 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3

* BIT 1
xc1p a1 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=2
xs1 a1 trim1 b1 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8 ad=9.06 as=9.06 pd=65.4 ps=65.4
xc1n b1 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=2
xt1a a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt1b b1 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3

* BIT 0
xc0p a0 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=1
xs0 a0 trim0 b0 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=5.44 as=5.44 pd=39.24 ps=39.24
xc0n b0 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=1
xt0a a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt0b b0 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
.ends farna_bank_wide
