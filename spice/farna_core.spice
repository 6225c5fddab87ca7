.subckt farna_core inp inn outp outn mid sense vbn vbp nbias ncmfb vcm imon vdd vss

* INPUT COUPLING
* Cc about 15 times the gate load with Miller; top plate first, so the metal3 bottom plate is on the tank side
xccnp gnp inp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10
xccnn gnn inn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10
xccpp gpp inp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10
xccpn gpn inn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10

* GATE BIAS
* 20 kohm keeps the bias noise far below the pairs at 500 MHz
xrgnp gnp vbn vss sky130_fd_pr__res_high_po w=0.69 l=42
xrgnn gnn vbn vss sky130_fd_pr__res_high_po w=0.69 l=42
xrgpp gpp vbp vss sky130_fd_pr__res_high_po w=0.69 l=42
xrgpn gpn vbp vss sky130_fd_pr__res_high_po w=0.69 l=42

* NMOS PAIR
* 2.5 mA a side at gm/Id near 11; L of 0.25 um triples gm/gds against 0.15 um
xmn1 outn gnp sn vss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=100 ad=29 as=29 pd=300 ps=300
xmn2 outp gnn sn vss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=100 ad=29 as=29 pd=300 ps=300

* PMOS PAIR
* lvt so that vbp stays above 0.25 V at ss, -40 C; n-well on the common source
* 148 fingers, so that each device splits into four common-centroid units of 37
xmp1 outn gpp sp sp sky130_fd_pr__pfet_01v8_lvt w=296 l=0.35 nf=148 ad=43.5 as=43.5 pd=444 ps=444
xmp2 outp gpn sp sp sky130_fd_pr__pfet_01v8_lvt w=296 l=0.35 nf=148 ad=43.5 as=43.5 pd=444 ps=444

* LOAD
* R_L of about 1 kohm, comparable to the PMOS pair's own output resistance; each side is
* two segments in series, interdigitated with the other side's, and two heads make
* l 3.41 rather than half of 8.1
xrl1a outp rla vss sky130_fd_pr__res_high_po w=2.85 l=3.41
xrl1b rla mid vss sky130_fd_pr__res_high_po w=2.85 l=3.41
xrl2a outn rlb vss sky130_fd_pr__res_high_po w=2.85 l=3.41
xrl2b rlb mid vss sky130_fd_pr__res_high_po w=2.85 l=3.41

* NMOS TAIL
* 62.5 times its diode xmtd, which farna_bias feeds 100 uA on the tail's own source strap
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1250 l=0.25 nf=625 ad=181 as=181 pd=1880 ps=1880
xmtd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=10 ad=2.9 as=2.9 pd=30 ps=30

* TAIL MONITOR
* mirrors the diode xmtd, so it follows the tail's bias and not the current in the tail: about
* 1/50 of the tail current in a working part, sunk from atest through the monitor switch at about 0.4 V
xmtm imon nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=12 ad=3.48 as=3.48 pd=36 ps=36

* PMOS TAIL
* steered by the CMFB through the diode xmpd; 3600 um so that 5 mA needs under 0.2 V of vdsat at 105 C
xmtp sp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3600 l=0.35 nf=1800 ad=522 as=522 pd=5400 ps=5400
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.4 as=6.4 pd=66 ps=66

* CMFB AMPLIFIER
* lvt pair of L 1 um in 8 um fingers, wide for a small gate drive: with the tail 2:1 from
* farna_bias it keeps the tail saturated at -40 C, where the lvt threshold is highest
xmca pg vcm cs vss sky130_fd_pr__nfet_01v8_lvt w=144 l=1 nf=18 ad=23.2 as=23.2 pd=166 ps=166
xmcb vdd sense cs vss sky130_fd_pr__nfet_01v8_lvt w=144 l=1 nf=18 ad=23.2 as=23.2 pd=166 ps=166
xmct cs ncmfb vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=18 ad=23.2 as=20.9 pd=166 ps=149

* COMPENSATION
* Miller Cm splits the mirror pole from the output CM pole
xcm pg mid sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=1

.ends farna_core
