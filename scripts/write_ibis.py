#!/usr/bin/env python3
"""Write ibis/mite_tx.ibs from the pad I-V and waveform benches at tt, ss_hot and ff_cold."""
import argparse
import bisect
import concurrent.futures
import pathlib
import re
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402

ROOT = deck.ROOT
BUILD = ROOT / "build" / "ibis"
TARGET = ROOT / "ibis" / "mite_tx.ibs"
COMMAND = "scripts/write_ibis.py"
BENCHES = ["benches/termination.sp", "benches/ibis_iv.sp", "benches/ibis_vt.sp"]

# CORNERS AS IBIS COLUMNS
COLUMNS = {"typ": "tt", "min": "ss_hot", "max": "ff_cold"}

# I-V GRID
# Table voltages from a little below -vdd to a little above 2 vdd of the fast corner, one grid
# for every column, as IBIS shares the voltage column.
V_LOW = -0.75
V_HIGH = 1.5
POINTS = 46
GRID = [V_LOW + k * (V_HIGH - V_LOW) / (POINTS - 1) for k in range(POINTS)]

# FIXTURE
FIXTURE_V = 0.7
FIXTURE_OHM = 50.0

# WAVEFORM TIMES
# 1 ps steps from 20 ps, where the stimulus starts, to 119 ps, and 40 ps steps from there to the
# end of the run at 800 ps. check() holds every corner's edge inside the 1 ps steps.
EDGE_FROM = 20e-12
EDGE_TO = 119e-12
TIMES = ([0.0, 10e-12] + [EDGE_FROM + k * 1e-12 for k in range(100)]
         + [120e-12 + k * 40e-12 for k in range(18)])

# C_comp is read at the Nyquist frequency with the pad 0.1 V below the rail.
C_FREQUENCY = 8e9


def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise SystemExit(f"write_ibis: figure {name} missing from the run")
    return float(match.group(1))


def interpolate(xs, ys, x):
    k = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def crossing(times, values, level, rising):
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if (before < level <= after) if rising else (before > level >= after):
            return times[k - 1] + (times[k] - times[k - 1]) * (level - before) / (after - before)
    raise SystemExit(f"write_ibis: the waveform never crosses {level:.4f} V")


# RUNS
def prepare(folder, corner):
    """Header and cells of the corner from the lock and circuits/, also under signoff.

    Sign-off hands a run one corner's header, and this script needs three."""
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    deck.write_header(folder / "header.spice", corner)
    deck.write_netlist(folder / "cells.spice")


def say(line):
    # One write a line, so that the corners' threads do not interleave within a line.
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def run(name, folder, corner, params=None):
    say(f"{corner}: {name} started")
    text = deck.run(ROOT / "benches" / f"{name}.sp", folder, params)
    cpu = deck.CPU_SECONDS[str(folder / f"{name}.sp")]
    say(f"{corner}: {name} done, {cpu:.1f} CPU s")
    return text


def sweep(folder, name, negate):
    """Table voltages and currents into the pin, in increasing voltage."""
    waves = deck.read_waves(folder / name)
    voltages = [-v if negate else v for v in waves["v-sweep"]]
    currents = [-i for i in waves["i(vsweep)"]]
    if len(voltages) != POINTS:
        raise SystemExit(f"write_ibis: {folder / name} has {len(voltages)} points, not {POINTS}")
    rows = sorted(zip(voltages, currents))
    if any(abs(v - g) > 1e-6 for (v, _), g in zip(rows, GRID)):
        raise SystemExit(f"write_ibis: {folder / name} is off the table grid")
    return [i for _, i in rows]


def corner_run(corner):
    folder = BUILD / corner
    prepare(folder, corner)
    tcode = int(figure(run("termination", folder, corner), "term_code"))
    params = {"tcode": tcode, "vlow": V_LOW, "vhigh": V_HIGH, "points": POINTS, "fixture": FIXTURE_V,
              "cap_frequency": f"{C_FREQUENCY:g}"}
    text = run("ibis_iv", folder, corner, params)
    on = sweep(folder, "iv_on_ground.txt", False)
    off = sweep(folder, "iv_off_ground.txt", False)
    clamp = sweep(folder, "iv_off_rail.txt", True)
    c_on, c_off = figure(text, "c_on_ff"), figure(text, "c_off_ff")
    run("ibis_vt", folder, corner, {"tcode": tcode, "fixture": FIXTURE_V})
    waves = {edge: deck.read_waves(folder / f"vt_{edge}.txt") for edge in ("rise", "fall")}
    return {"tcode": tcode, "on": on, "off": off, "pulldown": [a - b for a, b in zip(on, off)],
            "clamp": clamp, "c_on": c_on, "c_off": c_off, "c_comp": (c_on + c_off) / 2,
            "waves": {edge: (w["time"], w["v(padn)"]) for edge, w in waves.items()}}


# TABLE CHECKS
def edge_figures(times, values, rising):
    """Start and end levels, and the 20 to 80 % swing and time of one edge."""
    start, end = values[0], values[-1]
    swing = end - start
    t20 = crossing(times, values, start + 0.2 * swing, rising)
    t80 = crossing(times, values, start + 0.8 * swing, rising)
    t1 = crossing(times, values, start + 0.01 * swing, rising)
    return {"start": start, "end": end, "dv": 0.6 * abs(swing), "dt": t80 - t20, "t1": t1, "t80": t80}


def fixture_level(currents):
    """Pad voltage where the fixture's current equals the pin's, from a ground-referenced table."""
    low, high = V_LOW, V_HIGH
    for _ in range(60):
        middle = (low + high) / 2
        if interpolate(GRID, currents, middle) - (FIXTURE_V - middle) / FIXTURE_OHM > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# IBIS FILE
def column_text(values):
    return "  ".join(f"{v:>11.4e}" for v in values)


def write(results, corners):
    columns = list(COLUMNS)
    vdd = [corners[COLUMNS[c]]["vdd"] for c in columns]
    temps = [corners[COLUMNS[c]]["temp"] for c in columns]
    rise = edge_figures(*results["typ"]["waves"]["rise"], True)
    vmeas = (rise["start"] + rise["end"]) / 2
    lines = [
        "[IBIS Ver]       5.0",
        f"| Generated by {COMMAND} from {BENCHES[0]},",
        f"| {BENCHES[1]} and {BENCHES[2]} at tt (typ), ss_hot (min) and",
        "| ff_cold (max), transistors in ngspice. Do not edit by hand.",
        "[File Name]      mite_tx.ibs",
        "[File Rev]       1.0",
        "[Source]         Schematic transistor simulation of the MITE transmitter",
        "                 slice on the ASAP7 LVT models, pre-layout.",
        "[Notes]          padp and padn are one differential output. Each pad is an",
        "                 open-drain current-mode driver at de-emphasis code 0 with",
        "                 its calibrated 50 ohm termination to vdd. The termination",
        "                 and the off driver are the power clamp table, and the",
        "                 switched tail current is the pulldown table. De-emphasis",
        "                 is not modelled here.",
        "|",
        "[Component]      MITE_TX",
        "[Manufacturer]   MITE",
        "[Package]",
        "| variable  typ    min    max",
        "R_pkg       0      NA     NA",
        "L_pkg       0      NA     NA",
        "C_pkg       0      NA     NA",
        "|",
        "[Pin]  signal_name  model_name",
        "padp   padp         mite_tx",
        "padn   padn         mite_tx",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "|",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "padp        padn     NA     0           NA          NA",
        "|",
        "[Model]          mite_tx",
        "Model_type       Open_drain",
        "Polarity         Non-Inverting",
        "| C_comp is the pad, the termination and the driver's drains, from the",
        f"| admittance at {C_FREQUENCY / 1e9:g} GHz averaged over the two data states.",
        "C_comp           " + "  ".join(f"{results[c]['c_comp']:.1f}f" for c in columns),
        f"Vmeas = {vmeas:.4f}",
        f"Vref = {FIXTURE_V}",
        f"Rref = {FIXTURE_OHM:g}",
        "Cref = 0",
        "|",
        "[Temperature Range]  " + "  ".join(f"{t:g}" for t in temps),
        "[Voltage Range]      " + "  ".join(f"{v:g}" for v in vdd),
        "|",
        "| Termination codes " + ", ".join(f"{results[c]['tcode']} ({c})" for c in columns) + ".",
        "| The pad under test is padn, and padp has the fixture's 50 ohm to 0.7 V.",
        "[Pulldown]",
        "| Driver on less driver off, against ground.",
        "| voltage        I(typ)       I(min)       I(max)",
    ]
    for k, v in enumerate(GRID):
        lines.append(f"{v:>7.3f}  " + column_text([results[c]["pulldown"][k] for c in columns]))
    lines += [
        "|",
        "[POWER Clamp]",
        "| Driver off with the termination, against vdd.",
        "| voltage        I(typ)       I(min)       I(max)",
    ]
    for k, v in enumerate(GRID):
        lines.append(f"{v:>7.3f}  " + column_text([results[c]["clamp"][k] for c in columns]))
    lines += ["|", "[Ramp]", "| variable  typ              min              max"]
    for edge, name in (("rise", "dV/dt_r"), ("fall", "dV/dt_f")):
        ratios = []
        for c in columns:
            figures = edge_figures(*results[c]["waves"][edge], edge == "rise")
            ratios.append(f"{figures['dv']:.4f}/{figures['dt'] * 1e12:.2f}p")
        lines.append(f"{name:<9} " + "  ".join(f"{r:<15}" for r in ratios).rstrip())
    lines.append(f"R_load = {FIXTURE_OHM:g}")
    for edge, keyword in (("rise", "[Rising Waveform]"), ("fall", "[Falling Waveform]")):
        lines += [
            "|",
            keyword,
            f"R_fixture = {FIXTURE_OHM:g}",
            f"V_fixture = {FIXTURE_V}",
            f"V_fixture_min = {FIXTURE_V}",
            f"V_fixture_max = {FIXTURE_V}",
            "| time        V(typ)     V(min)     V(max)",
        ]
        for t in TIMES:
            volts = [interpolate(*results[c]["waves"][edge], t) for c in columns]
            lines.append(f"{t * 1e12:>7.1f}p  " + "  ".join(f"{v:>9.6f}" for v in volts))
    lines += ["|", "[End]"]
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    TARGET.write_text("\n".join(lines) + "\n")


def check(results, corners):
    """Edges inside the dense times, and waveform ends at the fixture's levels from the I-V tables."""
    for column, corner in COLUMNS.items():
        result = results[column]
        vdd = corners[corner]["vdd"]
        low, high = fixture_level(result["on"]), fixture_level(result["off"])
        for edge in ("rise", "fall"):
            figures = edge_figures(*result["waves"][edge], edge == "rise")
            if figures["t1"] < EDGE_FROM or figures["t80"] > EDGE_TO:
                raise SystemExit(f"write_ibis: the {edge} edge at {corner} is outside the 1 ps steps")
            start, end = (low, high) if edge == "rise" else (high, low)
            error = max(abs(figures["start"] - start), abs(figures["end"] - end))
            print(f"{corner}: {edge} {figures['start']:.4f} to {figures['end']:.4f} V, "
                  f"{figures['dt'] * 1e12:.2f} ps 20 to 80 %, {1e3 * error:.2f} mV from the I-V levels")
            if error > 0.002:
                raise SystemExit(f"write_ibis: the {edge} waveform at {corner} is {1e3 * error:.1f} mV "
                                 "from the fixture's levels on the I-V tables")
        print(f"{corner}: termination code {result['tcode']}, pulldown "
              f"{1e3 * interpolate(GRID, result['pulldown'], vdd):.3f} mA at vdd, "
              f"C_comp {result['c_comp']:.1f} fF (on {result['c_on']:.1f}, off {result['c_off']:.1f})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(COLUMNS), help="corners run at once, one core each")
    args = parser.parse_args()
    corners = deck.corners()
    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(zip(COLUMNS, pool.map(corner_run, COLUMNS.values())))
    check(runs, corners)
    write(runs, corners)
    cpu = sum(deck.CPU_RUNS)
    print(f"wrote {TARGET.relative_to(ROOT)}, {len(TARGET.read_text().splitlines())} lines")
    print(f"ngspice CPU s = {cpu:.1f}, wall s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
