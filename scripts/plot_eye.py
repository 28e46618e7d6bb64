#!/usr/bin/env python3
"""Draw the far-end eye of a lane run from its lane.dat (needs numpy and matplotlib)."""
import argparse
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 62.5e-12
BITS = 127


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lane_dir", help="folder of a lane run (holds lane.dat)")
    parser.add_argument("log", help="the bench's printed figures (command.log)")
    parser.add_argument("output")
    parser.add_argument("--title", default="far-end eye")
    args = parser.parse_args()

    with open(f"{args.lane_dir}/lane.dat") as handle:
        names = handle.readline().split()
    data = np.loadtxt(f"{args.lane_dir}/lane.dat", skiprows=1)
    time = data[:, names.index("time")]
    diff = data[:, names.index("v(farp)")] - data[:, names.index("v(farn)")]
    text = open(args.log).read()

    def figure(name):
        match = re.search(rf"(?m)^{name} = ([0-9.eE+-]+)", text)
        if not match:
            raise SystemExit(f"{args.log}: no {name}")
        return float(match.group(1))
    phase = figure("slicer_phase_ps") * 1e-12
    lead_in = figure("lane_lead_in_ns") * 1e-9

    # two UI centred on the slicer
    grid = np.arange(lead_in, lead_in + BITS * UI, 0.5e-12)
    wave = np.interp(grid, time, diff)
    folded = ((grid - lead_in - phase + UI) % (2 * UI)) - UI
    order = np.argsort(grid)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    start = 0
    for index in range(1, len(order) + 1):
        if index == len(order) or folded[order[index]] < folded[order[index - 1]]:
            segment = order[start:index]
            axis.plot(folded[segment] * 1e12, wave[segment] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
            start = index
    axis.axvline(0, color="gray", linewidth=0.8)
    axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xlabel("time from the slicer (ps)")
    axis.set_ylabel("far-end differential (mV)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
