"""Cut-down signoff run and configuration for tests/test_datasheet.py (python3 generate.py)."""

import json
import tomllib
from pathlib import Path

root = Path(__file__).parent
(root / "signoff").mkdir(parents=True, exist_ok=True)

(root / "signoff/lane_rows.toml").write_text('''# Cut-down copy of the lane's locked rows for the datasheet tests, written by generate.py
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
''')

(root / "signoff/lane.toml").write_text('''# Cut-down lane configuration for the datasheet tests, written by generate.py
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
''')

(root / "signoff/frontend.toml").write_text('''# Cut-down front end configuration for the datasheet tests, written by generate.py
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
''')

(root / "signoff/dfe_summer.toml").write_text('''# Cut-down DFE summer configuration for the datasheet tests, written by generate.py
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
''')

(root / "signoff/slicer.toml").write_text('''# Cut-down slicer configuration for the datasheet tests, written by generate.py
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
''')

(root / "signoff/pending").write_text(
    "lane:spec:flow_setup_slow       the logic's flow is not built yet\n"
    "lane:spec:summer_offset_range   38.2 mV at ss_hot against 40 mV\n"
    "slicer:spec:slicer_clock_to_q   281.7 ps at ss_hot against 250 ps\n")

# rows, limits and values
LANE = [
    ("lane_cable", "bits", [("tt vcm=0.2", 0), ("tt vcm=1.0", 0), ("ss_hot vcm=0.2", 0),
                            ("ss_hot vcm=1.0", 0), ("ff_cold vcm=0.2", 0), ("ff_cold vcm=1.0", 0)]),
    ("eye_height", "mV", [("ss_hot vcm=0.2", 213.978), ("ss_hot vcm=1.0", 200.427)]),
    ("eye_agreement", "%", [("tt vcm=0.2", 8.00328), ("tt vcm=1.0", 7.8211), ("ss_hot vcm=0.2", 7.5334),
                            ("ss_hot vcm=1.0", 8.798), ("ff_cold vcm=0.2", 0.337998), ("ff_cold vcm=1.0", 1.90459)]),
    ("termination", "ohm", [("tt temp=-40", 100.4), ("tt temp=105", 100.46), ("ss_hot temp=-40", 101.67),
                            ("ss_hot temp=105", 101.14), ("ff_cold temp=-40", 99.2), ("ff_cold temp=105", 92.5)]),
    ("adapt_cable", "us", [("tt", 43.6875), ("ss_hot", 34.625), ("ff_cold", 46.4625)]),
    ("hmargin", "UI", [("tt", 0.70845), ("ss_hot", 0.717861), ("ff_cold", 0.694291)]),
    ("logic_bench", "", [("tt", 0)]),
    ("flow_setup_slow", "ns", []),
    ("summer_offset_range", "mV", [("tt", 43.08), ("ss_hot", 38.2), ("ff_cold", 44.917)]),
    ("frontend_swing", "mV", [("tt temp=-40 vcm=0.2", 79.2), ("tt temp=105 vcm=0.2", 95.0),
                              ("ss_hot temp=-40 vcm=0.2", 82.5), ("ss_hot temp=105 vcm=0.2", 101.0),
                              ("ff_cold temp=-40 vcm=1.0", 88.0), ("ff_cold temp=105 vcm=1.0", 76.4988)]),
    ("slicer_offset_sigma", "mV", [("tt, sigma of 10 samples", 11.8168)]),
]
LIMITS = {"lane_cable": (None, 0), "eye_height": (40, None), "eye_agreement": (None, 20),
          "termination": (92, 108), "adapt_cable": (None, 200), "hmargin": (0.2, None),
          "logic_bench": (None, 0), "flow_setup_slow": (0, None), "summer_offset_range": (40, None),
          "frontend_swing": (50, None), "slicer_offset_sigma": (None, 16), "frontend_load": (None, 550),
          "summer_tap1_settle": (None, 350), "slicer_clock_to_q": (None, 250)}
ABOUT = {}
for name in ("lane_rows.toml", "lane.toml", "frontend.toml", "dfe_summer.toml", "slicer.toml"):
    for spec in tomllib.loads((root / "signoff" / name).read_text()).get("spec", []):
        ABOUT[spec["name"]] = spec["about"]


def limit(name):
    low, high = LIMITS[name]
    return ", ".join(([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else []))


def worst(name, values):
    low, high = LIMITS[name]
    def margin(entry):
        return min(([entry[1] - low] if low is not None else []) + ([high - entry[1]] if high is not None else []))
    return min(values, key=margin)


def ok(name, value):
    low, high = LIMITS[name]
    return (low is None or value >= low) and (high is None or value <= high)


def write_run(config, rows, netlist, verdict, extra_checks, faults, figures_extra, stretch=()):
    folder = root / "run" / config
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    csv = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    items, notes, figures = [], [], dict(figures_extra)
    for name, unit, values in rows:
        for where, value in values:
            quoted = f'"{where}"' if "," in where else where
            csv.append(f"{name},{quoted},{value},{unit},{'configured' if name == 'logic_bench' else netlist}")
        if not values:
            table.append(f"| {ABOUT[name]} | {limit(name)} |  | {unit} |  |  |  | not measured |")
            items.append({"name": name, "status": "fail", "text": "not measured"})
            continue
        where, value = worst(name, values)
        met = all(ok(name, v) for _, v in values)
        least, greatest = min(v for _, v in values), max(v for _, v in values)
        status = ("met" if met else "missed") + (" on the schematic" if netlist == "schematic" else "")
        status += " (stretch)" if name in stretch else ""
        table.append(f"| {ABOUT[name]} | {limit(name)} | {value:.5g} | {unit} | {where} | {least:.5g} | {greatest:.5g} | {status} |")
        text = f"{value:g} {unit} ({limit(name)}) at {where}".replace("  ", " ")
        if len(values) > 1:
            text += f"; {len(values)} values from {least:.5g} to {greatest:.5g}"
        figures[f"spec.{name}"] = value
        if name in stretch:
            notes.append(f"stretch row {name}, {status}: {text}")
        else:
            items.append({"name": name, "status": "pass" if met else "fail", "text": text})
    (folder / "spec/values.csv").write_text("\n".join(csv) + "\n")
    (folder / "spec/table.md").write_text("\n".join(table) + "\n")
    checks = {"spec": {"status": "open", "items": items, "figures": {}, "notes": notes}}
    checks.update(extra_checks)
    checks["faults"] = {"status": "pass", "items": faults, "figures": {}, "notes": []}
    report = {"version": "1.6c", "name": config, "verdict": verdict, "release": False, "not_run": [],
              "figures": figures, "checks": checks}
    (folder / "report.json").write_text(json.dumps(report, indent=1) + "\n")


write_run("lane", LANE, "schematic", "OPEN", {},
          [{"name": "summer_tap1_sign_crossed", "status": "pass",
            "text": "caught by spec:adapt_cable: 210 us (at most 200) at tt"}], {}, stretch=("hmargin",))


def layout_checks(cell, lvs, pex):
    def check(text, notes=()):
        return {"status": "pass", "items": [{"name": cell, "status": "pass", "text": text}],
                "figures": {}, "notes": list(notes)}
    return {"drc": check("no violation", ["antenna rules are not run"]), "lvs": check(lvs), "pex": check(pex)}


def add_corners_item(config):
    path = root / "run" / config / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"].append({"name": "corners", "status": "pass", "text": "tt, ss_hot, ff_cold"})
    path.write_text(json.dumps(report, indent=1) + "\n")


write_run("frontend", [("frontend_load", "fF", [("tt vcm=0.2", 337.451), ("tt vcm=0.6", 341.588),
                                                ("ss_hot vcm=0.6", 224.089), ("ff_cold vcm=0.6", 488.569)])],
          "layout", "PASS", layout_checks("frontend", "86 devices and 13 ports match", "1708 fF and 24 resistors of wiring"),
          [{"name": "frontend_layout_pair_gates", "status": "pass", "text": "caught by lvs:frontend"}],
          {"frontend.area_um2": 27303.5555})
add_corners_item("frontend")

write_run("dfe_summer", [("summer_tap1_settle", "ps", [("tt", 287.814), ("ss_hot", 318.402), ("ff_cold", 262.211)])],
          "layout", "PASS", layout_checks("dfe_summer", "150 devices and 30 ports match", "2433 fF and 10 resistors of wiring"),
          [{"name": "dfe_summer_layout_pair_abab", "status": "pass",
            "text": "the command exited with 1 and printed 'main pair: centroids'"}],
          {"dfe_summer.area_um2": 53020.3887})
add_corners_item("dfe_summer")

# the slicer misses its row at ss_hot
write_run("slicer", [("slicer_clock_to_q", "ps", [("tt", 212.4), ("ss_hot", 281.7), ("ff_cold", 176.9)])],
          "layout", "FAIL", layout_checks("slicer", "29 devices and 9 ports match", "157.5 fF and 2 resistors of wiring"),
          [{"name": "slicer_layout_pair_centroid", "status": "pass", "text": "the command exited with 1 and printed 'centroid'"},
           {"name": "slicer_layout_nofill_inside", "status": "pass",
            "text": "the command exited with 1 and printed 'markers inside the slicer'"}],
          {"slicer.area_um2": 2165.408})
add_corners_item("slicer")

# netlists: the front end extracted, the summer and slicer schematic
CELLS = {"frontend": ".subckt frontend inp inn outp outn vdd vss\n.ends\n",
         "dfe_summer": ".subckt dfe_summer inp inn outp outn vdd vss\n.ends\n",
         "slicer": ".subckt slicer inp inn clk q qb vdd vss\n.ends\n"}
(root / "run/lane/netlists").mkdir(parents=True, exist_ok=True)
(root / "run/lane/netlists/frontend.spice").write_text("* frontend, extracted\n" + CELLS["frontend"])
(root / "run/lane/netlists/dfe_summer.schematic.spice").write_text(CELLS["dfe_summer"])
(root / "run/lane/netlists/slicer.schematic.spice").write_text(CELLS["slicer"])
for bench, run, cells in (("lane_cable", "tt_vcm_0.2", CELLS), ("lane_cable", "ss_hot_vcm_1.0", CELLS),
                          ("termination", "ff_cold_temp_105", {"frontend": CELLS["frontend"]}),
                          ("frontend", "tt_temp_-40_vcm_0.2", {"frontend": CELLS["frontend"]}),
                          ("summer", "tt", {"dfe_summer": CELLS["dfe_summer"]}),
                          ("slicer", "tt_sample_1", {"slicer": CELLS["slicer"]})):
    folder = root / "run/lane/spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("".join(cells.values()))

for config, bench, cell in (("frontend", "frontend_load", "frontend"), ("dfe_summer", "summer", "dfe_summer"),
                            ("slicer", "slicer_clkq", "slicer")):
    (root / "run" / config / "netlists").mkdir(parents=True, exist_ok=True)
    (root / "run" / config / "netlists" / f"{cell}.spice").write_text(f"* {cell}, extracted\n" + CELLS[cell])
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = root / "run" / config / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(CELLS[cell])

# model bathtubs, eleven instants each
for corner, noise in (("tt", 0.99), ("ss_hot", 1.03), ("ff_cold", 0.96)):
    folder = root / "run/lane/spec/model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    tau = [round(-0.5 + 0.1 * i, 1) for i in range(11)]
    rate = [0.5 if abs(t) >= 0.45 else 10.0 ** (-30 * (0.45 - abs(t))) for t in tau]
    jitter = [min(0.5, 10 * r) for r in rate]
    (folder / "bathtub.json").write_text(json.dumps(
        {"tau_ui": tau, "rate": rate, "rate_jitter": jitter, "rj_ps": 2.5, "dj_ps": 50.0, "noise_mv": noise,
         "source": f"cut-down case at {corner}"}) + "\n")
