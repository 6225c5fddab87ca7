.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_ef_io__analog.spice
.subckt farna_pad pad core vdd vss
* The kit's analog pad with its ESD diodes, I/O rails on vdd and vss, and the
* capacitance of the pad metal, which the kit's netlist leaves out.
xpad core vss vss vss vss vdd vdd vdd vss vdd vdd vdd vss pad sky130_ef_io__analog_esd_pad

* PAD METAL
* first-cut estimate, to be taken from the kit's pad layout
cmetal pad vss 0.3p
.ends farna_pad
