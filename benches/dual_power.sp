FARNA supply power with channel 2 off, and channel 2's own current while off
.include ../spice/farna_dual.spice
.include ../spice/farna_top.spice
.include board.inc
.param vdd=1.8

* Two parts side by side, each on its own supply through its own bond wires:
* farna_dual with en2 low (one) and the single channel farna_top (single), which
* has channel 1 and the shared bias and nothing of channel 2. Channel 2's current
* while off is one less single. The power with both channels on is the wake-up
* bench's.

* gear, as in the wake-up bench, because of the pads' ESD diodes
.option method=gear

* SUPPLIES AND REFERENCES
* 1 us ramps from 0 V, the reference currents following them
vone board_one 0 pwl(0 0 1u {vdd})
vsingle board_single 0 pwl(0 0 1u {vdd})
xbondvdd_one board_one vdd_one farna_bond
xbondvss_one vss_one 0 farna_bond
xbondvdd_single board_single vdd_single farna_bond
xbondvss_single vss_single 0 farna_bond
iref_one board_one iref_one pwl(0 0 1u 100u)
iref_single board_single iref_single pwl(0 0 1u 100u)

* COILS
xcoil1_one tankp1_one emf1_one farna_coil
vemf1_one emf1_one tankn1_one 0
xcoil2_one pad2p_one pad2n_one emf2p_one emf2n_one farna_coil_wide
vemf2_one emf2p_one emf2n_one 0
xcoil_single tankp_single emf_single farna_coil
vemf_single emf_single tankn_single 0

* MODE PINS
* NORMAL, each part's enables and tone_gnd following its supply through 1 kohm
rgnd_one board_one tone_gnd_one 1k
rshort_one short_on_one 0 1k
rtone_one tone_on_one 0 1k
rmon_one mon_on_one 0 1k
ren1_one board_one en1_one 1k
ren2_one en2_one 0 1k
rgnd_single board_single tone_gnd_single 1k
rshort_single short_on_single 0 1k
rtone_single tone_on_single 0 1k
rmon_single mon_on_single 0 1k

* TESTER PINS
xtester_one tone_one tone_drive farna_tester
xtester_single tone_single tone_drive farna_tester
vtone tone_drive 0 0
vatest_one atest_one 0 0.4
vatest_single atest_single 0 0.4

* PARTS
xtrim1 trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 farna_trim
xtrim2 trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 farna_trim_wide
xone tankp1_one tankn1_one pad2p_one pad2n_one outp1_one outn1_one outp2_one outn2_one
+ tone_one atest_one iref_one rst_n_one clk_one step_one sdi_one sen_one
+ short_on_one tone_on_one tone_gnd_one mon_on_one en1_one en2_one
+ trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_7 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 blank_one vdd_one vss_one farna_dual
xsingle tankp_single tankn_single outp_single outn_single tone_single atest_single iref_single
+ rst_n_single clk_single step_single sdi_single sen_single
+ short_on_single tone_on_single tone_gnd_single mon_on_single
+ trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 blank_single vdd_single vss_single farna_top

* LOADS
xloadp1_one outp1_one farna_load
xloadn1_one outn1_one farna_load
xloadp2_one outp2_one farna_load
xloadn2_one outn2_one farna_load
xloadp_single outp_single farna_load
xloadn_single outn_single farna_load

.control
save i(vone) i(vsingle) vdd_one vss_one
tran 5n 10u 0 5n uic

* idle current of each part, settled, with its die supply
meas tran current_one avg i(vone) from=9u to=10u
meas tran current_single avg i(vsingle) from=9u to=10u
let die_one = v(vdd_one) - v(vss_one)
meas tran volts_one avg die_one from=9u to=10u

let power_one_mw = -current_one * volts_one * 1000
let off_current_ua = (current_single - current_one) * 1e6
print power_one_mw off_current_ua
.endc
.end
