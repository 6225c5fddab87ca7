cd build/layout
load farna_core
select top cell

# Finger-level netlist with every coupling capacitance, as the LVS extraction
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o farna_core_fingers.spice
quit -noprompt
