* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt farna_top tankp tankn outp outn vdd vss
xcore tankp tankn lnap lnan cmmid cmmid vbn vbp nbias ncmfb vcm imon vdd vss farna_core
xbufp lnap outp vbuf nbuf vdd vss farna_buffer
xbufn lnan outn vbuf nbuf vdd vss farna_buffer
.ends farna_top
vsupply vdd 0 1.8
xdut tankp tankn outp outn vdd 0 farna_top
.control
op
show m : vds vdsat id > saturation_show.txt
.endc
