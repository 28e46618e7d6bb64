#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["frequency", "ladder_db", "line_db"]:
            raise ValueError(f"{path}: unexpected header {header}")
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        raise ValueError(f"{path}: bad rows")
    return [list(column) for column in zip(*rows)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loss.py S21.dat OUTPUT.png")
    frequency, ladder, line = read_table(sys.argv[1])
    gigahertz = [f * 1e-9 for f in frequency]
    difference = [a - b for a, b in zip(ladder, line)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(gigahertz, line, color="black", linewidth=1.5, label="analytic line")
    top.plot(gigahertz, ladder, color="tab:red", linewidth=1, linestyle="--", label="ngspice ladder, 60 sections")
    top.axvline(8, color="gray", linewidth=0.5)
    top.set_ylabel("|S21| (dB)")
    top.set_title("30 mm package line between 50 ohm ports")
    top.legend(loc="upper right", frameon=False)
    top.grid(True, linewidth=0.3)

    bottom.plot(gigahertz, difference, color="tab:red", linewidth=1)
    for limit in (-0.3, 0.3):
        bottom.axhline(limit, color="gray", linewidth=0.8, linestyle=":")
    bottom.set_ylim(-0.4, 0.4)
    bottom.set_xlim(0, 20)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("ladder - line (dB)")
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
