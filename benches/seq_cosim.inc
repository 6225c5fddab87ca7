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
* The state bits, trim2, en1 and en2 drive nothing yet and stay at the bridges
* (0 to 1 V).
aout [short_d tone_d gnd_d mon_d sdo_d t1b6_d t1b5_d t1b4_d t1b3_d t1b2_d t1b1_d t1b0_d]
+ [short_rel tone_rel gnd_rel mon_rel sdo_rel t1b6_rel t1b5_rel t1b4_rel t1b3_rel t1b2_rel
+  t1b1_rel t1b0_rel] logic_drive
aidle [st2_d st1_d st0_d t2b7_d t2b6_d t2b5_d t2b4_d t2b3_d t2b2_d t2b1_d t2b0_d en1_d en2_d]
+ [st2 st1 st0 t2b7 t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 en1 en2] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* OUTPUT DRIVERS
* Each output is a model of the cell that the flow puts on its port,
* sky130_fd_sc_hd__clkdlybuf4s15_1: a 30 ps ramp through 6 kohm, scaled by v(vdd)
* so that it swings rail to rail at every corner. Standard cells here would be
* evaluated at every time step though they switch once, and took half the chain
* bench's time. The numbers are from the kit's tt_025C_1v80 Liberty. The cell's
* 20-80% transition is 19 ps at 0.5 fF, and the slopes of its transition tables
* over 61 to 160 fF, divided by ln 4, give 6.7 kohm rising and 5.2 kohm falling.
* With 30 fF at the pin the model's edge is 0.25 ns, against 0.29 ns rising and
* 0.23 ns falling in the table and 0.32 and 0.21 ns from the cell itself in
* ngspice. The tt values are used at every corner, although at ss_100C_1v60 the
* cell is 1.6 to 1.8 times weaker.
.model logic_drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p
.param drive_resistance = 6k
bshort short_src 0 v = v(short_rel) * v(vdd)
btone  tone_src  0 v = v(tone_rel) * v(vdd)
bgnd   gnd_src   0 v = v(gnd_rel) * v(vdd)
bmon   mon_src   0 v = v(mon_rel) * v(vdd)
bsdo   sdo_src   0 v = v(sdo_rel) * v(vdd)
bt1b6  t1b6_src  0 v = v(t1b6_rel) * v(vdd)
bt1b5  t1b5_src  0 v = v(t1b5_rel) * v(vdd)
bt1b4  t1b4_src  0 v = v(t1b4_rel) * v(vdd)
bt1b3  t1b3_src  0 v = v(t1b3_rel) * v(vdd)
bt1b2  t1b2_src  0 v = v(t1b2_rel) * v(vdd)
bt1b1  t1b1_src  0 v = v(t1b1_rel) * v(vdd)
bt1b0  t1b0_src  0 v = v(t1b0_rel) * v(vdd)
rshort short_src short_on {drive_resistance}
rtone  tone_src  tone_on  {drive_resistance}
rgnd   gnd_src   tone_gnd {drive_resistance}
rmon   mon_src   mon_on   {drive_resistance}
rsdo   sdo_src   sdo      {drive_resistance}
rtrim6 t1b6_src  trim6    {drive_resistance}
rtrim5 t1b5_src  trim5    {drive_resistance}
rtrim4 t1b4_src  trim4    {drive_resistance}
rtrim3 t1b3_src  trim3    {drive_resistance}
rtrim2 t1b2_src  trim2    {drive_resistance}
rtrim1 t1b1_src  trim1    {drive_resistance}
rtrim0 t1b0_src  trim0    {drive_resistance}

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
