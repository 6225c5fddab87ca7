.subckt farna_bias iref mon_on atest rst_n clk step sdi sen nbias vbn vbp vcm vbuf nbuf ncmfb vdd vss

* REFERENCE
* wide enough that the atest copy stays saturated at 0.4 V
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xmnp pref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24

* PMOS SOURCES
* 100 uA each into the diodes below
xmsb nbias pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24
xmsc ncmfb pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24
xmsf nbuf pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24
xmsn vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24

* MIRROR DIODES
* each a fixed fraction of the device that copies it
xmdb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=10 ad=2.9 as=2.9 pd=30 ps=30
xmdc ncmfb ncmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.5 as=1.5 pd=15 ps=15
xmdf nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=6 ps=6

* NMOS PAIR REPLICA
* 1/25 of a pair device, source at 100 uA times 2.5 kohm, which sets the tail's drain-source voltage
xmrn vbn vbn rsn vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xrrn rsn vss vss sky130_fd_pr__res_high_po w=2.85 l=22

* PMOS PAIR REPLICA
* 1/25 of a pair device, the same way from vdd
xrrp vdd rsp vss sky130_fd_pr__res_high_po w=2.85 l=19
xmrp vbp vbp rsp rsp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=1.7 as=1.7 pd=18 ps=18
xmsp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.2 as=1.2 pd=12 ps=12

* DIVIDERS
* vcm at half the supply, vbuf near 0.86 of it, which keeps the follower's sink saturated at 1.62 V
xrcm1 vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=90
xrcm2 vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=90
xrbf1 vdd vbuf vss sky130_fd_pr__res_high_po w=0.69 l=25
xrbf2 vbuf vss vss sky130_fd_pr__res_high_po w=0.69 l=159

* DECOUPLING
xcdcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xcdbf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xcdbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xcdbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xcdnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xcdfb nbuf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* BIAS MONITOR
* 1:1 copy of iref, sunk from atest while mon_on is high
xmmon mdrain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xmmin mon_b mon_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmmip mon_b mon_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmtgn atest mon_on mdrain vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xmtgp atest mon_b mdrain vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.4 as=2.4 pd=24 ps=24

* PULL-DOWNS
* 100 kohm holds the open test pins low in the application
xrprst rst_n vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpclk clk vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpstp step vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpsdi sdi vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpsen sen vss vss sky130_fd_pr__res_high_po w=0.69 l=212
.ends farna_bias
