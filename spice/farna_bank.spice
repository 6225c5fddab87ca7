.subckt farna_bank tankp tankn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
* Bit k: two MIM stacks of 2^k units in series through an NMOS switch. Each unit
* is 9.9 x 9.9 um (0.202 pF), so a bit adds 2^k x 0.101 pF across the tank.
* Bottom plates face the tank, so their parasitic stays fixed whatever the code.
* Switches are 25 um per unit, twice what a unit Q of 30 at ss, 105 C needs,
* because the bank's loss at 450 MHz sits in parallel with the coil and raised
* the noise figure there (doc/failures.md). Every MOS: ceil((nf+1)/2) diffusion
* strips of 0.29 um x W/nf per side, ad = as, pd = ps.
* The switch nodes are tied to vss by 40 kohm, so an open switch has its
* junctions at 0 V and no node floats.
* Each switch gate has its own driver of two inverters from vdd, so a trim pin
* presents 15.9 fF and the gate rests at vdd or vss, drawing only leakage. Two
* stages, not four, because every MOS is evaluated at each time point of every
* bench that holds a bank: a four-stage taper with MOS padding took the chain
* bench from 258 to 370 s at tt.
* The first stage is the same 6/6 um in every bit. The last stage has a
* seventeenth of its gate's capacitance, with its PMOS 2.25 times its NMOS, so
* every gate edge is the same. The node between them carries a MIM pad of 0.9 of
* its shortfall from the 347 fF that channel 2's MSB stage presents, so every bit
* has about the same delay. 0.9 balanced the bits best across the corners, where
* the MIM moves by 11% and the gates do not.
* With 6/6 um the first stage trips a little low, which offsets the register's
* buf_2 rising more slowly than it falls.
.param unit = 9.9

* BIT 6
xc6p a6 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=64
xs6 a6 gate6 b6 vss sky130_fd_pr__nfet_01v8 w=1600 l=0.15 nf=256 ad=233.81 as=233.81 pd=1687.32 ps=1687.32
xc6n b6 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=64
xt6a a6 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt6b b6 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 1.9 pF of gate
xin6n drive6 trim6 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin6p drive6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout6n gate6 drive6 vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=6 ad=5.22 as=5.22 pd=38.32 ps=38.32
xout6p gate6 drive6 vdd vdd sky130_fd_pr__pfet_01v8 w=60.75 l=0.15 nf=13 ad=9.486 as=9.486 pd=69.483 ps=69.483
xpad6 drive6 vss sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3

* BIT 5
xc5p a5 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=32
xs5 a5 gate5 b5 vss sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=128 ad=117.81 as=117.81 pd=850.2 ps=850.2
xc5n b5 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=32
xt5a a5 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt5b b5 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.95 pF of gate
xin5n drive5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin5p drive5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout5n gate5 drive5 vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=3 ad=2.61 as=2.61 pd=19.16 ps=19.16
xout5p gate5 drive5 vdd vdd sky130_fd_pr__pfet_01v8 w=30.4 l=0.15 nf=7 ad=5.038 as=5.038 pd=37.063 ps=37.063
xpad5 drive5 vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4

* BIT 4
xc4p a4 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=16
xs4 a4 gate4 b4 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=64 ad=59.81 as=59.81 pd=431.64 ps=431.64
xc4n b4 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=16
xt4a a4 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt4b b4 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.48 pF of gate
xin4n drive4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin4p drive4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout4n gate4 drive4 vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 nf=2 ad=1.957 as=1.957 pd=14.66 ps=14.66
xout4p gate4 drive4 vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=0.15 nf=4 ad=3.306 as=3.306 pd=24.54 ps=24.54
xpad4 drive4 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* BIT 3
xc3p a3 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=8
xs3 a3 gate3 b3 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=32 ad=30.81 as=30.81 pd=222.36 ps=222.36
xc3n b3 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=8
xt3a a3 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt3b b3 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.24 pF of gate
xin3n drive3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin3p drive3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout3n gate3 drive3 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xout3p gate3 drive3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.65 l=0.15 nf=2 ad=2.219 as=2.219 pd=16.46 ps=16.46
xpad3 drive3 vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* BIT 2
xc2p a2 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=4
xs2 a2 gate2 b2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=16 ad=16.31 as=16.31 pd=117.72 ps=117.72
xc2n b2 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=4
xt2a a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt2b b2 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.12 pF of gate
xin2n drive2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin2p drive2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout2n gate2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xout2p gate2 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
xpad2 drive2 vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4

* BIT 1
xc1p a1 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=2
xs1 a1 gate1 b1 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8 ad=9.06 as=9.06 pd=65.4 ps=65.4
xc1n b1 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=2
xt1a a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt1b b1 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.06 pF of gate
xin1n drive1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin1p drive1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout1n gate1 drive1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xout1p gate1 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
xpad1 drive1 vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4

* BIT 0
xc0p a0 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=1
xs0 a0 gate0 b0 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=5.44 as=5.44 pd=39.24 ps=39.24
xc0n b0 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=1
xt0a a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt0b b0 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.03 pF of gate
xin0n drive0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin0p drive0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout0n gate0 drive0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout0p gate0 drive0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 nf=1 ad=0.275 as=0.275 pd=2.48 ps=2.48
xpad0 drive0 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends farna_bank
