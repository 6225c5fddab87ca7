* The cells of bench saturation
* farna_core, extracted by the project
.subckt farna_core inp inn outp outn mid sense vbn vbp nbias ncmfb vcm imon vdd vss
XM1 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1250 l=0.25 nf=625 ad=182.7 as=182.7 pd=1442.7 ps=1442.7
XM2 vdd pg sp vdd sky130_fd_pr__pfet_01v8_lvt w=3600 l=0.35 nf=1800
+ ad=528 as=528 pd=4172 ps=4172
XM3 outn gnp sn vss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=100 ad=30.16 as=30.16 pd=238.16 ps=238.16
XM4 sn gnn outp vss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=100 ad=30.16 as=30.16 pd=238.16 ps=238.16
XM5 sp gpp outn sp sky130_fd_pr__pfet_01v8_lvt w=296 l=0.35 nf=148 ad=44.08 as=44.08 pd=348.08 ps=348.08
XM6 outp gpn sp sp sky130_fd_pr__pfet_01v8_lvt w=296 l=0.35 nf=148 ad=44.08 as=44.08 pd=348.08 ps=348.08
XM7 cs ncmfb vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=36 ad=20 as=20 pd=160 ps=160
XM8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=10 ad=2.9 as=2.9 pd=22.9 ps=22.9
XM9 pg vcm cs vss sky130_fd_pr__nfet_01v8_lvt w=144 l=1 nf=36 ad=20 as=20 pd=160 ps=160
XM10 imon nbias vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.25 nf=11 ad=3.2 as=3.2 pd=25 ps=25
XM11 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.4 as=6.4 pd=50 ps=50
X12 gpp inp sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X13 mid outp vss sky130_fd_pr__res_high_po_2p85 l=3.41
C0 outp vss 1.5f
.ends
* farna_buffer
.subckt farna_buffer in out vbuf nbuf vdd vss
xcb in gate sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xfollow vdd gate out out sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=80 ad=23.78 as=23.78 pd=187.8 ps=187.8
xsink out nbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=30
.ends farna_buffer
