# Cut-down copy of the lane's locked rows for the datasheet tests, written by generate.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "lane_cable"
figure = "lane_cable.errors"
max = 0
unit = "bits"
about = "T: PRBS7 errors in 127 bits, long channel, every corner, extracted front end"
at = { vcm = [0.2, 1.0] }

[[spec]]
name = "eye_height"
figure = "lane_cable.eye_height_mv"
min = 40
unit = "mV"
about = "T: eye height at the slicer input after the summer, long channel, after offset trim"
corners = ["ss_hot"]
reason = "the specification states this eye at the slow corner"
at = { vcm = [0.2, 1.0] }

[[spec]]
name = "eye_agreement"
figure = "lane_cable.eye_agreement_pct"
max = 20
unit = "%"
about = "M against T: eye height of the model against the transistors, long channel"
at = { vcm = [0.2, 1.0] }

[[spec]]
name = "termination"
figure = "termination.rdiff_ohm"
min = 92
max = 108
unit = "ohm"
about = "T: differential termination after calibration, 0.2 to 1.0 V common mode"
at = { temp = [-40, 105] }

[[spec]]
name = "adapt_cable"
figure = "model.adapt_cable_us"
max = 200
unit = "us"
about = "M: adaptation from reset settles, long channel"

[[spec]]
name = "hmargin"
figure = "model.hmargin_ui"
min = 0.2
unit = "UI"
about = "M: estimated horizontal margin at 1e-12, long channel, with the stated jitter and noise"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "failed checks of the logic's self-checking bench, loops closed around the model"
corners = ["tt"]
reason = "RTL simulation"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
about = "worst setup slack of the routed logic, slow corner, 5% derate"
corners = ["tt"]
reason = "the flow runs its own Liberty corners"
