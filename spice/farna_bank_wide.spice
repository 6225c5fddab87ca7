.subckt farna_bank_wide tankp tankn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
* Channel 2's bank for the off-chip coil class. It holds the channel's fixed
* capacitance and tank ties as well, since channel 2 has no farna_tank.
* Bit k: two MIM stacks of 2^k units in series through an NMOS switch. Each unit
* is 10.7 x 10.7 um (0.229 pF), so a bit adds 2^k x 0.114 pF across the tank.
* With that unit both ends of the class keep room at their worst corners, 15.7 MHz
* for the 4 nH coil below 445 MHz (429.3 MHz at ss_hot_low) and 11.2 MHz for the
* 6 nH coil above 555 MHz (566.2 MHz at ss_hot), and the step stays under 2.6 MHz.
* Bottom plates face the tank, so their parasitic stays fixed whatever the code.
* Switches are 40 um per unit, 1.6 times farna_bank's, because with 25 um the
* 4 nH, Q 15 coil read 4.49 dB of noise figure at 450 MHz at ss_cold_low against 4.5.
* Bit k's switch is one row of 4 x 2^k fingers of 10 um sharing diffusion, with
* body taps along the finger ends. It is written as 2^k units of 40 um, because the
* kit's model gives every instance one fixed body network of about 50 ohm whatever
* its width. As one instance, an open MSB passed that network's noise through its
* junctions to the tank: 4.52 dB instead of 2.42 dB of noise figure at 550 MHz with
* the 6 nH coil at ss_cold_low.
* Every row: ceil((nf+1)/2) diffusion strips of 0.29 um x 10 um per side, shared out
* evenly over its units, ad = as, pd = ps.
* The switch nodes are tied to vss by 40 kohm, so an open switch has its
* junctions at 0 V and no node floats.
* The switch drivers follow farna_bank's rule, and bit 7 sets it: its last stage
* presents 347 fF with no pad, and every other bit's middle node is padded to 0.9
* of that. Driver devices have ceil((nf+1)/2) strips of 0.29 um x W/nf per side.
.param unit = 10.7
.param across = 21.7
.param fixed = 26.7

* FIXED PART
* 3.77 pF across the tank and 2.85 pF more from the common-mode units set the
* all-off end. With about 2 pF of open switches' residue and 3 pF of pads, LNA
* input and wiring beside them, the 6 nH coil still reaches 555 MHz at the high
* MIM corner.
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
xs7 a7 gate7 b7 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.82 as=5.82 pd=41.32 ps=41.32 m=128
xc7n b7 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=128
xt7a a7 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt7b b7 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 5.95 pF of gate
xin7n drive7 trim7 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin7p drive7 trim7 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout7n gate7 drive7 vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=17 ad=12.896 as=12.896 pd=94.161 ps=94.161
xout7p gate7 drive7 vdd vdd sky130_fd_pr__pfet_01v8 w=189 l=0.15 nf=38 ad=28.847 as=28.847 pd=210.547 ps=210.547

* BIT 6
xc6p a6 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=64
xs6 a6 gate6 b6 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.85 as=5.85 pd=41.48 ps=41.48 m=64
xc6n b6 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=64
xt6a a6 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt6b b6 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 3 pF of gate
xin6n drive6 trim6 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin6p drive6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout6n gate6 drive6 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=9 ad=6.767 as=6.767 pd=49.567 ps=49.567
xout6p gate6 drive6 vdd vdd sky130_fd_pr__pfet_01v8 w=94.5 l=0.15 nf=19 ad=14.424 as=14.424 pd=105.274 ps=105.274
xpad6 drive6 vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

* BIT 5
xc5p a5 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=32
xs5 a5 gate5 b5 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.89 as=5.89 pd=41.8 ps=41.8 m=32
xc5n b5 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=32
xt5a a5 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt5b b5 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 1.5 pF of gate
xin5n drive5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin5p drive5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout5n gate5 drive5 vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94
xout5p gate5 drive5 vdd vdd sky130_fd_pr__pfet_01v8 w=47.25 l=0.15 nf=10 ad=8.221 as=8.221 pd=60.18 ps=60.18
xpad5 drive5 vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* BIT 4
xc4p a4 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=16
xs4 a4 gate4 b4 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.98 as=5.98 pd=42.45 ps=42.45 m=16
xc4n b4 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=16
xt4a a4 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt4b b4 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.75 pF of gate
xin4n drive4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin4p drive4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout4n gate4 drive4 vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=3 ad=2.03 as=2.03 pd=15.16 ps=15.16
xout4p gate4 drive4 vdd vdd sky130_fd_pr__pfet_01v8 w=23.6 l=0.15 nf=5 ad=4.106 as=4.106 pd=30.06 ps=30.06
xpad4 drive4 vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

* BIT 3
xc3p a3 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=8
xs3 a3 gate3 b3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.16 as=6.16 pd=43.73 ps=43.73 m=8
xc3n b3 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=8
xt3a a3 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt3b b3 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.38 pF of gate
xin3n drive3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin3p drive3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout3n gate3 drive3 vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 nf=2 ad=1.522 as=1.522 pd=11.66 ps=11.66
xout3p gate3 drive3 vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.15 nf=3 ad=2.281 as=2.281 pd=16.893 ps=16.893
xpad3 drive3 vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* BIT 2
xc2p a2 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=4
xs2 a2 gate2 b2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.52 as=6.52 pd=46.3 ps=46.3 m=4
xc2n b2 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=4
xt2a a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt2b b2 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.19 pF of gate
xin2n drive2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin2p drive2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout2n gate2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xout2p gate2 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=0.15 nf=2 ad=1.696 as=1.696 pd=12.86 ps=12.86
xpad2 drive2 vss sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3

* BIT 1
xc1p a1 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=2
xs1 a1 gate1 b1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 m=2
xc1n b1 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=2
xt1a a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt1b b1 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.095 pF of gate
xin1n drive1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin1p drive1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout1n gate1 drive1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xout1p gate1 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xpad1 drive1 vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4

* BIT 0
xc0p a0 tankp sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=1
xs0 a0 gate0 b0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 m=1
xc0n b0 tankn sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=1
xt0a a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xt0b b0 vss vss sky130_fd_pr__res_high_po w=0.35 l=38.3
* driver into 0.047 pF of gate
xin0n drive0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xin0p drive0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xout0n gate0 drive0 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 nf=1 ad=0.191 as=0.191 pd=1.9 ps=1.9
xout0p gate0 drive0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpad0 drive0 vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
.ends farna_bank_wide
