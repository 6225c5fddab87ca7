.subckt farna_bias iref mon_on atest rst_n clk step sdi sen blank nbias nbias2 vbn vbp vcm vbuf nbuf ncmfb imon vdd vss

* REFERENCE
* iref into its diode, which every 100 uA branch below copies
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xmnp pref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24

* PMOS SOURCES
* 100 uA each into the diodes below and into each channel's NMOS tail diode in farna_core
xmsb nbias pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24
xmsb2 nbias2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24
xmsc ncmfb pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24
xmsf nbuf pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24
xmsn vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.4 as=2.4 pd=24 ps=24

* MIRROR DIODES
* each a fixed fraction of the device that copies it
xmdc ncmfb ncmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=36 ad=10.4 as=10.4 pd=108 ps=108
xmdf nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=6 ps=6

* NMOS PAIR REPLICA
* 1/25 of a pair device, source at 100 uA times 2.3 kohm, which sets the tail's drain-source voltage
xmrn vbn vbn rsn vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xrrn rsn vss vss sky130_fd_pr__res_high_po w=2.85 l=19

* PMOS PAIR REPLICA
* 1/7.4 of a pair device below 4.8 kohm: the tail keeps I R and the difference of the two
* gate voltages, which falls as the tail's vdsat rises at 105 C, so the hot corners keep
* their pair headroom and the tail stays saturated
xrrp vdd rsp vss sky130_fd_pr__res_high_po w=2.85 l=41.5
xmrp vbp vbp rsp rsp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=20 ad=5.8 as=5.8 pd=60 ps=60
xmsp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.2 as=1.2 pd=12 ps=12

* COMMON-MODE REFERENCE
* a replica of the CMFB pair at its density over a resistor, fed from vdd, so that the CMFB
* tail keeps (vdd - vcm) Rx/Rup whatever the resistor corner, and vcm drops with the
* threshold at 105 C, where the PMOS pair needs the headroom
xrcu vdd vcm vss sky130_fd_pr__res_high_po w=2.85 l=60
xmcv vcm vcm rcv vss sky130_fd_pr__nfet_01v8_lvt w=188 l=1 nf=94 ad=27.3 as=27.3 pd=282 ps=282
xrcv rcv vss vss sky130_fd_pr__res_high_po w=2.85 l=8.5

* DIVIDER
* vbuf near 0.86 of the supply, which keeps the follower's sink saturated at 1.62 V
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
* the NMOS tail's copy in farna_core, sunk from atest while mon_on is high
xmmin mon_b mon_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmmip mon_b mon_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmtgn atest mon_on imon vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.2 pd=12 ps=12
xmtgp atest mon_b imon vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.4 as=2.4 pd=24 ps=24

* PULL-DOWNS
* 100 kohm holds the open test pins low in the application
xrprst rst_n vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpclk clk vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpstp step vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpsdi sdi vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpsen sen vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xrpblk blank vss vss sky130_fd_pr__res_high_po w=0.69 l=212
.ends farna_bias
