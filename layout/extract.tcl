cd build/layout
load farna_core

# Flattened first: ext2spice gives a subcell's per-finger junction areas to its
# first placement only, and every later placement of the same unit gets its
# net's total on one finger and zero on the rest. The flat copy takes the name
# of the drawn cell, which is not written back.
cellname rename farna_core farna_core_drawn
flatten farna_core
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
