FARNA tone switches when reset falls in LOOPBACK
.include ../spice/farna_top.spice
.include board.inc
.include seq_cosim.inc
.param vdd=1.8

vsupply vdd 0 {vdd}

* TESTER CLOCK, STEP AND RESET
* two step presses reach LOOPBACK, then rst_n falls and NORMAL returns without a GAP cycle
vclk clk_drive 0 pulse(0 {vdd} 5n 0.5n 0.5n 4.5n 10n)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 20n 0 20.5n {vdd} 400n {vdd} 400.5n 0)
rrst rst_drive rst_n 1k
vstep step_drive 0 pwl(0 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0 250n 0 250.5n {vdd} 300n {vdd} 300.5n 0)
rstep step_drive step 1k

xseq clk rst_n step 0 0 short_on tone_on tone_gnd mon_on sdo trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd farna_logic_dig

* TONE PATH
xtester tone tone_drive farna_tester
vtone tone_drive 0 0
xinject tone tankp tankn tone_on tone_gnd vdd 0 farna_inject
xtank tankp tankn 0 farna_tank
xshort tankp tankn short_on 0 vdd 0 farna_short

.control
save tone_on tone_gnd xinject.gs xinject.gs_b xinject.gh xinject.inj
tran 10p 450n 0 10p
meas tran loopback_tone_on avg v(tone_on) from=360n to=395n
meas tran normal_tone_gnd avg v(tone_gnd) from=420n to=450n

* series switch and shunt both conducting, either gate more than 0.3 V past the signal
let series = (v(xinject.gs) - v(xinject.inj) gt 0.3) or (v(xinject.inj) - v(xinject.gs_b) gt 0.3)
let shunt = v(xinject.gh) gt 0.3
let both = series and shunt
meas tran overlap integ both from=395n to=450n
meas tran series_on integ series from=360n to=395n
let overlap_ns = overlap * 1e9
let series_on_ns = series_on * 1e9
print overlap_ns series_on_ns
.endc
.end
