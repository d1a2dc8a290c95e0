"""Model bench: blocks at the corner, three links, training on the logic, statistical eye."""

import argparse
import dataclasses
import json
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from hipvue import blocks, deck, link, logicbench, model, statistical

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHANNELS = ("cable", "flex", "cable25")

# LOCK_K of the logic: lock needs every bit beyond K/256 of the adapted level. Over tt, ss_hot
# and ff_cold the 15 dB cable's margin with its trained codes is 0.80 or more and the 25 dB
# cable's 0.54 or less (model bench), and 172/256 sits near the middle.
LOCK_K = 172

# Jitter of the sampling clock against the data. RJ and the 50 ps of DJ are assumed, as before
# the deskew line came; its worst skew between ck0 and ck180 over the steps is added on top.
RJ_RMS_S = 2.5e-12
HOST_DJ_PP_S = 50e-12

# Skew sweep: the eye centre this far past step 0's instant, and once this far below step 127's,
# so the sweep covers the UI and both ends of the deskew range
SWEEP_FRACTIONS_UI = (0.05, 0.38, 0.71)
SWEEP_TOP_UI = 0.05
LINK_SWEEP_INDEX = 1
SWEPT = ("cable", "flex")

TRAIN_CYCLES = 33600        # 210 us of ck160, past the 200 us time-out
CK160_US = 6.25e-3


def run_record(corner):
    record = (f"model bench (python3 -m hipvue.modelbench) at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}, "
              f"vcm {corner.vcm:g} V, {blocks.netlist_label(corner.netlist)}")
    if os.environ.get("SIGNOFF_SEED"):
        record += f", mismatch seed {os.environ['SIGNOFF_SEED']}"
    return record


def model_codes(params, info):
    codes = deck.default_codes()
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


def deterministic_jitter(phase_skew_s):
    """The host's share of DJ plus the deskew's worst skew between the phases over its steps.

    The phases sample that far apart, half of it either side of their mean, which a dual Dirac
    of the skew peak to peak stands for.
    """
    skews = np.asarray(phase_skew_s, dtype=float)
    if skews.size == 0 or not np.all(np.isfinite(skews)):
        raise ValueError("no deskew skew table to take the jitter from")
    return HOST_DJ_PP_S + float(np.max(np.abs(skews)))


def statistical_eye(params, info, codes, dj_pp_s):
    t, h = info["pulse"]
    jitter = statistical.Jitter(RJ_RMS_S, dj_pp_s)
    return statistical.StatisticalEye(
        np.asarray(t), np.asarray(h), info["t_main"], params.tap1_v[codes["tap1"]], params.tap2_v[codes["tap2"]],
        residual_thresholds(params, codes), params.noise_rms_v, jitter)


def sweep_skews(delay_s, centre_s):
    """Clock skews that put the eye centre at SWEEP_FRACTIONS_UI past step 0's instant and
    SWEEP_TOP_UI below step 127's, each folded into [0, 1 UI)."""
    delay = np.asarray(delay_s, dtype=float)
    if delay.size < 2 or delay[-1] - delay[0] < model.UI_S:
        raise ValueError("the deskew range is under one UI, so the sweep cannot reach both ends")
    targets = [delay[0] + f * model.UI_S for f in SWEEP_FRACTIONS_UI] + [delay[-1] - SWEEP_TOP_UI * model.UI_S]
    return [float((centre_s - target) % model.UI_S) for target in targets]


def trained_figures(params, result, centre_s):
    """Trained step, phase error and tap errors of one bring-up at the link's skew."""
    step = int(result["phase_step"])
    instant = blocks.sampling_instant(params, step)
    tap1_error, tap2_error = blocks.tap_errors(params, instant, result["codes"], centre_s)
    return {"step": step, "instant_s": instant, "phase_error_ui": blocks.phase_error_ui(params, step, centre_s),
            "tap1_error_lsb": tap1_error, "tap2_error_lsb": tap2_error}


def registers(name, ctle=None):
    """MODE and LOCK_K for a channel, and the CTLE register when its mode's code is replaced by `ctle`."""
    written = dict(logicbench.mode_registers(name), lock_k=LOCK_K)
    if ctle is not None:
        if not 0 <= ctle < 8:
            raise ValueError(f"CTLE code {ctle!r} is not among 0 to 7")
        codes = dict(logicbench.CTLE_CODES, **{logicbench.channel_mode(name): ctle})
        written["ctle"] = codes["long"] << 4 | codes["short"]
    return written


def train(params, folder, name, ctle=None):
    """Bring-up of the logic in the mode of channel `name`, from reset, on the model's link."""
    python_path()
    return logicbench.train(params, folder, registers=registers(name, ctle), max_cycles=TRAIN_CYCLES)


def train_skews(params, skews_s, folder, name):
    """A bring-up from reset at each clock skew, in the mode of channel `name`, in one Icarus run."""
    python_path()
    return logicbench.train_skews(params, skews_s, folder, registers=registers(name), max_cycles=TRAIN_CYCLES)


def python_path():
    # cocotb imports the bench's tests from inside Icarus, in the run folder
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def lock_time_us(result):
    # a lane that never locks shows the time simulated, a bound that fails the row
    return result["lock_time_us"] if result["locked"] else result["cycles"] * CK160_US


def check_mode(name, result, boost):
    if result["codes"]["boost"] != boost or result["mode"] != logicbench.channel_mode(name):
        raise RuntimeError(f"the {name} trained at boost {result['codes']['boost']} in the "
                           f"{result['mode']}-channel mode, not at its mode's code {boost}")


def phase_scan(params, result, centre_s, source):
    """The last scan's count at each step against that step's instant, for the scan plot."""
    counts = result.get("scan_counts")
    if not counts or len(counts) != len(params.clock_delay_s):
        raise ValueError("the training result holds no count for every step of the last scan")
    return {"instant_s": [params.skew_s + d for d in params.clock_delay_s], "counts": list(counts),
            "step": int(result["phase_step"]), "centre_s": centre_s, "best_s": params.sample_s, "skew_s": params.skew_s,
            "locked": bool(result["locked"]), "source": source}


def run(corner):
    figures = {}
    measured = blocks.measure_blocks(corner, CHANNELS)
    source = run_record(corner)
    figures["blocks_cpu_s"] = cpu_seconds()
    (corner.dir / "blocks.json").write_text(json.dumps(measured.summary(), indent=1) + "\n")
    delay = np.asarray(measured.deskew_delay_s)
    figures["deskew_step0_ps"] = 1e12 * delay[0]
    figures["deskew_range_ui"] = (delay[-1] - delay[0]) / model.UI_S
    figures["deskew_phase_skew_ps"] = 1e12 * float(np.max(np.abs(measured.deskew_skew_s)))
    figures["deser_latency_ns"] = 1e9 * measured.deser_latency_s
    figures["latency_words"] = blocks.latency_words(measured.deser_latency_s)

    links, sweeps = {}, {}
    for name in CHANNELS:
        params, info = blocks.link_params(name, measured, source)
        sweeps[name] = sweep_skews(measured.deskew_delay_s, blocks.eye_centre(params))
        params = dataclasses.replace(params, skew_s=sweeps[name][LINK_SWEEP_INDEX])
        params.save(corner.dir / f"link_{name}.json")
        links[name] = (params, info)
        figures[f"{name}_mode"] = logicbench.MODES[logicbench.channel_mode(name)]
        figures[f"{name}_boost"] = info["boost"]
        figures[f"{name}_best_boost"] = info["best_boost"]
        figures[f"{name}_excursion_mv"] = 1e3 * info["excursion_v"]
        figures[f"{name}_excursion_share"] = info["excursion_v"] / measured.linear_v
        figures[f"{name}_main_mv"] = 1e3 * info["main_v"]
        figures[f"{name}_model_eye_mv"] = 1e3 * info["eye_v"]
        # without its pulse the link samples its cursors at the eye centre, at any step
        figures[f"{name}_margin"] = lane_margin(dataclasses.replace(params, pulse_v=[]), model_codes(params, info))
        figures[f"{name}_sample_ps"] = 1e12 * info["sample_s"]
        figures[f"{name}_eye_centre_ps"] = 1e12 * blocks.eye_centre(params)
    figures["summer_linear_mv"] = 1e3 * measured.linear_v
    figures["thr_full_scale_mv"] = 1e3 * measured.thr_v[127]
    figures["lock_k"] = LOCK_K / 256

    # each channel from reset at every skew of its sweep; the link's own skew gives its codes
    results = {}
    worst = {"phase_error_ui": 0.0, "tap1_error_lsb": 0, "tap2_error_lsb": 0}
    for name in SWEPT:
        params, info = links[name]
        centre = blocks.eye_centre(params)
        folder = corner.dir / f"train_{name}"
        shutil.rmtree(folder, ignore_errors=True)
        runs = train_skews(params, sweeps[name], folder, name)
        sweep = []
        for index, (skew, result) in enumerate(zip(sweeps[name], runs)):
            check_mode(name, result, info["boost"])
            trained = trained_figures(dataclasses.replace(params, skew_s=skew), result, centre)
            sweep.append(dict(trained, skew_s=skew, locked=bool(result["locked"]), lock_time_us=lock_time_us(result)))
            figures[f"{name}_skew{index}_ps"] = 1e12 * skew
            figures[f"{name}_skew{index}_step"] = trained["step"]
            figures[f"{name}_skew{index}_phase_error_ui"] = trained["phase_error_ui"]
            figures[f"{name}_skew{index}_tap1_error_lsb"] = trained["tap1_error_lsb"]
            figures[f"{name}_skew{index}_tap2_error_lsb"] = trained["tap2_error_lsb"]
            figures[f"{name}_skew{index}_locked"] = int(bool(result["locked"]))
            figures[f"{name}_skew{index}_lock_us"] = lock_time_us(result)
        (corner.dir / f"sweep_{name}.json").write_text(json.dumps({"skews": sweep, "results": runs}, indent=1) + "\n")
        result = runs[LINK_SWEEP_INDEX]
        (corner.dir / f"train_{name}.json").write_text(json.dumps(result, indent=1) + "\n")
        (corner.dir / f"phase_scan_{name}.json").write_text(json.dumps(phase_scan(params, result, centre, source)) + "\n")
        results[name] = result
        for key in worst:
            figures[f"{name}_{key}"] = max(entry[key] for entry in sweep)
            worst[key] = max(worst[key], figures[f"{name}_{key}"])
        figures[f"{name}_locked"] = int(all(entry["locked"] for entry in sweep))
        figures[f"adapt_{name}_us"] = max(entry["lock_time_us"] for entry in sweep)
    figures.update(worst)

    params, info = links["cable25"]
    folder = corner.dir / "train_cable25"
    shutil.rmtree(folder, ignore_errors=True)
    results["cable25"] = train(params, folder, "cable25")
    check_mode("cable25", results["cable25"], info["boost"])
    (corner.dir / "train_cable25.json").write_text(json.dumps(results["cable25"], indent=1) + "\n")
    figures["cable25_locked"] = int(bool(results["cable25"]["locked"]))
    figures["timeout_25db"] = int(bool(results["cable25"]["timeout"]) and not results["cable25"]["locked"])

    for name in CHANNELS:
        params, _ = links[name]
        for code, value in results[name]["codes"].items():
            figures[f"{name}_{code}_code"] = value
        figures[f"{name}_trained_margin"] = lane_margin(params, results[name]["codes"])

    params, info = links["cable"]
    codes = results["cable"]["codes"] if results["cable"]["locked"] else model_codes(params, info)
    dj = deterministic_jitter(measured.deskew_skew_s)
    eye = statistical_eye(params, info, codes, dj)
    tau, plain, jittered = eye.bathtub(step=2e-12)
    (corner.dir / "bathtub.json").write_text(json.dumps(
        {"tau_ui": list((tau - info["t_main"]) / model.UI_S), "rate": list(plain), "rate_jitter": list(jittered),
         "rj_ps": 1e12 * RJ_RMS_S, "dj_ps": 1e12 * dj, "noise_mv": 1e3 * params.noise_rms_v,
         "source": source}) + "\n")
    figures["hmargin_ui"] = statistical.opening(tau, jittered) / model.UI_S
    figures["hmargin_no_jitter_ui"] = statistical.opening(tau, plain) / model.UI_S
    figures["rj_ps"] = 1e12 * RJ_RMS_S
    figures["dj_ps"] = 1e12 * dj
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

    corner = deck.corner_from_environment()
    corner.dir.mkdir(parents=True, exist_ok=True)
    figures = run(corner)
    for name in SWEPT:
        if not figures[f"{name}_locked"]:
            print(f"the {name} did not lock at every skew; a skew that never locked counts the time simulated")
    print(f"common mode of the block measurements: {corner.vcm:g} V; each of the cable and the flex trained from "
          f"reset at {len(SWEEP_FRACTIONS_UI) + 1} clock skews (NAME_skewI_ps), its codes and files from skew "
          f"{LINK_SWEEP_INDEX}; rates from the model are estimates, with {figures['rj_ps']:g} ps rms of random and "
          f"{figures['dj_ps']:.3g} ps of dual-Dirac jitter ({1e12 * HOST_DJ_PP_S:g} ps of the host's and the "
          f"deskew's worst phase skew) and {figures['noise_mv']:.3g} mV rms of noise")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
