# Cut-down front end configuration for the datasheet tests, written by generate.py
kind = "analog"
kit = "ihp-sg13g2"

[[bench]]
name = "frontend_load"
deck = "benches/frontend_load.sp"

[[spec]]
name = "frontend_load"
figure = "frontend_load.load_ff"
max = 550
unit = "fF"
about = "extracted front end's load on one pad at 1.28 GHz"
at = { vcm = [0.2, 0.6] }
