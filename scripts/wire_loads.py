#!/usr/bin/env python3
"""The lane bench with the mux output and predriver wire loads doubled, against nominal; writes
doc/wire_loads.rst and doc/wire_loads.png."""
import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402

ROOT = deck.ROOT
BENCH = ROOT / "scripts" / "mite_bench"
NOMINAL = "0.15f"
DOUBLED = "0.30f"
FIGURES = {"lane": ["eye_height_mv", "eye_width_ui", "lane_errors", "supply_ripple_mvpp", "ripple_code",
                    "ripple_run_errors"]}


def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise SystemExit(f"wire_loads: figure {name} missing")
    return float(match.group(1))


def run(job, work):
    bench, corner, load = job
    folder = work / f"{bench}_{corner}_{load}"
    result = subprocess.run([str(BENCH), bench, "--corner", corner, "--dir", str(folder), "--wire-load", load],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / f"{bench}_{corner}_{load}.out").write_text(result.stdout)
    if result.returncode != 0:
        print(f"wire loads: {bench} at {corner} with {load}F FAILED", flush=True)
        return job, None
    print(f"wire loads: {bench} at {corner} with {load}F done", flush=True)
    return job, {name: figure(result.stdout, name) for name in FIGURES[bench]}


def plot(results, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    x = range(len(corners))
    for axis, (bench, name, label) in zip(axes, [("lane", "eye_height_mv", "far-end eye height (mV)"),
                                                  ("lane", "supply_ripple_mvpp", "die supply ripple (mVpp)")]):
        for load, marker in ((NOMINAL, "o"), (DOUBLED, "s")):
            values = [results.get((bench, c, load), {}).get(name, float("nan")) for c in corners]
            axis.plot(x, values, marker, label=f"{load}F wire load")
        axis.set_xticks(list(x))
        axis.set_xticklabels(corners, rotation=30)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    fig.suptitle("Wire loads on mux outputs and predriver nodes, schematic transistors", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(deck.corners()))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default=str(ROOT / "build" / "wire_loads"))
    parser.add_argument("--nominal-lane", help="folder of scripts/step_check.py runs whose CORNER/bench.out "
                        "is the lane bench at the nominal wire load, used instead of running it again")
    parser.add_argument("--nominal-signoff", help="spec folder of a sign-off run, whose lane logs give the "
                        "nominal figures instead of running them again")
    parser.add_argument("--run-name", help="the sign-off run named in the report with --nominal-signoff")
    parser.add_argument("--doubled-only", action="store_true",
                        help="run only the doubled loads, for a report written later with --nominal-signoff")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs already in the work folder")
    args = parser.parse_args()
    if args.nominal_signoff and not args.run_name:
        parser.error("--nominal-signoff needs --run-name")
    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    jobs = [(bench, corner, load) for corner in corners for bench in FIGURES for load in (NOMINAL, DOUBLED)]
    results = {}
    if args.nominal_lane:
        for corner in corners:
            text = (pathlib.Path(args.nominal_lane) / corner / "bench.out").read_text()
            results[("lane", corner, NOMINAL)] = {name: figure(text, name) for name in FIGURES["lane"]}
        jobs = [job for job in jobs if job[0] != "lane" or job[2] != NOMINAL]
    if args.nominal_signoff:
        for corner in corners:
            for bench in FIGURES:
                text = (pathlib.Path(args.nominal_signoff) / bench / corner / "command.log").read_text()
                results[(bench, corner, NOMINAL)] = {name: figure(text, name) for name in FIGURES[bench]}
        jobs = [job for job in jobs if job[2] != NOMINAL]
    if args.doubled_only:
        jobs = [job for job in jobs if job[2] == DOUBLED]
    not_run = set()
    if args.report_only:
        for job in jobs:
            bench, corner, load = job
            out = work / f"{bench}_{corner}_{load}.out"
            if not out.exists():
                not_run.add(job)
            else:
                try:
                    results[job] = {name: figure(out.read_text(), name) for name in FIGURES[bench]}
                except SystemExit:
                    print(f"wire loads: {bench} at {corner} with {load}F has no figures in {out}")
    else:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results.update(r for r in pool.map(lambda j: run(j, work), jobs) if r[1] is not None)
    if args.doubled_only:
        failed = len(jobs) - sum(1 for job in jobs if job in results)
        if failed:
            raise SystemExit(f"wire_loads: {failed} of {len(jobs)} doubled runs failed")
        print("wire_loads: doubled runs done; write the report with --report-only")
        return
    expected = len(corners) * 2

    rows = []
    for corner in corners:
        cells = [corner]
        for bench, name, digits in (("lane", "eye_height_mv", 1), ("lane", "eye_width_ui", 3),
                                    ("lane", "supply_ripple_mvpp", 2)):
            nominal = results.get((bench, corner, NOMINAL), {}).get(name)
            doubled = results.get((bench, corner, DOUBLED), {}).get(name)
            if nominal is None or doubled is None:
                missing = "not finished" if (bench, corner, DOUBLED) in not_run else "run failed"
                cells += [missing] * 3
                continue
            cells += [f"{nominal:.{digits}f}", f"{doubled:.{digits}f}", f"{doubled - nominal:+.{digits}f}"]
        for name in ("lane_errors", "ripple_run_errors"):
            errors = [results.get(("lane", corner, load), {}).get(name) for load in (NOMINAL, DOUBLED)]
            cells.append(" / ".join(("not finished" if (("lane", corner, load) in not_run) else "failed")
                                    if e is None else str(int(e)) for e, load in zip(errors, (NOMINAL, DOUBLED))))
        rows.append("   " + ", ".join(cells))
        print(f"wire loads at {corner}, transistors: " + ", ".join(cells[1:]))

    today = datetime.date.today().isoformat()
    text = [
        "Wire loads",
        "==========",
        "",
        "The mux outputs and the predriver nodes carry 0.15 fF of estimated wire load on each net.",
        f"Here both are doubled to {DOUBLED}F in the whole transistor lane. The lane bench sends PRBS7",
        "at the code that the logic chose on the model, and then, in the same run, at the lowest code",
        "reaching 6 dB at the pad (the ripple window). The codes come from the nominal block benches,",
        "so only the lane deck changes. The report gates nothing.",
        "",
        f"Made by ``scripts/wire_loads.py`` (``make wire-loads``), run on {today}, from schematic",
        "transistors, 127 counted bits in each window."
        + (" The nominal lane runs are the lane step check's runs at the deck's step." if args.nominal_lane else "")
        + (f" The nominal runs are the lane benches of {args.run_name}." if args.nominal_signoff else ""),
        "",
        ".. csv-table::",
        "   :header: corner, eye height (mV), doubled, change, eye width (UI), doubled, change, "
        "ripple (mVpp), doubled, change, lane errors nominal / doubled, ripple window errors nominal / doubled",
        "",
        *rows,
        "",
        ".. image:: wire_loads.png",
        "",
    ]
    (ROOT / "doc" / "wire_loads.rst").write_text("\n".join(text))
    plot(results, corners, ROOT / "doc" / "wire_loads.png")
    print("wire_loads: wrote doc/wire_loads.rst and doc/wire_loads.png")
    if len(results) + len(not_run) < expected:
        raise SystemExit(f"wire_loads: {expected - len(results) - len(not_run)} of {expected} runs failed")
    if not_run:
        raise SystemExit(f"wire_loads: {len(not_run)} of {expected} runs not finished")


if __name__ == "__main__":
    main()
