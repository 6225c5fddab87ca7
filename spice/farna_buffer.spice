.subckt farna_buffer in out vbuf nbuf vdd vss
* Every MOS: ceil((nf+1)/2) diffusion strips of 0.29 um x W/nf per side, ad = as, pd = ps

* INPUT COUPLING
* 1.5 pF, about 210 ohm at 500 MHz into a bootstrapped gate, bottom plate on the gate
xcb in gate sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* 40 kohm, 2.7 MHz high-pass with xcb and little noise next to the core's output
xrb vbuf gate vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* FOLLOWER IN ITS OWN P-WELL
* 160/0.25 for about 42 ohm at tt, L above minimum for lower gds and a tighter corner spread
xfollow vdd gate out out sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=80 ad=23.78 as=23.78 pd=187.8 ps=187.8
* p-well of 16 x 16 um, follower as 4 rows of 20 fingers inside a tap ring
xwell out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=256 perim=64
* deep n-well of 22 x 22 um, p-well plus the n-well ring
xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=484 perim=88

* CURRENT SINK
* 30 copies of the 4/0.5 nf=2 bias diode at 100 uA, 3.0 mA
xsink out nbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=30
.ends farna_buffer
