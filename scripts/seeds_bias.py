"""Replica loops of the bias block over threshold mismatch: error, room and gain."""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402
import mismatch  # noqa: E402

DECK = deck.ROOT / "benches" / "bias_op.sp"
LOOPS = ["pre", "mux"]
FIGURES = ["error_mv", "loop_gain_vv", "room_floor_mv", "room_rail_mv"]
TAIL_MARGIN = "pre_tail_margin_mv"  # Vds - Vdsat of the predriver replica tail


def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not match:
        raise SystemExit(f"seeds_bias: figure {name} missing from the run")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SystemExit(f"seeds_bias: figure {name} is not a number ({match.group(1)})") from None
    if not math.isfinite(value):
        raise SystemExit(f"seeds_bias: figure {name} is not a number ({match.group(1)})")
    return value


def loop_figures(text):
    """Each loop's replica error, loop gain and room to floor and rail, and the predriver replica
    tail's margin above Vdsat, from one run's printout."""
    result = {TAIL_MARGIN: figure(text, TAIL_MARGIN)}
    for loop in LOOPS:
        for name in FIGURES:
            result[f"{loop}_{name}"] = figure(text, f"{loop}_{name}")
        if result[f"{loop}_loop_gain_vv"] <= 0:
            raise SystemExit(f"seeds_bias: {loop} loop gain of {result[f'{loop}_loop_gain_vv']} from the run")
    return result


def worst(runs, reference_gain):
    """Worst figures over runs, a list of (seed, figures) with seed 0 nominal.

    Error is the largest |replica - target|. Room is the smaller of the two sides, and its
    worst is the smallest. Gain ratio is the loop gain over reference_gain, the tt nominal.
    The replica tail's margin is the smallest."""
    if not runs:
        raise SystemExit("seeds_bias: no runs")
    result = {}
    margin = [(figures[TAIL_MARGIN], seed) for seed, figures in runs]
    result["bias_pre_tail_margin_mv"], result["bias_pre_tail_margin_worst_seed"] = min(margin)
    for loop in LOOPS:
        if not reference_gain.get(loop, 0) > 0:
            raise SystemExit(f"seeds_bias: no tt reference gain for the {loop} loop")
        error = [(abs(figures[f"{loop}_error_mv"]), seed) for seed, figures in runs]
        room = [(min(figures[f"{loop}_room_floor_mv"], figures[f"{loop}_room_rail_mv"]), seed)
                for seed, figures in runs]
        ratio = [(figures[f"{loop}_loop_gain_vv"] / reference_gain[loop], seed) for seed, figures in runs]
        result[f"bias_{loop}_error_mv"], result[f"bias_{loop}_error_worst_seed"] = max(error)
        result[f"bias_{loop}_room_mv"], result[f"bias_{loop}_room_worst_seed"] = min(room)
        result[f"bias_{loop}_gain_ratio"], result[f"bias_{loop}_gain_worst_seed"] = min(ratio)
    return result


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text)
    if not match:
        raise SystemExit(f"seeds_bias: no subcircuit {name} in the netlist")
    return match


def run(folder, cells=None):
    """One run of the deck in folder; cells replaces the folder's netlist when given."""
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return loop_figures(deck.run(DECK, folder))


def bench(work, corner):
    work = pathlib.Path(work)
    reference = work / "bias_tt"
    deck.prepare(reference, "tt")
    tt = run(reference)
    reference_gain = {loop: tt[f"{loop}_loop_gain_vv"] for loop in LOOPS}

    # Each seed runs in its own folder, so that its log stays and its CPU time is counted.
    runs = []
    nominal = None
    for seed in [0, *mismatch.SEEDS]:
        folder = work / f"bias_seed{seed}"
        deck.prepare(folder, corner)
        if nominal is None:
            nominal = (folder / "cells.spice").read_text()
            subcircuit(nominal, "bias")
        cells = nominal if seed == 0 else mismatch.apply(nominal, seed, ["bias", "bias_reference"])
        runs.append((seed, run(folder, cells)))

    nominal_figures = runs[0][1]
    for loop in LOOPS:
        print(f"bias_{loop}_nominal_error_mv = {nominal_figures[f'{loop}_error_mv']:.3f}")
        print(f"bias_{loop}_nominal_loop_gain_vv = {nominal_figures[f'{loop}_loop_gain_vv']:.1f}")
        print(f"bias_{loop}_tt_loop_gain_vv = {reference_gain[loop]:.1f}")
    print(f"bias_pre_nominal_tail_margin_mv = {nominal_figures[TAIL_MARGIN]:.1f}")
    for name, value in worst(runs, reference_gain).items():
        print(f"{name} = {value}" if name.endswith("_seed") else f"{name} = {value:.3f}")
    print(f"bias_seeds = {len(runs) - 1}")
