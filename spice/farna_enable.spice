.subckt farna_enable en nbias_feed nbias ncmfb_in ncmfb vbuf_in vbuf nbuf_in nbuf outp outn vdd vss
* Every MOS: ceil((nf+1)/2) diffusion strips of 0.29 um x W/nf per side, ad = as, pd = ps

* ENABLE INVERTER
* drives about 20 fF of switch gates, so minimum size
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL FEED PASS
* Carries the 100 uA feed into the tail's diode at about 0.8 V, with its body at vss.
* A regular nfet_01v8 there has about 0.85 V of threshold with body effect at ss,
* -40 C, so at 1.62 V even 40 um passed only part of the feed and starved the tail.
* The lvt device passes it with about 20 mV across.
xpnb nbias_feed en nbias vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* GATE PASSES
* no DC current, so they only need to charge the CMFB tail and sink gates within ns;
* lvt for the same gate drive at mid-supply
xpnc ncmfb_in en ncmfb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnf nbuf_in en nbuf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS for vbuf near 0.86 vdd, where an NMOS would have no gate drive
xppf vbuf_in en_b vbuf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-DOWNS WHILE OFF
* tail, CMFB tail, sink and follower gates to vss, so the channel draws only leakage
xdnb nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnc ncmfb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnf nbuf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdvf vbuf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT PULL-DOWNS
* 100 kohm holds each output at 0 V while the follower is off, and takes 7 uA from
* it while on. A switched 2 um NMOS here stalled the chain bench's transient at ss,
* 105 C under the trapezoidal rule, where the resistor runs as without it.
xrop outp vss vss sky130_fd_pr__res_high_po w=0.69 l=212
xron outn vss vss sky130_fd_pr__res_high_po w=0.69 l=212
.ends farna_enable
