#!/usr/bin/env python3
"""Run the block benches at the crossed corners and at the locked corners nearest them."""
import argparse
import concurrent.futures
import datetime
import json
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402

ROOT = deck.ROOT
RUN_DECK = ROOT / "scripts" / "run_deck"
BUILD = ROOT / "build" / "crossed"
NOTE = ROOT / "doc" / "crossed_corners.rst"
COMMAND = "scripts/crossed.py"
RUNS_AT_ONCE = 2
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# BENCHES, LONGEST FIRST
BENCHES = ["cal_comparator", "retimer", "phase_buffer", "mux8", "predriver", "bias",
           "driver_dc", "term_replica", "pad", "termination", "bias_op"]

# The serializer bench takes about 570 CPU seconds a corner, so it runs only when asked for.
LONG_BENCHES = ["serializer"]

TITLES = {
    "phase_buffer": "Phase buffer",
    "retimer": "Retimer",
    "mux8": "Multiplexer",
    "predriver": "Predriver",
    "driver_dc": "Driver, DC",
    "termination": "Termination",
    "term_replica": "Termination replica",
    "pad": "Pad",
    "bias": "Bias",
    "bias_op": "Bias operating point",
    "cal_comparator": "Calibration comparator",
    "serializer": "Serializer",
}


# DERIVED FIGURES
def driver_deemphasis(figures):
    """De-emphasis from the DC tap currents, 20 log10((main + post) / (main - post)), at every code."""
    levels = []
    for n in range(21):
        main = figures.get(f"i_main_ma_n{n}")
        post = figures.get(f"i_post_ma_n{n}")
        if main is None or post is None or main <= post:
            return {}
        levels.append(20 * math.log10((main + post) / (main - post)))
    steps = [b - a for a, b in zip(levels, levels[1:])]
    return {"drv_deemph_dc_max_db": levels[-1], "drv_deemph_dc_step_max_db": max(steps),
            "drv_deemph_dc_reversals": float(sum(step <= 0 for step in steps)),
            "drv_total_ma_n0": figures["i_main_ma_n0"] + figures["i_post_ma_n0"],
            "drv_total_ma_n20": figures["i_main_ma_n20"] + figures["i_post_ma_n20"]}


def bias_replicas(figures):
    derived = {}
    for name in ("mux", "pre"):
        low = figures.get(f"{name}_replica_low_v")
        target = figures.get(f"{name}_target_v")
        if low is not None and target is not None:
            derived[f"{name}_replica_error_mv"] = 1000 * (low - target)
    return derived


def comparator_reference(figures):
    reference = figures.get("comparator_ref_v")
    supply = figures.get("corner_vdd_v")
    if reference is None or supply is None:
        return {}
    return {"comparator_ref_error_pct": 100 * (reference / (0.75 * supply) - 1)}


DERIVED = {"driver_dc": driver_deemphasis, "bias": bias_replicas, "cal_comparator": comparator_reference}

# BUDGETS
# (figure, low, high, budget as written in the note); None leaves that side open.
CHECKS = {
    "phase_buffer": [("pb_delay_ps", None, None, ""),
                     ("pb_rise_ps", None, None, ""),
                     ("pb_fall_ps", None, None, ""),
                     ("pb_duty_err_ps", -2.0, 2.0, "within 2 ps"),
                     ("pb_clk_skew_ps", None, None, "")],
    "retimer": [("rt_tcq_ps", None, None, ""),
                ("rt_edge_ps", None, None, ""),
                ("rt_setup_ok", 1, None, "1"),
                ("rt_hold_ok", 1, None, "1"),
                ("rt_window_ok", 1, None, "1"),
                ("rt_disturb_mv", None, None, "")],
    "mux8": [("mux_swing_v", 0.27, 0.33, "0.30 V, 10%"),
             ("mux_edge_ps", None, 25.0, "at most 25 ps"),
             ("mux_glitch_v", None, None, ""),
             ("mux_tail_margin_v", 0.0, None, "above 0 V"),
             ("mux_tail_ma", None, None, "")],
    "predriver": [("pre_swing_v", 0.225, 0.275, "0.25 V, 10%"),
                  ("pre_edge_ps", None, 25.0, "at most 25 ps"),
                  ("pre_undershoot_v", None, None, ""),
                  ("pre_tail_ma", None, None, "")],
    "driver_dc": [("drv_total_ma_n0", None, None, ""),
                  ("drv_total_ma_n20", None, None, ""),
                  ("drv_deemph_dc_max_db", 6.0, None, "at least 6 dB"),
                  ("drv_deemph_dc_step_max_db", None, 1.0, "at most 1 dB"),
                  ("drv_deemph_dc_reversals", None, 0, "0"),
                  ("tail_margin_mv", 30.0, None, "at least 30 mV")],
    "termination": [("term_code", 20, 107, "20 codes from either end"),
                    ("term_error_pct", -0.5, 0.5, "within 0.5%"),
                    ("term_lsb_max_pct", None, 0.9, "at most 0.9%"),
                    ("term_reversals", None, 0, "0"),
                    ("term_swing_pct", None, None, ""),
                    ("term_switch_pct", None, 15.0, "at most 15%")],
    "term_replica": [("replica_code", None, None, ""),
                     ("replica_room_mv", 25.0, None, "at least 25 mV"),
                     ("replica_lsb_mv", None, None, ""),
                     ("replica_ref_drift_mv", None, None, "")],
    "pad": [("pad_low_v", None, None, ""),
            ("pad_swing_mv", None, None, ""),
            ("pad_edge_ps", None, 30.0, "about 30 ps")],
    "bias": [("drv_tail_ma", None, None, ""),
             ("mux_replica_error_mv", None, None, ""),
             ("pre_replica_error_mv", None, None, ""),
             ("pbias_mux_v", None, None, ""),
             ("pbias_pre_v", None, None, ""),
             ("drv_source_v", None, None, ""),
             ("pre_loop_settle_ns", None, None, ""),
             ("mux_loop_settle_ns", None, None, "")],
    "bias_op": [("bias_nbias_mux", None, None, ""),
                ("bias_nbias_drv", None, None, ""),
                ("bias_pbias_mux", None, None, ""),
                ("bias_pbias_pre", None, None, "")],
    "cal_comparator": [("offset_mv", -5.0, 5.0, "within 5 mV"),
                       ("offset_swapped_mv", -5.0, 5.0, "within 5 mV"),
                       ("clk_to_out_ps", None, None, ""),
                       ("clk_to_out_swapped_ps", None, None, ""),
                       ("comparator_ref_error_pct", None, None, "")],
    "serializer": [("ser_tcq_min_ps", 40.0, None, "at least 40 ps"),
                   ("ser_tcq_max_ps", None, 140.0, "at most 140 ps"),
                   ("ser_errors", None, 0, "0"),
                   ("ser_checks", 1, None, "above 0"),
                   ("ser_supply_ma", None, None, "")],
}


# CORNERS
def corner_plan():
    """Every crossed corner and, once each, the locked corners that they are compared with."""
    crossed = deck.crossed_corners()
    locked = deck.corners()
    order = []
    for name, corner in crossed.items():
        if corner["nearest"] not in locked:
            raise SystemExit(f"crossed: {name} names {corner['nearest']}, which is not a locked corner")
        if corner["nearest"] not in order:
            order.append(corner["nearest"])
    return crossed, locked, order


# RUNS
def committed_deck(bench, revision):
    """The bench's deck as committed at revision, in build/crossed/decks, named by its commit."""
    commit = subprocess.run(["git", "rev-parse", "--short", revision], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    text = subprocess.run(["git", "show", f"{commit}:benches/{bench}.sp"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout
    folder = BUILD / "decks" / commit
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.sp").write_text(text)
    return folder / f"{bench}.sp"


def prepare_crossed(folder, corner):
    """Header and cells of a crossed corner; signoff never runs these, so its files are not taken."""
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    deck.write_header(folder / "header.spice", corner, deck.crossed_corners())
    deck.write_netlist(folder / "cells.spice")


def comparator_run(corner, folder, bench):
    """The nominal comparator at one corner with the calibration bench's retries, its figures printed."""
    import cal_tables
    if corner not in deck.crossed_corners() and corner not in deck.corners():
        raise SystemExit(f"crossed: no corner {corner}")
    prepare = prepare_crossed if corner in deck.crossed_corners() else deck.prepare
    found = cal_tables.comparator(corner, 0, folder=folder, prepare=prepare, bench=bench)
    for name, value in found.items():
        print(f"{name} = {value:.10g}")


def run_command(bench, corner, crossed, path, folder):
    if bench == "cal_comparator":
        # The comparator's operating point fails at some corners, so it runs with the retries
        # of the calibration bench instead of once.
        return [sys.executable, str(ROOT / COMMAND), "--comparator-at", corner, "--dir", str(folder),
                "--comparator-deck", str(path)]
    command = [sys.executable, str(RUN_DECK), str(path)]
    command += ["--crossed", corner] if crossed else [corner]
    return command + ["--dir", str(folder)]


def run_one(bench, corner, crossed, decks):
    folder = BUILD / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = decks.get(bench, ROOT / "benches" / f"{bench}.sp")
    command = run_command(bench, corner, crossed, path, folder)
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    child = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             env=environment)
    output = child.stdout.read().decode(errors="replace")
    _, status, usage = os.wait4(child.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    deck_path = pathlib.Path(path)
    commit = deck_path.parent.name if deck_path.parent.parent == BUILD / "decks" else None
    result = {"bench": bench, "corner": corner, "crossed": crossed, "exit": code, "commit": commit,
              "cpu_s": usage.ru_utime + usage.ru_stime, "figures": figures,
              "retries": [line for line in output.splitlines() if "run again" in line],
              "tail": output[-1500:] if code else ""}
    (folder / "crossed_result.json").write_text(json.dumps(result, indent=1))
    print(f"{bench} {corner}: exit {code}, {result['cpu_s']:.1f} CPU s", flush=True)
    return result


def load_result(bench, corner):
    path = BUILD / bench / corner / "crossed_result.json"
    if not path.exists():
        return {"bench": bench, "corner": corner, "exit": None, "figures": {}, "cpu_s": 0.0,
                "tail": "no result"}
    return json.loads(path.read_text())


# JUDGEMENT
def judge(bench, result, supply):
    """Figures with the derived ones added, and the list of failures and misses of one run."""
    figures = dict(result["figures"])
    figures["corner_vdd_v"] = supply
    if bench in DERIVED:
        figures.update(DERIVED[bench](figures))
    problems = []
    if result["exit"] is None:
        return figures, ["not run"]
    if result["exit"] != 0:
        problems.append(f"run failed (exit {result['exit']})")
    for name, low, high, _ in CHECKS[bench]:
        value = figures.get(name)
        if value is None or math.isnan(value):
            if result["exit"] == 0:
                problems.append(f"{name} missing")
            continue
        if low is not None and value < low:
            problems.append(f"{name} = {value:.4g} below {low:g}")
        if high is not None and value > high:
            problems.append(f"{name} = {value:.4g} above {high:g}")
    return figures, problems


def cell(value):
    if value is None:
        return "--"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# NOTE
def source_line(bench, runs):
    commits = sorted({run.get("commit") or "" for run in runs})
    if commits == [""]:
        return f"``benches/{bench}.sp``."
    named = ", ".join(commit or "the current tree" for commit in commits)
    return f"``benches/{bench}.sp`` as committed at {named}."


def write_note(results, shown, crossed, locked, when):
    columns = []
    for name, corner in crossed.items():
        if corner["nearest"] not in columns:
            columns.append(corner["nearest"])
        columns.append(name)
    supplies = {name: crossed[name]["vdd"] if name in crossed else locked[name]["vdd"] for name in columns}

    lines = ["Crossed corners", "===============", ""]
    lines += ["The locked corners move process, supply, temperature and the passives together. The",
              "crossed corners below move them against each other, so that a block that leans on one",
              "of them tracking another shows up. They are not part of sign-off and change no limit.",
              "Each crossed corner is compared with the same bench at the locked corner nearest it.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Process", "     - Supply (V)", "     - Temperature (C)",
              "     - rscale, cscale", "     - Compared with"]
    for name, corner in crossed.items():
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                  f"     - {corner['temp']}",
                  f"     - {corner['params']['rscale']}, {corner['params']['cscale']}",
                  f"     - {corner['nearest']}"]
    lines += ["", f"The tables were made by ``{COMMAND}`` on {when}. It runs the shortest bench of each",
              "block once at each corner of the table above and at the locked corners named in it.",
              "The figures are schematic figures from ngspice on the ASAP7 BSIM-CMG models, with",
              "nominal devices and no mismatch.", "",
              "A case is marked **fails** when its run does not finish or a figure is missing, and",
              "**misses** when a figure lies outside the budget in the second column. Edges, swings,",
              "tail headroom, the trim's room and step, the switch share of a termination leg and the",
              "serializer's window are the budgets of the design notes. The 2 ps duty budget of the",
              "phase buffer is the phase spacing budget at the mux. A budget written with a percentage",
              "(such as 0.30 V, 10%) is a band that we chose around the design value, not a limit of",
              "the specification. The de-emphasis figures of the driver come from its DC tap currents,",
              "not from pad transients, so they only show where the locked rows may move.", ""]
    lines += ["The serializer bench takes about 570 CPU seconds a corner, so the sweep runs it only",
              f"when asked (``{COMMAND} --bench serializer``). Its table, when there is one, shows the",
              "corners where it was run.", ""]

    summary = []
    skipped = []
    for bench in shown:
        lines += [TITLES[bench], "-" * len(TITLES[bench]), "",
                  source_line(bench, [results[(bench, name)] for name in columns]), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure", "     - Budget"]
        lines += [f"     - {name}" for name in columns]
        judged = {}
        for name in columns:
            judged[name] = judge(bench, results[(bench, name)], supplies[name])
        for figure, _, _, budget in CHECKS[bench]:
            lines += [f"   * - {figure}", f"     - {budget or '--'}"]
            for name in columns:
                figures, problems = judged[name]
                text = cell(figures.get(figure)) if results[(bench, name)]["exit"] == 0 else "--"
                if any(problem.startswith(figure + " ") for problem in problems):
                    text += " **misses**"
                lines.append(f"     - {text}")
        lines += ["   * - result", "     - --"]
        for name in columns:
            problems = judged[name][1]
            if problems == ["not run"]:
                lines.append("     - not run")
                skipped.append((bench, name))
                continue
            if any(p.startswith("run failed") or p.endswith("missing") for p in problems):
                word = "**fails**"
            elif problems:
                word = "**misses**"
            else:
                word = "holds"
            lines.append(f"     - {word}")
            for problem in problems:
                if name in crossed:
                    nearest = crossed[name]["nearest"]
                    figure = problem.split(" ")[0]
                    shared = any(other.split(" ")[0] == figure for other in judged[nearest][1])
                    where = f"as at {nearest}" if shared else f"holds at {nearest}"
                else:
                    where = "locked corner"
                summary.append((bench, name, problem, where))
        lines.append("")

    if skipped:
        cases = ", ".join(f"{bench} at {name}" for bench, name in skipped)
        lines += [f"Not run: {cases}.", ""]
    lines += ["Failures and misses", "-------------------", ""]
    new = [item for item in summary if item[3].startswith("holds")]
    old = [item for item in summary if not item[3].startswith("holds")]
    lines += ["These fail or miss at a crossed corner while the nearest locked corner holds:", ""]
    lines += [f"- {TITLES[bench]} at {name}: {problem}." for bench, name, problem, _ in new] or ["- none."]
    lines += ["", "These fail or miss at a locked corner, or at a crossed corner as at its locked one:", ""]
    lines += [f"- {TITLES[bench]} at {name}: {problem} ({where})." for bench, name, problem, where in old] \
        or ["- none."]
    lines.append("")
    NOTE.write_text("\n".join(lines))
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--note-only", action="store_true",
                        help="write the note from the results already in build/crossed")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="run only at this corner (repeatable)")
    parser.add_argument("--deck", action="append", default=[],
                        help="BENCH=REVISION runs that bench's deck as committed at a git revision")
    parser.add_argument("--comparator-at", metavar="CORNER",
                        help="run the comparator alone at one corner into --dir, as the sweep does")
    parser.add_argument("--comparator-deck", help="the comparator deck for --comparator-at")
    parser.add_argument("--dir", help="run folder for --comparator-at")
    parser.add_argument("--jobs", type=int, default=RUNS_AT_ONCE, help="runs at once, one core each")
    args = parser.parse_args()
    if args.comparator_at:
        if not args.dir:
            parser.error("--comparator-at needs --dir")
        comparator_run(args.comparator_at, pathlib.Path(args.dir),
                       pathlib.Path(args.comparator_deck) if args.comparator_deck else None)
        return
    decks = {}
    for item in args.deck:
        bench, revision = item.split("=", 1)
        decks[bench] = committed_deck(bench, revision)
    crossed, locked, order = corner_plan()
    benches = args.bench or BENCHES
    for bench in benches:
        if bench not in CHECKS:
            raise SystemExit(f"crossed: no bench {bench}")
        if not (ROOT / "benches" / f"{bench}.sp").exists():
            raise SystemExit(f"crossed: benches/{bench}.sp is missing")

    if not args.note_only:
        names = [name for name in list(crossed) + order if not args.corner or name in args.corner]
        for name in args.corner or []:
            if name not in names:
                raise SystemExit(f"crossed: no corner {name} in the plan")
        jobs = [(bench, name, name in crossed) for bench in benches for name in names]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: run_one(*job, decks), jobs))

    shown = BENCHES + [bench for bench in LONG_BENCHES
                       if any((BUILD / bench / name / "crossed_result.json").exists() for name in crossed)]
    results = {(bench, name): load_result(bench, name)
               for bench in shown for name in list(crossed) + order}
    cpu = sum(result["cpu_s"] for result in results.values())
    when = datetime.date.today().isoformat()
    summary = write_note(results, shown, crossed, locked, when)
    print(f"crossed_cpu_s = {cpu:.1f}")
    print(f"crossed_cases = {len(results)}")
    print(f"crossed_problems = {len(summary)}")
    for bench, name, problem, where in summary:
        print(f"{bench} at {name}: {problem} ({where})")
    print(f"wrote {NOTE.relative_to(ROOT)}")

    # A run that fails or leaves a figure out is a check that could not run, so the sweep fails.
    broken = [item for item in summary if item[2].startswith("run failed") or item[2].endswith("missing")]
    if broken:
        raise SystemExit(f"crossed: {len(broken)} cases did not run to the end")


if __name__ == "__main__":
    main()
