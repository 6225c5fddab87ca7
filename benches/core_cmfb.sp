FARNA common-mode loop margin on the core alone
.include ../spice/farna_bias.spice
.include ../spice/farna_buffer.spice
.include board.inc
.param vdd=1.8

vsupply vdd 0 {vdd}
iref vdd iref 100u

* CORE WITH ITS BIAS AND BOTH FOLLOWERS
* inputs held at the tank's 0 V, outputs into the followers and their 50 ohm loads
xcore 0 0 lnap lnan cmmid cmsense vbn vbp nbias ncmfb vcm imon vdd 0 farna_core
xbufp lnap outp vbuf nbuf vdd 0 farna_buffer
xbufn lnan outn vbuf nbuf vdd 0 farna_buffer
xbias iref mon_on atest rst_n clk step sdi sen 0 nbias vdd vbn vbp vcm vbuf nbuf ncmfb imon vdd 0 farna_bias
xloadp outp farna_load
xloadn outn farna_load
rmon mon_on 0 1k
vatest atest 0 0.4

* TIAN PROBE
vtian cmmid cmsense dc 0 ac 1
itian 0 cmmid dc 0 ac 0

.control
save cmmid i(vtian)
ac dec 40 100k 10g
wrdata tian_voltage.txt v(cmmid) i(vtian)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 100k 10g
wrdata tian_current.txt v(cmmid) i(vtian)
.endc
.end
