###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck160 -period 6.2500 [get_ports {ck160}]
set_clock_uncertainty -setup 0.1500 ck160
set_clock_uncertainty -hold 0.0500 ck160
set_propagated_clock [get_clocks {ck160}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 6.2500
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
