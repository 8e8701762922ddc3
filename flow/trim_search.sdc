# trim_search constraints (ports only)

create_clock -name clk_search -period 8.0 [get_ports clk_search]
set_clock_uncertainty -setup 0.1 [get_clocks clk_search]
set_clock_uncertainty -hold 0.05 [get_clocks clk_search]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_max_fanout 8 [current_design]

# Drivers and loads
# Each output drives a transistor buffer or the DAC's switch, about three sg13g2_buf_4 inputs with their wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_search]

# Sampled word
# ts and tw settle about 4 ns after the edge at which launch rose, one search cycle before they are read. They
# can't move before the clock gate passes its clk_ref pulse, 1 ns after that edge.
set_input_delay {*}$outside -max 4.0 [get_ports {ts[*] tw}]
set_input_delay {*}$outside -min 1.0 [get_ports {ts[*] tw}]

# Quasi-static inputs
# rst_n asserts asynchronously; its release is timed as recovery and removal.
set_input_delay {*}$outside -max 2.0 [get_ports {start_trim fuse[*] rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {start_trim fuse[*] rst_n}]

# launch feeds a clock gate whose latch is open while clk_ref is low. That phase is the first 1 ns after the search
# edge at the pin, so launch is timed from the pin's edge, not from the registers' mean arrival, and must settle
# within it.
set_output_delay -clock clk_search -max 7.0 [get_ports launch]
set_output_delay -clock clk_search -min 0.0 [get_ports launch]

# Code and status
# These feed the bias DAC and transistor buffers, which have several search cycles before they are used.
set status [get_ports {code[*] witness busy done error saturated}]
set_output_delay {*}$outside -max 2.0 $status
set_output_delay {*}$outside -min 0.0 $status
