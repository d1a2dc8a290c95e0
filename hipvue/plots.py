"""Plots for the documentation, drawn from a finished lane run folder."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hipvue import lane, measure, prbs, spice  # noqa: E402


def summer_eye(run_dir, output, title):
    run_dir = Path(run_dir)
    data = spice.read_wrdata(run_dir / "lane.txt")
    figures = spice.parse_figures((run_dir / "command.log").read_text())
    spice.require(figures, ["sample_phase_ps", "eye_height_mv", "eye_width_ui"])
    phase = figures["sample_phase_ps"] * 1e-12
    vdd = float(np.max(data["ck0"]))
    t = data["time"]

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    window = (lane.EYE_SKIP, lane.EYE_SKIP + prbs.PERIOD)
    for (summer, times, index), colour in zip(lane.summer_samples(data, vdd, phase), ("C0", "C1")):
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


def main():
    parser = argparse.ArgumentParser(description="plots for the documentation")
    parser.add_argument("run_dir", help="a lane bench run folder (lane.txt and command.log)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    summer_eye(args.run_dir, args.output, args.title)


if __name__ == "__main__":
    main()
