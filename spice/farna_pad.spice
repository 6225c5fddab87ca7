.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_ef_io__analog.spice
.subckt farna_pad pad core vdd vss
* The kit's analog pad with its ESD diodes and I/O rails on vdd and vss. The kit's
* netlist has no capacitance of the pad's metal, which is added below.
xpad core vss vss vss vss vdd vdd vdd vss vdd vdd vdd vss pad sky130_ef_io__analog_esd_pad

* PAD METAL
* 0.85 pF in all, from a capacitance-only Magic extraction of the kit's GDS of this
* pad with the kit's sky130A figures, summed by the rail that each coupling reaches.
* Most of it is P_CORE's wiring to the diode arrays' VDDIO and VSSIO (0.35 and 0.31 pF).
cmetal_vss core vss 373f
cmetal_vdd core vdd 422f
cbond_vss pad vss 41f
cbond_vdd pad vdd 12f

* DIODE SIDEWALLS
* The kit's pad netlist passes its diodes pj, which the kit's diode subcircuits do not
* take (theirs is perim), so ngspice drops every sidewall. This is their capacitance at
* 0 V: one pad reads 0.420 pF of diodes with perim=102 against 0.338 pF as netlisted.
cside core vss 82f
.ends farna_pad
