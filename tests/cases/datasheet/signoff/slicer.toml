# Cut-down slicer configuration for the datasheet tests, written by generate.py
kind = "analog"
kit = "ihp-sg13g2"

[[bench]]
name = "slicer_clkq"
deck = "benches/slicer_clkq.sp"

[[spec]]
name = "slicer_clock_to_q"
figure = "slicer_clkq.clkq_10mv_ps"
max = 250
unit = "ps"
cell = "slicer"
about = "T: clock to SR latch output for a 10 mV input on the worse edge into the lane's load"
