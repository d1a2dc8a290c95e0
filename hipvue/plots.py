"""Plots for the documentation, drawn from a finished lane run folder."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hipvue import lane, measure, prbs, spice  # noqa: E402
from hipvue.link import signed  # noqa: E402


def summer_eye(run_dir, output, title):
    run_dir = Path(run_dir)
    data = spice.read_wrdata(run_dir / "lane.txt")
    figures = spice.parse_figures((run_dir / "command.log").read_text())
    spice.require(figures, ["sample_phase_ps", "prefix_bits", "eye_height_mv", "eye_width_ui"])
    phase = figures["sample_phase_ps"] * 1e-12
    parity = ck0_parity(figures)
    prefix = int(figures["prefix_bits"])
    if prefix != figures["prefix_bits"] or prefix < 0:
        raise ValueError(f"prefix_bits is {figures['prefix_bits']}, not a bit count")
    vdd = float(np.max(data["ck0"]))
    t = data["time"]

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    window = (prefix, prefix + prbs.PERIOD)
    for (summer, times, index), colour in zip(lane.summer_samples(data, vdd, phase, parity), ("C0", "C1")):
        for instant in times[(index >= window[0]) & (index < window[1])]:
            keep = (t >= instant - lane.UI) & (t <= instant + lane.UI)
            ax.plot((t[keep] - instant) / lane.UI, 1e3 * data[summer][keep], color=colour, lw=0.4, alpha=0.5)
    ax.axvline(0, color="k", lw=0.8, ls="--")
    ax.set_xlim(-1, 1)
    ax.set_xlabel("time from the sampling edge (UI)")
    ax.set_ylabel("summer output (mV, differential)")
    ax.set_title(title, fontsize=7, wrap=True)
    ax.text(0.02, 0.03, f"eye {figures['eye_height_mv']:.0f} mV, {figures['eye_width_ui']:.2f} UI; "
            "phase 0 blue, phase 1 orange", transform=ax.transAxes, fontsize=7)
    fig.tight_layout()
    fig.savefig(output)


def ck0_parity(figures):
    """Parity of the bits that ck0 decided; runs from before the deskew have none and took the even bits."""
    parity = figures.get("ck0_parity", 0)
    if parity not in (0, 1):
        raise ValueError(f"ck0_parity is {parity}, not 0 or 1")
    return int(parity)


TRACE_CODES = (("tap1", 6), ("tap2", 6), ("ofs0", 6), ("ofs1", 6), ("thr", 7), ("dtrim0", 5), ("dtrim1", 5))


def training_trace(run_dir, output, title, name="cable"):
    """Codes against time from reset release, from the model bench's training run of one channel."""
    result = json.loads((Path(run_dir) / f"train_{name}.json").read_text())
    if not result.get("trace"):
        raise ValueError(f"train_{name}.json holds no trace")
    times = np.array([t for t, _ in result["trace"]])
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=80)
    for code, width in TRACE_CODES:
        values = [signed(codes[code], width) if code != "thr" else codes[code] for _, codes in result["trace"]]
        ax.step(times, values, where="post", lw=1, label=code)
    if result.get("locked"):
        ax.axvline(result["lock_time_us"], color="k", lw=0.8, ls="--")
        ax.text(result["lock_time_us"], ax.get_ylim()[1], " locked", fontsize=7, va="top")
    ax.set_xlabel("time from reset release (us)")
    ax.set_ylabel("code (signed where it has a sign)")
    ax.set_title(title, fontsize=7, wrap=True)
    ax.legend(fontsize=6, ncol=4, loc="center right")
    fig.tight_layout()
    fig.savefig(output)


def bathtub(run_dir, output, title):
    """Error rate against sampling instant from the model bench's statistical eye."""
    data = json.loads((Path(run_dir) / "bathtub.json").read_text())
    tau = np.asarray(data["tau_ui"])
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=80)
    for key, label in (("rate", "ISI and noise"), ("rate_jitter", "with jitter")):
        ax.semilogy(tau, np.clip(data[key], 1e-18, None), lw=1, label=label)
    ax.axhline(1e-12, color="grey", lw=0.8, ls=":")
    ax.set_ylim(1e-18, 1)
    ax.set_xlabel("sampling instant from the model's eye centre (UI)")
    ax.set_ylabel("bit error rate (estimate)")
    ax.set_title(title, fontsize=7, wrap=True)
    ax.text(0.02, 0.03, f"RJ {data['rj_ps']:g} ps rms, DJ {data['dj_ps']:g} ps pp, noise {data['noise_mv']:.2g} mV rms",
            transform=ax.transAxes, fontsize=7)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(output)


def phase_scan(run_dir, output, title, name="cable"):
    """Errored words at each step of the last scan of one bring-up, against the step's sampling instant."""
    data = json.loads((Path(run_dir) / f"phase_scan_{name}.json").read_text())
    instant = np.asarray(data["instant_s"], dtype=float)
    counts = np.asarray(data["counts"])
    if instant.shape != counts.shape or instant.size < 2:
        raise ValueError(f"phase_scan_{name}.json: {instant.size} instants for {counts.size} counts")
    centre = data["centre_s"]
    step = int(data["step"])
    x = (instant - centre) / lane.UI
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=80)
    ax.step(x, counts, where="mid", lw=1, color="C0")
    for copy in range(int(np.ceil(x.min())), int(np.floor(x.max())) + 1):
        ax.axvline(copy, color="grey", lw=0.8, ls=":")
    ax.set_xlim(x.min(), x.max())
    ax.set_ylim(-0.5, 1.3 * max(int(counts.max()), 1))
    ax.axvline(x[step], color="C3", lw=1.2, ls="--")
    ax.text(x[step], 0.6 * ax.get_ylim()[1], f" trained step {step}", color="C3", fontsize=7)
    ax.set_xlabel("sampling instant from the model's eye centre (UI)")
    ax.set_ylabel("errored words at the step")
    ax.set_title(title, fontsize=7, wrap=True)
    ax.text(0.01, 0.97, f"steps 0 to {x.size - 1} left to right, clock skew {1e12 * data['skew_s']:.0f} ps;\n"
            "dotted: the eye centre and its copies a UI apart", transform=ax.transAxes, fontsize=6, va="top")
    fig.tight_layout()
    fig.savefig(output)


CORNERS = ("tt", "ss_hot", "ff_cold")
CHANNELS = (("lane_cable", "15 dB cable"), ("lane_flex", "4 dB flex"))


def _eye_traces(run_dir):
    """Summer outputs around each sampling instant of the compared bits, from one lane bench folder."""
    data = spice.read_wrdata(run_dir / "lane.txt")
    figures = spice.parse_figures((run_dir / "command.log").read_text())
    spice.require(figures, ["sample_phase_ps", "prefix_bits", "eye_height_mv", "eye_width_ui"])
    prefix = int(figures["prefix_bits"])
    if prefix != figures["prefix_bits"] or prefix < 0:
        raise ValueError(f"{run_dir}: prefix_bits is {figures['prefix_bits']}, not a bit count")
    t = data["time"]
    traces = []
    samples = lane.summer_samples(data, float(np.max(data["ck0"])), figures["sample_phase_ps"] * 1e-12,
                                  ck0_parity(figures))
    for summer, times, index in samples:
        for instant in times[(index >= prefix) & (index < prefix + prbs.PERIOD)]:
            keep = (t >= instant - lane.UI) & (t <= instant + lane.UI)
            traces.append(((t[keep] - instant) / lane.UI, 1e3 * data[summer][keep]))
    if len(traces) != prbs.PERIOD:
        raise ValueError(f"{run_dir}: {len(traces)} sampling instants in the compared bits")
    return traces, figures


def corner_eyes(signoff_dir, output, title):
    """Summer outputs of lane_cable and lane_flex at each corner and both common modes, one panel each."""
    spec = Path(signoff_dir) / "lane" / "spec"
    fig, axes = plt.subplots(len(CHANNELS), len(CORNERS), figsize=(8, 4.6), dpi=72, sharex=True, sharey=True)
    for row, (bench, channel) in enumerate(CHANNELS):
        for column, corner in enumerate(CORNERS):
            ax = axes[row, column]
            notes = []
            for vcm, colour in (("0.2", "C0"), ("1.0", "C3")):
                run_dir = spec / bench / f"{corner}_vcm_{vcm}"
                traces, figures = _eye_traces(run_dir)
                for x, y in traces:
                    ax.plot(x, y, color=colour, lw=0.3, alpha=0.35, antialiased=False)
                notes.append(f"{vcm} V: {figures['eye_height_mv']:.0f} mV, {figures['eye_width_ui']:.2f} UI")
            ax.axvline(0, color="k", lw=0.6, ls="--")
            ax.set_xlim(-1, 1)
            ax.set_title(f"{channel}, {corner}\n" + "; ".join(notes), fontsize=7)
            ax.set_xticks([-1, -0.5, 0, 0.5, 1])
            ax.tick_params(labelsize=6)
            if row == len(CHANNELS) - 1:
                ax.set_xlabel("time from the sampling edge (UI)", fontsize=7)
            if column == 0:
                ax.set_ylabel("summer output (mV)", fontsize=7)
    fig.suptitle(title, fontsize=7, wrap=True)
    fig.text(0.99, 0.005, "host common mode 0.2 V blue, 1.0 V red; both phases", fontsize=6, ha="right")
    fig.tight_layout(rect=(0, 0.02, 1, 0.92))
    fig.savefig(output)


def corner_bathtubs(signoff_dir, output, title):
    """The model bench's statistical bathtub at each corner, with and without jitter."""
    spec = Path(signoff_dir) / "lane" / "spec" / "model"
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=80)
    notes, jitter = [], []
    for corner, colour in zip(CORNERS, ("C0", "C3", "C2")):
        data = json.loads((spec / corner / "bathtub.json").read_text())
        assumed = f"RJ {data['rj_ps']:g} ps rms, DJ {data['dj_ps']:g} ps pp"
        if assumed not in jitter:
            jitter.append(assumed)
        tau = np.asarray(data["tau_ui"])
        ax.semilogy(tau, np.clip(data["rate"], 1e-18, None), color=colour, lw=0.8, ls=":")
        ax.semilogy(tau, np.clip(data["rate_jitter"], 1e-18, None), color=colour, lw=1, label=corner)
        notes.append(f"{corner}: noise {data['noise_mv']:.2f} mV rms")
    ax.axhline(1e-12, color="grey", lw=0.8, ls=":")
    ax.set_ylim(1e-18, 1)
    ax.set_xlabel("sampling instant from the model's eye centre (UI)")
    ax.set_ylabel("bit error rate (estimate)")
    ax.set_title(title, fontsize=7, wrap=True)
    ax.text(0.5, 0.04, "\n".join([*jitter, *notes,
                                    "dotted: ISI and noise only"]),
            transform=ax.transAxes, fontsize=6, ha="center")
    ax.legend(fontsize=7, loc="center")
    fig.tight_layout()
    fig.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="plots for the documentation")
    parser.add_argument("run_dir", help="a lane or model bench run folder, or a signoff run folder for eyes and bathtubs")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True)
    parser.add_argument("--kind", choices=["eye", "training", "bathtub", "eyes", "bathtubs", "scan"], default="eye")
    args = parser.parse_args()
    if args.kind == "training":
        training_trace(args.run_dir, args.output, args.title)
    elif args.kind == "scan":
        phase_scan(args.run_dir, args.output, args.title)
    elif args.kind == "bathtub":
        bathtub(args.run_dir, args.output, args.title)
    elif args.kind == "eyes":
        corner_eyes(args.run_dir, args.output, args.title)
    elif args.kind == "bathtubs":
        corner_bathtubs(args.run_dir, args.output, args.title)
    else:
        summer_eye(args.run_dir, args.output, args.title)


if __name__ == "__main__":
    main()
