#!/usr/bin/env python3
"""Draw the bathtub of the model's statistical eye from the bathtub file that mite_model writes
in a lane run (--bathtub), with the jitter and noise it assumes (needs numpy and matplotlib)."""
import argparse
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FLOOR = 1e-30   # rates below this are drawn at it
TARGET = 1e-12


def read_bathtub(path):
    """The comment lines and the (phase in UI, error rate) rows of a bathtub file."""
    notes, rows = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                notes.append(text.lstrip("# "))
                continue
            words = text.split()
            try:
                phase, rate = (float(word) for word in words)
            except ValueError:
                raise SystemExit(f"{path}:{number}: expected 'phase_ui error_rate', got '{text}'")
            if not 0.0 <= rate <= 1.0:
                raise SystemExit(f"{path}:{number}: error rate {rate} outside 0 to 1")
            rows.append((phase, rate))
    if len(rows) < 10:
        raise SystemExit(f"{path}: {len(rows)} rows, too few for a bathtub")
    return notes, np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bathtub", help="bathtub file of a lane run (bathtub.txt)")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="names the corner and the run")
    args = parser.parse_args()

    notes, rows = read_bathtub(args.bathtub)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    axis.semilogy(rows[:, 0], np.maximum(rows[:, 1], FLOOR), color="tab:blue")
    axis.axhline(TARGET, color="gray", linewidth=0.8, linestyle="--")
    axis.set_ylim(FLOOR, 1.0)
    axis.set_xlabel("sampling phase from the eye's centre (UI)")
    axis.set_ylabel("error rate (model estimate)")
    axis.set_title(args.title, fontsize=9)
    assumed = [note for note in notes if note.startswith("random jitter")]
    if assumed:
        axis.text(0.03, 0.04, textwrap.fill(assumed[0], 48), transform=axis.transAxes, fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
