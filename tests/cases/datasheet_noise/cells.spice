.subckt farna_core nbias outn outp vcm sense ncmfb mid inp inn vbn vbp vdd vss
XM8 sn gnp outn vss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=100
X1049 outp mid vss sky130_fd_pr__res_high_po_2p85 l=8.1
.ends
