.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt farna_logic_dig clk rst_n step sdi sen short_on tone_on tone_gnd mon_on sdo
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd

* INPUT BRIDGES
* Inputs are divided by v(vdd), so the 0.3 and 0.7 thresholds track the supply.
bclk_rel   clk_rel   0 v = v(clk) / max(v(vdd), 0.1)
brst_rel   rst_n_rel 0 v = v(rst_n) / max(v(vdd), 0.1)
bstep_rel  step_rel  0 v = v(step) / max(v(vdd), 0.1)
bsdi_rel   sdi_rel   0 v = v(sdi) / max(v(vdd), 0.1)
bsen_rel   sen_rel   0 v = v(sen) / max(v(vdd), 0.1)
ain [clk_rel rst_n_rel step_rel sdi_rel sen_rel] [clk_d rst_n_d step_d sdi_d sen_d] logic_in
.model logic_in adc_bridge in_low=0.3 in_high=0.7 rise_delay=1p fall_delay=1p

* SEQUENCER AND CONTROL REGISTER
* d_cosim maps the first node of each list to the top bit of the vector port.
alogic [clk_d rst_n_d step_d sdi_d sen_d]
+ [short_d tone_d gnd_d mon_d st2_d st1_d st0_d sdo_d
+  t1b6_d t1b5_d t1b4_d t1b3_d t1b2_d t1b1_d t1b0_d
+  t2b7_d t2b6_d t2b5_d t2b4_d t2b3_d t2b2_d t2b1_d t2b0_d en1_d en2_d] logic_rtl
* Icarus runs once in an ngspice process, so a deck holds one instance and
* one analysis (no op or ac ahead of tran, no reset). ngspice folds sim_args
* to lower case. For a hand run, replace $ROOT with the project path if it has
* no capitals, or run from a folder holding a link named $root to the project.
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/farna_logic_cosim.vvp"] delay=5p

* OUTPUT BRIDGES
* Outputs that reach a block end at the buffer inputs, scaled by v(vdd) so that
* A swings rail to rail at every corner. The state bits, trim2, en1 and en2
* drive nothing yet and stay at the bridges (0 to 1 V).
aout [short_d tone_d gnd_d mon_d sdo_d t1b6_d t1b5_d t1b4_d t1b3_d t1b2_d t1b1_d t1b0_d]
+ [short_rel tone_rel gnd_rel mon_rel sdo_rel t1b6_rel t1b5_rel t1b4_rel t1b3_rel t1b2_rel
+  t1b1_rel t1b0_rel] logic_out
aidle [st2_d st1_d st0_d t2b7_d t2b6_d t2b5_d t2b4_d t2b3_d t2b2_d t2b1_d t2b0_d en1_d en2_d]
+ [st2 st1 st0 t2b7 t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 en1 en2] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
bshort short_a 0 v = v(short_rel) * v(vdd)
btone  tone_a  0 v = v(tone_rel) * v(vdd)
bgnd   gnd_a   0 v = v(gnd_rel) * v(vdd)
bmon   mon_a   0 v = v(mon_rel) * v(vdd)
bsdo   sdo_a   0 v = v(sdo_rel) * v(vdd)
bt1b6  t1b6_a  0 v = v(t1b6_rel) * v(vdd)
bt1b5  t1b5_a  0 v = v(t1b5_rel) * v(vdd)
bt1b4  t1b4_a  0 v = v(t1b4_rel) * v(vdd)
bt1b3  t1b3_a  0 v = v(t1b3_rel) * v(vdd)
bt1b2  t1b2_a  0 v = v(t1b2_rel) * v(vdd)
bt1b1  t1b1_a  0 v = v(t1b1_rel) * v(vdd)
bt1b0  t1b0_a  0 v = v(t1b0_rel) * v(vdd)

* OUTPUT BUFFERS
* buf_2 because the switch inputs are 2 to 12 fF of gate, and buf_2 keeps its
* edges under 1 ns at tt with up to 100 fF of route from the logic. The two
* largest bank switches have about 3 and 1.5 pF of gate, so trim6 and trim5 take
* buf_8 and buf_4, which keep a code change from passing through codes between
* for the 20 ns that buf_2 would take.
xshort_buf short_a 0 0 vdd vdd short_on sky130_fd_sc_hd__buf_2
xtone_buf  tone_a  0 0 vdd vdd tone_on  sky130_fd_sc_hd__buf_2
xgnd_buf   gnd_a   0 0 vdd vdd tone_gnd sky130_fd_sc_hd__buf_2
xmon_buf   mon_a   0 0 vdd vdd mon_on   sky130_fd_sc_hd__buf_2
xsdo_buf   sdo_a   0 0 vdd vdd sdo      sky130_fd_sc_hd__buf_2
xtrim6_buf t1b6_a  0 0 vdd vdd trim6    sky130_fd_sc_hd__buf_8
xtrim5_buf t1b5_a  0 0 vdd vdd trim5    sky130_fd_sc_hd__buf_4
xtrim4_buf t1b4_a  0 0 vdd vdd trim4    sky130_fd_sc_hd__buf_2
xtrim3_buf t1b3_a  0 0 vdd vdd trim3    sky130_fd_sc_hd__buf_2
xtrim2_buf t1b2_a  0 0 vdd vdd trim2    sky130_fd_sc_hd__buf_2
xtrim1_buf t1b1_a  0 0 vdd vdd trim1    sky130_fd_sc_hd__buf_2
xtrim0_buf t1b0_a  0 0 vdd vdd trim0    sky130_fd_sc_hd__buf_2

* WIRE LOADS
* route from the logic to the switch blocks and the bank beside the tank, and
* from the logic to the sdo pad, estimates
cwshort short_on 0 20f
cwtone  tone_on  0 20f
cwgnd   tone_gnd 0 20f
cwmon   mon_on   0 20f
cwsdo   sdo      0 100f
cwtrim6 trim6    0 20f
cwtrim5 trim5    0 20f
cwtrim4 trim4    0 20f
cwtrim3 trim3    0 20f
cwtrim2 trim2    0 20f
cwtrim1 trim1    0 20f
cwtrim0 trim0    0 20f

.ends farna_logic_dig
