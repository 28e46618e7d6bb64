#!/usr/bin/env python3
"""Check the driver bench's maximum time step against a 0.5 ps run at every corner, and write
doc/driver_step.rst."""
import argparse
import json
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402

ROOT = deck.ROOT
DRIVER = ROOT / "benches" / "driver.sp"
MEASURE = ROOT / "build" / "meas" / "mite_measure"
UI = 62.5e-12
CODES = (0, 16, 20)
DVDD = 0.01                 # V, as the lane bench moves the supply for the pad edge's sensitivity
REFERENCE_STEP = "0.5p"
DEEMPH_LIMIT_DB = 0.01
SWING_LIMIT_MV = 0.5
EDGE_LIMIT_PS = 0.2


def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise SystemExit(f"driver_step: figure {name} missing")
    return float(match.group(1))


def tran_step(text):
    match = re.search(r"(?m)^\.tran\s+\S+\s+\S+\s+\S+\s+(\S+)", text)
    if not match:
        raise SystemExit(f"driver_step: no maximum step on the .tran line of {DRIVER}")
    return match.group(1)


def with_step(text, step):
    return re.sub(r"(?m)^(\.tran\s+\S+\s+\S+\s+\S+\s+)\S+", lambda m: m.group(1) + step, text, count=1)


def driver(folder, corner, step, tcode, n, dvdd=0.0):
    """One pad transient at the given maximum step; swing, de-emphasis, edge, crossing and CPU."""
    folder.mkdir(parents=True, exist_ok=True)
    deck.prepare(folder, corner)
    source = folder / "source" / "driver.sp"
    source.parent.mkdir(exist_ok=True)
    source.write_text(with_step(DRIVER.read_text(), step))
    log = deck.run(source, folder, {"n": n, "tcode": tcode, "dvdd": dvdd})
    result = subprocess.run([str(MEASURE), "pattern", str(folder / f"pad_n{n}.txt"), "--pos", "v(padp)",
                             "--neg", "v(padn)", "--ui", str(UI), "--first", str(figure(log, "tcross"))],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SystemExit(f"driver_step: pattern failed in {folder}: {result.stdout.strip()}")
    return {"db": figure(result.stdout, "deemph_db"), "swing_mv": figure(result.stdout, "launch_swing_vppd") * 1e3,
            "edge_ps": figure(log, "pad_current_edge_ps"), "tcross": figure(log, "tcross"),
            "cpu": deck.CPU_SECONDS[str(folder / "driver.sp")]}


def check(corner, work, step):
    folder = work / corner / "termination"
    deck.prepare(folder, corner)
    tcode = int(figure(deck.run(ROOT / "benches" / "termination.sp", folder), "term_code"))
    rows = []
    for n in CODES:
        runs = {s: driver(work / corner / f"n{n}_{s}", corner, s, tcode, n) for s in (REFERENCE_STEP, step)}
        rows.append({"corner": corner, "code": n, "runs": runs})
        fine, coarse = runs[REFERENCE_STEP], runs[step]
        print(f"driver step at {corner}, code {n}, transistors: de-emphasis {coarse['db']:.4f} against "
              f"{fine['db']:.4f} dB, swing {coarse['swing_mv']:.2f} against {fine['swing_mv']:.2f} mV, "
              f"current edge {coarse['edge_ps']:.3f} against {fine['edge_ps']:.3f} ps, "
              f"CPU {coarse['cpu']:.1f} against {fine['cpu']:.1f} s", flush=True)

    # supply sensitivity of the pad crossing, which the lane's model takes from the same deck
    sensitivity = {}
    for s in (REFERENCE_STEP, step):
        raised = driver(work / corner / f"n0_{s}_dvdd", corner, s, tcode, 0, DVDD)
        base = next(row["runs"][s] for row in rows if row["code"] == 0)
        sensitivity[s] = (raised["tcross"] - base["tcross"]) * 1e12 / DVDD
    print(f"driver step at {corner}: pad delay {sensitivity[step]:.3f} against {sensitivity[REFERENCE_STEP]:.3f} "
          f"ps/V, transistors", flush=True)
    (work / corner / "results.json").write_text(json.dumps({"rows": rows, "sensitivity": sensitivity}, indent=1))
    return rows, sensitivity


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(deck.corners()))
    parser.add_argument("--step", default=tran_step(DRIVER.read_text()), help="step checked (default: the deck's)")
    parser.add_argument("--work", default=str(ROOT / "build" / "driver_step"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "driver_step.rst"))
    parser.add_argument("--run", required=True, help="what the runs were made on, such as the commit of the netlist")
    parser.add_argument("--report-only", action="store_true", help="write the record from the results in --work")
    args = parser.parse_args()
    if args.step == REFERENCE_STEP:
        parser.error(f"the step checked is the reference step {REFERENCE_STEP}; give --step")
    work = pathlib.Path(args.work)
    corners = args.corners.split(",")

    lines = []
    delays = []
    failed = []
    cpu = {REFERENCE_STEP: 0.0, args.step: 0.0}
    for corner in corners:
        if args.report_only:
            saved = json.loads((work / corner / "results.json").read_text())
            rows, sensitivity = saved["rows"], saved["sensitivity"]
        else:
            rows, sensitivity = check(corner, work, args.step)
        for row in rows:
            fine, coarse = row["runs"][REFERENCE_STEP], row["runs"][args.step]
            good = (abs(coarse["db"] - fine["db"]) <= DEEMPH_LIMIT_DB
                    and abs(coarse["swing_mv"] - fine["swing_mv"]) <= SWING_LIMIT_MV
                    and abs(coarse["edge_ps"] - fine["edge_ps"]) <= EDGE_LIMIT_PS)
            if not good:
                failed.append(f"{corner} code {row['code']}")
            for s in cpu:
                cpu[s] += row["runs"][s]["cpu"]
            lines.append(f"   {corner}, {row['code']}, {fine['db']:.4f}, {coarse['db']:.4f}, {fine['swing_mv']:.2f}, "
                         f"{coarse['swing_mv']:.2f}, {fine['edge_ps']:.3f}, {coarse['edge_ps']:.3f}, "
                         f"{fine['cpu']:.1f}, {coarse['cpu']:.1f}, {'yes' if good else 'no'}")
        delays.append(f"   {corner}, {sensitivity[REFERENCE_STEP]:.3f}, {sensitivity[args.step]:.3f}")

    saving = 100 * (1 - cpu[args.step] / cpu[REFERENCE_STEP])
    text = [
        "Driver time step",
        "================",
        "",
        "The pad transients of the driver bench (``benches/driver.sp``) were run at a maximum step",
        f"of {args.step} and of {REFERENCE_STEP} on the same deck, at codes {', '.join(map(str, CODES[:-1]))} "
        f"and {CODES[-1]}, each at the corner's",
        "termination code nearest 50 ohm. The longer step holds where the de-emphasis is within",
        f"{DEEMPH_LIMIT_DB:g} dB, the swing (eighth bit, high less low) within {SWING_LIMIT_MV:g} mV and the pad "
        f"current edge within {EDGE_LIMIT_PS:g} ps",
        f"of the {REFERENCE_STEP} run. We also compare the shift of the pad crossing per volt of supply at",
        "code 0, which the lane's model takes from the same deck, and hold it to no limit.",
        "",
        f"Made by ``scripts/driver_step.py`` on {args.run}, from schematic",
        "transistors, one run at a time with other runs on the machine. CPU time is ngspice's own",
        "(process rusage).",
        "",
        ".. csv-table::",
        f"   :header: corner, code, de-emphasis at {REFERENCE_STEP} (dB), at {args.step}, swing at {REFERENCE_STEP} "
        f"(mV), at {args.step}, current edge at {REFERENCE_STEP} (ps), at {args.step}, CPU s at {REFERENCE_STEP}, "
        f"at {args.step}, within limits",
        "",
        *lines,
        "",
        f"The {args.step} runs took {cpu[args.step]:.0f} CPU s against {cpu[REFERENCE_STEP]:.0f} at "
        f"{REFERENCE_STEP} ({saving:.0f}% less), counting the",
        "codes above and not the supply runs.",
        "",
        ".. csv-table::",
        f"   :header: corner, pad delay at {REFERENCE_STEP} (ps/V), at {args.step} (ps/V)",
        "",
        *delays,
        "",
        (f"Every run is within the limits, so the deck runs at {args.step}." if not failed else
         f"Outside the limits at {', '.join(failed)}, so the deck keeps {REFERENCE_STEP}."),
        "",
    ]
    missing = [c for c in deck.corners() if c not in corners]
    if missing:
        text += [f"Not in this record: {', '.join(missing)}.", ""]
    pathlib.Path(args.doc).write_text("\n".join(text))
    print(f"driver_step: wrote {args.doc}")
    if failed:
        raise SystemExit(f"driver_step: {args.step} misses the limits at {', '.join(failed)}")


if __name__ == "__main__":
    main()
