.subckt farna_inject tone tankp tankn tone_on tone_gnd vdd vss
* Every MOS: ceil((nf+1)/2) diffusion strips of 0.29 um x W/nf per side, ad = as, pd = ps

* INPUT INVERTERS
xonn on_b tone_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xonp on_b tone_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Long channel on purpose. The enable path must lose the race against tone_gnd when both rise together.
xonbn on_buf on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xonbp on_buf on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgndn gnd_b tone_gnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgndp gnd_b tone_gnd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SHUNT GATE SENSE
* Weak pull-up sets a low trip point, so gh_b rises only once the shunt gate is near off
xsensn gh_b gh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensp gh_b gh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SERIES GATE, NAND3 OF ENABLE, NOT TONE_GND AND SHUNT OFF
xsna1 gs_b on_buf sna1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsna2 sna1 gnd_b sna2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsna3 sna2 gh_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp1 gs_b on_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp2 gs_b gnd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp3 gs_b gh_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsn gs gs_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsp gs gs_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* SHUNT GATE, NOR2 OF NOT TONE_GND AND SERIES ON
* Strong gs pull-down against a weak stack, so gh rises only after gs is near 0 V
xshn1 gh gnd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshn2 gh gs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshp1 shp1 gnd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshp2 gh gs shp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SERIES TRANSMISSION GATE
* 10/0.15, about 150 ohm, small next to the 3.2 kohm of xcinj at 500 MHz
xsern tone gs inj vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* No gate drive near 0 V, present for a tone with a DC offset
xserp tone gs_b inj vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* SHUNT AND BLEED
* 10/0.15 holds inj well below the off-state feedthrough of the series gate
xshunt inj gh vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xbleed inj vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* INJECTION CAPACITORS
* 0.1 pF, about -43 dB into the 14.8 pF tank, bottom plate on the low-impedance side
xcinj tankp inj sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* Equal load on tankn keeps the tank balanced
xcdummy tankn vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends farna_inject
