#!/usr/bin/env python3
"""Draw the model's training trace: the calibration searches and the de-emphasis sweep."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_trace(path):
    calibration, sweep, result = [], [], None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                sys.exit(f"{path}:{number}: not a number in '{line.strip()}'")
            if words[0] == "cal" and len(values) == 6:
                calibration.append(values)
            elif words[0] == "sweep" and len(values) == 4:
                sweep.append(values)
            elif words[0] == "bits" and len(values) == 3:
                continue
            elif words[0] == "result" and len(values) == 2:
                result = [int(value) for value in values]
            else:
                sys.exit(f"{path}:{number}: unexpected line '{line.strip()}'")
    if not calibration or not sweep or result is None:
        sys.exit(f"{path}: the trace needs calibration steps, a sweep and a result")
    return np.array(calibration), np.array(sweep), result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="trace written by mite_model --trace")
    parser.add_argument("output")
    parser.add_argument("--title", help="where the parameters came from")
    args = parser.parse_args()
    calibration, sweep, (term_code, deemph_code) = read_trace(args.trace)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)

    # CALIBRATION
    steps = np.arange(len(calibration))
    for swap, colour in ((0, "tab:blue"), (1, "tab:orange")):
        chosen = calibration[:, 1] == swap
        left.plot(steps[chosen], calibration[chosen, 2], "o-", color=colour, markersize=4,
                  label=f"search {swap}" + (" (inputs swapped)" if swap else ""))
    left.axhline(term_code, color="gray", linewidth=0.8, linestyle=":")
    left.set_xlabel("search step")
    left.set_ylabel("termination code")
    left.set_title(f"termcal, code {term_code}")
    left.legend(frameon=False, fontsize=8)
    left.grid(True, linewidth=0.3)

    # DE-EMPHASIS SWEEP
    right.plot(sweep[:, 0], sweep[:, 1], "o-", color="black", markersize=4, label="height")
    right.axvline(deemph_code, color="gray", linewidth=0.8, linestyle=":")
    right.set_xlabel("de-emphasis code n")
    right.set_ylabel("model eye height (mV)")
    right.set_title(f"sweep, code {deemph_code}")
    right.grid(True, linewidth=0.3)
    width = right.twinx()
    width.plot(sweep[:, 0], sweep[:, 2], "s--", color="tab:red", markersize=3)
    width.set_ylabel("model eye width (UI)", color="tab:red")

    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
