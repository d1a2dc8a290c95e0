# Cut-down lane configuration for the datasheet tests, written by generate.py
include = "signoff/lane_rows.toml"

[library]
cells = ["frontend", "dfe_summer", "slicer"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "frontend"
layout = "build/layout/frontend.gds"
parasitics = "c"
extracted = "build/layout/frontend_pex.spice"

[[bench]]
name = "lane_cable"
command = "python3 -m hipvue.lane cable"
cell = ["frontend", "dfe_summer", "slicer"]

[[bench]]
name = "model"
command = "python3 -m hipvue.modelbench"
cell = ["frontend", "dfe_summer", "slicer"]

[[bench]]
name = "logic"
command = "python3 -m hipvue.logicbench"
no_corners = "RTL simulation"

[[bench]]
name = "termination"
command = "python3 -m hipvue.termination"
cell = ["frontend"]

[[bench]]
name = "frontend"
deck = "benches/frontend.sp"

[[bench]]
name = "summer"
deck = "benches/summer.sp"

[[bench]]
name = "slicer"
deck = "benches/slicer.sp"

[[spec]]
name = "summer_offset_range"
figure = "summer.ofs_fs_mv"
min = 40
unit = "mV"
about = "T: summer output step at offset code 31, sign 0"

[[spec]]
name = "frontend_swing"
figure = "frontend.out_mvppd"
min = 50
unit = "mV"
about = "T: input stage and CTLE at maximum boost, 100 mVppd in, differential output"
at = { vcm = [0.2, 1.0], temp = [-40, 105] }

[[spec]]
name = "slicer_offset_sigma"
figure = "slicer.offset_diff_mv"
max = 16
unit = "mV"
samples = 10
statistic = "sigma"
about = "T: data slicer offset less error slicer offset"

[[spec]]
name = "frontend_handover"
figure = "frontend.out_mvppd_handover"
min = 50
unit = "mV"
about = "T: a row added after the run"
