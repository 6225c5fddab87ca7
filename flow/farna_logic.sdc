# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay -clock clk -max 2.0 [get_ports {step sdi sen}]
set_input_delay -clock clk -min 0.5 [get_ports {step sdi sen}]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# OUTPUT LOADS
# Each output below carries the gates it reaches plus 0.1 pF of route for every
# block, about 0.5 mm of met2 or met3 at up to 0.21 fF/um (the sky130hd platform's
# layer RC). A gate's capacitance is the charge that its pin draws over a 0 to
# 1.8 V ramp in ngspice at tt, with the block biased as in farna_dual, divided by
# the swing. The state bits reach no block and keep the 0.02 pF above.
# The bank drivers present 15.9 fF on every trim1 and trim2 bit.
set_load 0.116 [get_ports {trim1[*] trim2[*]}]
# Both channels' farna_short NOR inputs, 5.9 fF each
set_load 0.212 [get_ports short_on]
# Both channels' farna_inject input inverters, 1.9 fF each on tone_on and 3.8 fF on tone_gnd
set_load 0.204 [get_ports tone_on]
set_load 0.208 [get_ports tone_gnd]
# farna_bias's monitor inverter and transmission gate, 13.0 fF
set_load 0.113 [get_ports mon_on]
# Each farna_enable's inverter and pass gates, 17.7 fF
set_load 0.118 [get_ports {en1 en2}]
# OUT of the kit's sky130_ef_io__gpiov2_pad, 0.037 pF in its tt Liberty
set_load 0.137 [get_ports sdo]

# rst_n is asynchronous, so its path gets a bound and no removal check. Release
# at any point is safe because on the next edge every flop but the first stage
# of each synchronizer loads the value that reset gave it.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
