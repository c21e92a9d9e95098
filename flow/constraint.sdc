current_design auccfd_trim

# CLOCKS
# The search runs on the falling strobe edge, timed here at the shortest strobe period and high time.
create_clock -name strobe -period 500 -waveform {0 100} [get_ports strobe]

# In a search, arm rises 1 to 40 ns after the strobe's rising edge. The earliest arm edge of the
# function bench came 2.3 ns after the strobe (ff_hot, schematic), and 40 ns closes the window in
# which the benches read a trial as fired. Outside a search the catch flip-flops are not read, so
# arm is timed as a clock related to strobe, at its latest edge.
create_clock -name arm -period 500 -waveform {40 60} [get_ports arm]

# The earliest arm edge binds where strobe is data to the catch flip-flops and arm is data to the
# resting sample, so those checks lose the 39 ns of the window.
set_clock_uncertainty -setup 39 -from [get_clocks strobe] -to [get_clocks arm]
set_clock_uncertainty -hold 39 -from [get_clocks arm] -to [get_clocks strobe]

# CLEAR ARCS
# The catch flip-flop read at a falling strobe edge is cleared by the phase register that moves on
# that edge, so its clear-to-Q arc is a hold path into the search registers. OpenSTA leaves preset
# and clear arcs untimed unless this is set.
set ::sta_preset_clear_arcs_enabled 1

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The code and done must be steady at the pin by the next rising strobe edge, which injects the
# next test charge.
set_output_delay 0 -clock strobe [all_outputs]

# trim_start is asynchronous to both clocks. Its release is bounded in delay and its removal is not
# timed.
set_input_delay 0 -clock strobe [get_ports trim_start]
set_max_delay -ignore_clock_latency 10 -from [get_ports trim_start]
set_false_path -hold -from [get_ports trim_start]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
