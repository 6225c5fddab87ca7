.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt farna_seq_dig clk rst_n step short_on tone_on tone_gnd mon_on vdd

* INPUT BRIDGES
* Inputs are divided by v(vdd), so the 0.3 and 0.7 thresholds track the supply.
bclk_rel   clk_rel   0 v = v(clk) / max(v(vdd), 0.1)
brst_rel   rst_n_rel 0 v = v(rst_n) / max(v(vdd), 0.1)
bstep_rel  step_rel  0 v = v(step) / max(v(vdd), 0.1)
ain [clk_rel rst_n_rel step_rel] [clk_d rst_n_d step_d] seq_in
.model seq_in adc_bridge in_low=0.3 in_high=0.7 rise_delay=1p fall_delay=1p

* SEQUENCER
* d_cosim maps the first node of each list to the top bit of the vector port.
aseq [clk_d rst_n_d step_d] [short_d tone_d gnd_d mon_d st2_d st1_d st0_d] seq_rtl
* Icarus runs once in an ngspice process, so a deck holds one instance and
* one analysis (no op or ac ahead of tran, no reset). ngspice folds sim_args
* to lower case. For a hand run, replace $ROOT with the project path if it has
* no capitals, or run from a folder holding a link named $root to the project.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/farna_seq_cosim.vvp"] delay=5p

* OUTPUT BRIDGES
* The bridges end at the buffer inputs, scaled by v(vdd) so that A swings rail
* to rail at every corner. The state bits drive no block and stay ideal.
aout [short_d tone_d gnd_d mon_d st2_d st1_d st0_d]
+ [short_rel tone_rel gnd_rel mon_rel st2_rel st1_rel st0_rel] seq_out
.model seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
bshort short_a  0 v = v(short_rel) * v(vdd)
btone  tone_a   0 v = v(tone_rel) * v(vdd)
bgnd   gnd_a    0 v = v(gnd_rel) * v(vdd)
bmon   mon_a    0 v = v(mon_rel) * v(vdd)
bst0   st0      0 v = v(st0_rel) * v(vdd)
bst1   st1      0 v = v(st1_rel) * v(vdd)
bst2   st2      0 v = v(st2_rel) * v(vdd)

* OUTPUT BUFFERS
* buf_2 because the switch inputs are 2 to 12 fF of gate, and buf_2 keeps its
* edges under 1 ns at tt with up to 100 fF of route from the logic.
xshort_buf short_a 0 0 vdd vdd short_on sky130_fd_sc_hd__buf_2
xtone_buf  tone_a  0 0 vdd vdd tone_on  sky130_fd_sc_hd__buf_2
xgnd_buf   gnd_a   0 0 vdd vdd tone_gnd sky130_fd_sc_hd__buf_2
xmon_buf   mon_a   0 0 vdd vdd mon_on   sky130_fd_sc_hd__buf_2

* WIRE LOADS
* route from the logic to the switch blocks, estimate
cwshort short_on 0 20f
cwtone  tone_on  0 20f
cwgnd   tone_gnd 0 20f
cwmon   mon_on   0 20f

.ends farna_seq_dig
