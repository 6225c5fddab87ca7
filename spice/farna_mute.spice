.subckt farna_mute outp outn blank vdd vss
* Every MOS: ceil((nf+1)/2) diffusion strips of 0.29 um x W/nf per side, ad = as, pd = ps

* GATE DRIVE
xinvn1 blank_b blank vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp1 blank_b blank vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn2 mute blank_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp2 mute blank_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT SHORT
* A transmission gate, because the outputs sit near 0.9 V where neither device alone has
* much gate drive. With the tank short alone, a burst of 1.5 V at the tank left 0.15 V across
* it, which still drove the followers into clipping and charged the DC blocks. Closed, the
* gate takes the core's differential output at 500 MHz down to 0.20 of its open value at tt.
xswn outp mute outn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
xswp outp blank_b outn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
.ends farna_mute
