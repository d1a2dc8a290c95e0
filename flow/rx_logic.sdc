# rx_logic constraints for the OpenROAD flow

# clocks
# ck160 comes from the analog's last TSPC divider together with data and err. The
# period is written out because the flow reads it from this line for synthesis.
create_clock -name ck160 -period 6.25 [get_ports ck160]
set ck160_period [get_property [get_clocks ck160] period]

# The word clock is the rx_deser register that toggles on every ck160 edge. Its
# generated clock sits on that register's output, which the clock tree then buffers.
set divider [get_pins -of_objects [get_cells u_deser.ck80*] -filter "direction == output"]
if {[llength $divider] != 1} {
  error "rx_logic.sdc: the word clock divider in rx_deser was not found"
}
create_generated_clock -name ck80 -source [get_ports ck160] -divide_by 2 $divider

# ck160 jitter from the analog dividers, and a margin for the extracted wires
set_clock_uncertainty -setup 0.15 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drive and load
set analog_codes [get_ports {trim[*] boost[*] tap1[*] tap2[*] ofs0[*] ofs1[*] dtrim0[*] dtrim1[*]
                             thr[*] thr_neg phase[*] squelch cal_clk cal_swap cal_en}]
set chip_outputs [get_ports {rx_word[*] reg_rdata[*] locked timeout cal_fail}]

set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports ck160]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.04 $analog_codes
set_load 0.04 [get_ports div_rst]
set_load 0.02 $chip_outputs
set_load 0.02 [get_ports ck80]

# data and err from the deserialiser
# Demux B changes them at the falling edge of ck160, 3.125 ns after the rising edge.
# We allow 1.3 ns after that edge for its clock-to-output delay and the wires at the
# slow corner, and 0.6 ns before it for the duty cycle of ck160 and the skew between
# the clock and the data.
set_input_delay -clock ck160 -max 4.4 [get_ports {data[*] err[*]}]
set_input_delay -clock ck160 -min 2.5 [get_ports {data[*] err[*]}]

# cal_out
# The comparator answers within 20 ns of the cal_clk edge. term_cal reads cal_out
# 8 word clocks (100 ns) after the word clock edge that raises cal_clk, so the
# path has 8 cycles and cal_out holds until the next cal_clk edge.
set_input_delay -clock ck80 -max 20.0 [get_ports cal_out]
set_input_delay -clock ck80 -min 0.0 [get_ports cal_out]
set_multicycle_path -setup 8 -from [get_ports cal_out]
set_multicycle_path -hold 7 -from [get_ports cal_out]

# register bus from the chip, launched by the forwarded ck80
set_input_delay -clock ck80 -max 6.0 [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock ck80 -min 0.5 [get_ports {reg_addr[*] reg_write reg_wdata[*]}]

# rst_n
# It is asserted asynchronously and released through a synchroniser in each domain,
# so the path to the synchronisers gets a bound of one ck160 period and no hold check.
set_max_delay $ck160_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs
# The codes drive DACs and switches that have no clock, and must settle within half a
# word clock. The chip samples its own outputs with the forwarded ck80.
set_output_delay -clock ck80 -max 6.25 $analog_codes
set_output_delay -clock ck80 -min 0.0 $analog_codes
set_output_delay -clock ck80 -max 5.0 $chip_outputs
set_output_delay -clock ck80 -min 0.0 $chip_outputs

# The deskew filters every phase bit over a few ns, so the code only has to settle like the others.
# div_rst comes from a ck160 register, and the analog makes the dividers' reset pulse from its
# rising edge, which must arrive within half a ck160 period.
set_output_delay -clock ck160 -max 3.125 [get_ports div_rst]
set_output_delay -clock ck160 -min 0.0 [get_ports div_rst]

# word register
# rx_deser loads it only on the ck160 edge where ck80 falls, so it never changes at a
# rising edge of ck80, and its hold check moves back one ck160 period. This holds only
# while rx_deser keeps that edge.
set_multicycle_path -hold 1 -from [get_cells {u_deser.word_data_o* u_deser.word_err_o*}] \
  -to [get_clocks ck80]
