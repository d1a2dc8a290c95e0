# Cut-down DFE summer configuration for the datasheet tests, written by generate.py
kind = "analog"
kit = "ihp-sg13g2"

[[bench]]
name = "summer"
deck = "benches/summer_tap1.sp"

[[spec]]
name = "summer_tap1_settle"
figure = "summer.tap1_settle_ps"
max = 350
unit = "ps"
cell = "dfe_summer"
about = "T: extracted summer output at 90% of a full-scale tap 1 step"
