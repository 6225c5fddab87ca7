.subckt farna_core inp inn outp outn mid sense vbn vbp nbias ncmfb vcm vdd vss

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
* R_L of about 1 kohm, comparable to the PMOS pair's own output resistance
xrl1 outp mid vss sky130_fd_pr__res_high_po w=2.85 l=8.1
xrl2 outn mid vss sky130_fd_pr__res_high_po w=2.85 l=8.1

* NMOS TAIL
* 62.5 times the bias unit gives 5 mA at 0.22 V, where the unit sits at 0.75 V
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1250 l=0.25 nf=625 ad=181 as=181 pd=1880 ps=1880

* PMOS TAIL
* steered by the CMFB through the diode xmpd; sized for 5 mA near 0.22 V
xmtp sp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.35 nf=600 ad=174 as=174 pd=1800 ps=1800
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=7 ad=2 as=2 pd=21 ps=21

* CMFB AMPLIFIER
* lvt pair of L 1 um, so that its tail keeps 0.15 V with 0.81 V at the gates
xmca pg vcm cs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=10 ad=3 as=3 pd=30 ps=30
xmcb vdd sense cs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=10 ad=3 as=3 pd=30 ps=30
xmct cs ncmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=3 as=3 pd=30 ps=30

* COMPENSATION
* Miller Cm splits the mirror pole from the output CM pole
xcm pg mid sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=1

.ends farna_core
