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
* Each output is a model of the cell that the flow puts on its port: a 30 ps ramp
* scaled by v(vdd), so that it swings rail to rail at every corner, through the
* cell's drive resistance. Standard cells here would be evaluated at every time
* step though they switch once, and took half the chain bench's time; the drivers
* bench keeps the real cells. The resistances are the slopes of the cells'
* 20-80% transition tables over 108 to 316 fF (buf_2) and 174 to 561 fF (buf_4)
* in the kit's tt_025C_1v80 Liberty, divided by ln 4, taken between rise and
* fall: buf_2 3.4 and 1.6 kohm, buf_4 1.9 and 0.8 kohm. The tt values are used
* at every corner.
.model logic_drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p
.param buf2_resistance = 2.5k
.param buf4_resistance = 1.4k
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
* buf_4 on the three mode outputs, buf_2 on the rest, as in the flow's final netlist
rshort short_src short_on {buf4_resistance}
rtone  tone_src  tone_on  {buf4_resistance}
rgnd   gnd_src   tone_gnd {buf4_resistance}
rmon   mon_src   mon_on   {buf2_resistance}
rsdo   sdo_src   sdo      {buf2_resistance}
rtrim6 t1b6_src  trim6    {buf2_resistance}
rtrim5 t1b5_src  trim5    {buf2_resistance}
rtrim4 t1b4_src  trim4    {buf2_resistance}
rtrim3 t1b3_src  trim3    {buf2_resistance}
rtrim2 t1b2_src  trim2    {buf2_resistance}
rtrim1 t1b1_src  trim1    {buf2_resistance}
rtrim0 t1b0_src  trim0    {buf2_resistance}

* WIRE LOADS
* the route estimate of flow/farna_logic.sdc, 0.1 pF from the logic to each block
cwshort  short_on 0 100f
cwtone   tone_on  0 100f
cwgnd    tone_gnd 0 100f
cwmon    mon_on   0 100f
cwsdo    sdo      0 100f
cwtrim6  trim6    0 100f
cwtrim5  trim5    0 100f
cwtrim4  trim4    0 100f
cwtrim3  trim3    0 100f
cwtrim2  trim2    0 100f
cwtrim1  trim1    0 100f
cwtrim0  trim0    0 100f

.ends farna_logic_dig
