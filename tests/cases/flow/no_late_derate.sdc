create_clock -name ck160 -period 6.2500 [get_ports {ck160}]
set_timing_derate -early 0.9500
