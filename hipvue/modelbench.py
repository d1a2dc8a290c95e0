"""Model bench: blocks at the corner, three links, training on the logic, statistical eye."""

import argparse
import json
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from hipvue import blocks, lane, link, logicbench, model, statistical

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHANNELS = ("cable", "flex", "cable25")

# LOCK_K of the logic: lock needs every bit beyond K/256 of the adapted level. Over tt, ss_hot
# and ff_cold the 15 dB cable's margin with its trained codes is 0.80 or more and the 25 dB
# cable's 0.54 or less (model bench), and 172/256 sits near the middle.
LOCK_K = 172

# jitter of the sampling clock against the data, assumed
RJ_RMS_S = 2.5e-12
DJ_PP_S = 50e-12

TRAIN_CYCLES = 33600        # 210 us of ck160, past the 200 us time-out
CK160_US = 6.25e-3


def run_record(corner):
    record = (f"model bench (python3 -m hipvue.modelbench) at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}, "
              f"vcm {corner.vcm:g} V, schematic netlists")
    if os.environ.get("SIGNOFF_SEED"):
        record += f", mismatch seed {os.environ['SIGNOFF_SEED']}"
    return record


def model_codes(params, info):
    codes = lane.default_codes()
    codes.update(boost=info["boost"], tap1=info["tap1_code"], tap2=info["tap2_code"])
    return codes


def lane_margin(params, codes):
    """Lock margin of the bit-level lane with fixed codes: smallest level over the median, both symbols."""
    sent, levels = link.pattern_levels(params, codes)
    ones, zeros = levels[sent == 1], -levels[sent == 0]
    if np.median(ones) <= 0 or np.median(zeros) <= 0:
        return 0.0
    return float(min(ones.min() / np.median(ones), zeros.min() / np.median(zeros)))


def residual_thresholds(params, codes):
    """Data slicer decision points less the summer's offsets, per phase, referred to the linear signal."""
    result = []
    for phase, (ofs, dtrim) in enumerate((("ofs0", "dtrim0"), ("ofs1", "dtrim1"))):
        result.append(params.data_slicer_offset_v[phase] + params.dtrim_v[phase][codes[dtrim]]
                      - params.summer_offset_v[phase] - params.ofs_v[phase][codes[ofs]])
    return tuple(result)


def statistical_eye(params, info, codes):
    t, h = info["pulse"]
    jitter = statistical.Jitter(RJ_RMS_S, DJ_PP_S)
    return statistical.StatisticalEye(
        np.asarray(t), np.asarray(h), info["t_main"], params.tap1_v[codes["tap1"]], params.tap2_v[codes["tap2"]],
        residual_thresholds(params, codes), params.noise_rms_v, jitter)


def train(params, folder, name):
    """Bring-up of the logic in the mode of channel `name`, from reset, on the model's link."""
    # cocotb imports the bench's tests from inside Icarus, in the run folder
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    registers = dict(logicbench.mode_registers(name), lock_k=LOCK_K)
    return logicbench.train(params, folder, registers=registers, max_cycles=TRAIN_CYCLES)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(corner):
    figures = {}
    measured = blocks.measure_blocks(corner, CHANNELS)
    source = run_record(corner)
    figures["blocks_cpu_s"] = cpu_seconds()
    (corner.dir / "blocks.json").write_text(json.dumps(measured.summary(), indent=1) + "\n")

    links = {}
    for name in CHANNELS:
        params, info = blocks.link_params(name, measured, source)
        params.save(corner.dir / f"link_{name}.json")
        links[name] = (params, info)
        figures[f"{name}_mode"] = logicbench.MODES[logicbench.channel_mode(name)]
        figures[f"{name}_boost"] = info["boost"]
        figures[f"{name}_best_boost"] = info["best_boost"]
        figures[f"{name}_excursion_mv"] = 1e3 * info["excursion_v"]
        figures[f"{name}_excursion_share"] = info["excursion_v"] / measured.linear_v
        figures[f"{name}_main_mv"] = 1e3 * info["main_v"]
        figures[f"{name}_model_eye_mv"] = 1e3 * info["eye_v"]
        figures[f"{name}_margin"] = lane_margin(params, model_codes(params, info))
        figures[f"{name}_sample_ps"] = 1e12 * info["sample_s"]
        if name != "cable25":
            figures[f"{name}_deck_sample_ps"] = 1e12 * blocks.deck_sampling_instant(name, info["sample_s"])
    figures["summer_linear_mv"] = 1e3 * measured.linear_v
    figures["thr_full_scale_mv"] = 1e3 * measured.thr_v[127]
    figures["lock_k"] = LOCK_K / 256

    results = {}
    for name in CHANNELS:
        params, info = links[name]
        folder = corner.dir / f"train_{name}"
        shutil.rmtree(folder, ignore_errors=True)
        results[name] = train(params, folder, name)
        result = results[name]
        (corner.dir / f"train_{name}.json").write_text(json.dumps(result, indent=1) + "\n")
        if result["codes"]["boost"] != info["boost"] or result["mode"] != logicbench.channel_mode(name):
            raise RuntimeError(f"the {name} trained at boost {result['codes']['boost']} in the "
                               f"{result['mode']}-channel mode, not at its mode's code {info['boost']}")
        for code, value in result["codes"].items():
            figures[f"{name}_{code}_code"] = value
        figures[f"{name}_locked"] = int(bool(result["locked"]))
        figures[f"{name}_trained_margin"] = lane_margin(params, result["codes"])
        if name != "cable25":
            # a lane that never locks shows the time simulated, a bound that fails the row
            figures[f"adapt_{name}_us"] = (result["lock_time_us"] if result["locked"]
                                           else result["cycles"] * CK160_US)
    figures["timeout_25db"] = int(bool(results["cable25"]["timeout"]) and not results["cable25"]["locked"])

    params, info = links["cable"]
    codes = results["cable"]["codes"] if results["cable"]["locked"] else model_codes(params, info)
    eye = statistical_eye(params, info, codes)
    tau, plain, jittered = eye.bathtub(step=2e-12)
    (corner.dir / "bathtub.json").write_text(json.dumps(
        {"tau_ui": list((tau - info["t_main"]) / model.UI_S), "rate": list(plain), "rate_jitter": list(jittered),
         "rj_ps": 1e12 * RJ_RMS_S, "dj_ps": 1e12 * DJ_PP_S, "noise_mv": 1e3 * params.noise_rms_v,
         "source": source}) + "\n")
    figures["hmargin_ui"] = statistical.opening(tau, jittered) / model.UI_S
    figures["hmargin_no_jitter_ui"] = statistical.opening(tau, plain) / model.UI_S
    figures["rj_ps"] = 1e12 * RJ_RMS_S
    figures["dj_ps"] = 1e12 * DJ_PP_S
    figures["noise_mv"] = 1e3 * params.noise_rms_v
    figures["model_cpu_s"] = cpu_seconds()
    return figures


def write_cases(run_folder):
    """Copy the links of a finished tt run of this bench into tests/cases, saying which run made them."""
    run_folder = Path(run_folder).resolve()
    shown = run_folder.relative_to(ROOT) if run_folder.is_relative_to(ROOT) else run_folder
    for name in CHANNELS:
        params = link.LinkParams.load(run_folder / f"link_{name}.json")
        if "at tt" not in params.source:
            raise SystemExit(f"{run_folder}: link_{name}.json comes from '{params.source}', not a tt run")
        params.source += f"; copied by python3 -m hipvue.modelbench --write-cases from {shown}"
        params.save(CASES / f"model_tt_{name}.json")
        print(f"wrote tests/cases/model_tt_{name}.json")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hipvue.modelbench")
    parser.add_argument("--write-cases", metavar="RUN_FOLDER",
                        help="copy the links of a finished tt run of the model bench into tests/cases")
    args = parser.parse_args(argv)
    if args.write_cases:
        write_cases(args.write_cases)
        return 0

    corner = blocks.corner_from_environment()
    corner.dir.mkdir(parents=True, exist_ok=True)
    figures = run(corner)
    for name in ("cable", "flex"):
        if not figures[f"{name}_locked"]:
            print(f"the {name} never locked; adapt_{name}_us is the time simulated")
    print(f"common mode of the block measurements: {corner.vcm:g} V; rates from the model are estimates, "
          f"with {figures['rj_ps']:g} ps rms of random and {figures['dj_ps']:g} ps of dual-Dirac jitter "
          f"and {figures['noise_mv']:.3g} mV rms of noise")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
