.subckt farna_short tankp tankn short_on blank vdd vss
* Every MOS: ceil((nf+1)/2) diffusion strips of 0.29 um x W/nf per side, ad = as, pd = ps

* INPUT GATE
* NOR2 of short_on and blank, so each pin sees two small gates, the series PMOS
* four times as wide. blank closes the switch whatever the logic holds, with no
* clock in its path.
xnorn1 son_b short_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn2 son_b blank vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp1 norp short_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnorp2 son_b blank norp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 4x stage for the 0.25 pF gate of the switch NMOS
xinvn2 gate_n son_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xinvp2 gate_n son_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74

* PMOS GATE DRIVE
xinvn3 gate_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp3 gate_p gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRANSMISSION GATE
* 160/0.15 with the full supply as gate drive at 0 V for about 5 ohm
xswn tankp gate_n tankn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=80 ad=23.78 as=23.78 pd=187.8 ps=187.8
* Kept small because it has no gate drive at 0 V and only adds off capacitance there
xswp tankp gate_p tankn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
.ends farna_short
