#!/usr/bin/env python3
"""Check the lane's maximum time step against a 1 ps run at every corner, and write doc/lane_step.rst."""
import argparse
import concurrent.futures
import datetime
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402

ROOT = deck.ROOT
BENCH = ROOT / "scripts" / "mite_bench"
MEASURE = ROOT / "build" / "meas" / "mite_measure"
REFERENCE_STEP = "1p"
HEIGHT_LIMIT_MV = 2.0
WIDTH_LIMIT_UI = 0.01


def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise SystemExit(f"step_check: figure {name} missing")
    return float(match.group(1))


def deck_step():
    match = re.search(r"(?m)^\.param max_step=(\S+)", (ROOT / "benches" / "lane.sp").read_text())
    if not match:
        raise SystemExit("step_check: no max_step in benches/lane.sp")
    return match.group(1)


def check(corner, work, report_only=False):
    """The lane bench at the deck's step, then the same lane deck at 1 ps on the same stimulus."""
    folder = work / corner
    if report_only:
        return read(corner, folder)
    print(f"step check at {corner}: lane bench at {deck_step()} started", flush=True)
    lane_in = folder / "bench" / "lane"
    fine = folder / "fine"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    bench = subprocess.Popen([str(BENCH), "lane", "--corner", corner, "--dir", str(folder / "bench")],
                             stdout=open(folder / "bench.out", "w"), stderr=subprocess.STDOUT, text=True)

    # The 1 ps run starts as soon as the bench has written the lane's stimulus, beside it.
    while not (lane_in / "lane.sp").exists() and bench.poll() is None:
        time.sleep(5)
    if (lane_in / "lane.sp").exists():
        fine_run(lane_in, fine, corner)
    if bench.wait() != 0:
        raise SystemExit(f"step_check: lane bench failed at {corner} (see {folder / 'bench.out'})")

    return read(corner, folder)


def from_signoff(corner, spec, work):
    """The 1 ps run on the stimulus of a sign-off run's lane bench, against that run's figures."""
    source = spec / "lane" / corner
    if not (source / "lane" / "stimulus.inc").exists():
        raise SystemExit(f"step_check: no lane stimulus in {source / 'lane'}")
    folder = work / corner
    fine = folder / "fine"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "bench" / "lane").mkdir(parents=True)
    shutil.copy(source / "command.log", folder / "bench.out")
    if (source / "lane" / "lane_stopped.log").exists():
        shutil.copy(source / "lane" / "lane_stopped.log", folder / "bench" / "lane")
        return read(corner, folder)
    fine_run(source / "lane", fine, corner)
    return read(corner, folder)


def fine_run(lane_in, fine, corner):
    """The lane deck at 1 ps on the stimulus, header and cells of the lane folder lane_in."""
    shutil.copytree(lane_in, fine, ignore=shutil.ignore_patterns("*.dat", "*.log", "lane.sp"))
    print(f"step check at {corner}: {REFERENCE_STEP} run started", flush=True)
    deck.run(ROOT / "benches" / "lane.sp", fine, {"max_step": REFERENCE_STEP})
    (fine / "cpu.txt").write_text(f"cpu_s = {deck.CPU_SECONDS[str(fine / 'lane.sp')]:.1f}\n")


def read(corner, folder):
    """Figures of a finished check from its folder."""
    text = (folder / "bench.out").read_text()
    stopped = (folder / "bench" / "lane" / "lane_stopped.log")
    if stopped.exists():
        match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", stopped.read_text())
        return {"corner": corner, "stopped": float(match.group(1)) * 1e9 if match else float("nan")}
    fine = folder / "fine"
    log = (fine / "lane.log").read_text() if (fine / "lane.log").exists() else ""
    if "lane_sim_done = 1" not in log or "aborted" in log:
        raise SystemExit(f"step_check: the {REFERENCE_STEP} run at {corner} did not finish ({fine})")
    record = fine / "cpu.txt"
    cpu = re.search(r"(?m)^cpu_s = ([0-9.]+)", record.read_text()) if record.exists() else None
    result = argparse.Namespace(stdout=text)
    lead_in = figure(result.stdout, "lane_lead_in_ns") * 1e-9
    bits = int(figure(result.stdout, "lane_bits"))
    eye = subprocess.run([str(MEASURE), "eye", str(fine / "lane.dat"), "--pos", "v(farp)", "--neg", "v(farn)",
                          "--ui", "62.5e-12", "--t0", str(lead_in), "--bits", str(bits),
                          "--sent", str(fine / "sent.txt"), "--max-latency", "200"],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if eye.returncode != 0:
        raise SystemExit(f"step_check: eye of the {REFERENCE_STEP} run failed at {corner}: {eye.stdout}")
    simulated = figure(result.stdout, "lane_simulated_bits")
    return {
        "corner": corner,
        "height": figure(result.stdout, "eye_height_mv"),
        "width": figure(result.stdout, "eye_width_ui"),
        "height_ref": figure(eye.stdout, "eye_height_mv"),
        "width_ref": figure(eye.stdout, "eye_width_ui"),
        "errors_ref": int(figure(eye.stdout, "lane_errors")),
        "cpu_bit": figure(result.stdout, "lane_cpu_s_per_bit"),
        "cpu_bit_ref": float(cpu.group(1)) / simulated if cpu else None,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(deck.corners()))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build" / "step_check"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "lane_step.rst"))
    parser.add_argument("--report-only", action="store_true", help="read finished checks from --work")
    parser.add_argument("--note", default="", help="a paragraph for the record, such as the netlist each run used")
    parser.add_argument("--reference-from", help="spec folder of a sign-off run: run only the 1 ps lanes, on that "
                        "run's lane stimulus, against its figures")
    args = parser.parse_args()
    work = pathlib.Path(args.work)
    corners = args.corners.split(",")
    if args.reference_from:
        spec = pathlib.Path(args.reference_from)
        job = lambda c: check(c, work, True) if args.report_only else from_signoff(c, spec, work)
    else:
        job = lambda c: check(c, work, args.report_only)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(job, corners))

    step = deck_step()
    failed = []
    lines = [".. csv-table::",
             f"   :header: corner, height at {step} (mV), at {REFERENCE_STEP} (mV), width at {step} (UI), "
             f"at {REFERENCE_STEP} (UI), CPU s a bit at {step}, at {REFERENCE_STEP}, within limits",
             ""]
    for row in rows:
        if "stopped" in row:
            failed.append(row["corner"])
            print(f"step check at {row['corner']}: the {step} run stopped at {row['stopped']:.4f} ns")
            lines.append(f"   {row['corner']}, stopped at {row['stopped']:.4f} ns, , , , , , no")
            continue
        dh = abs(row["height"] - row["height_ref"])
        dw = abs(row["width"] - row["width_ref"])
        good = dh <= HEIGHT_LIMIT_MV and dw <= WIDTH_LIMIT_UI
        if not good:
            failed.append(row["corner"])
        print(f"step check at {row['corner']}, transistors: height {row['height']:.2f} against "
              f"{row['height_ref']:.2f} mV, width {row['width']:.4f} against {row['width_ref']:.4f} UI, "
              f"{'within' if good else 'OUTSIDE'} the limits")
        lines.append(f"   {row['corner']}, {row['height']:.2f}, {row['height_ref']:.2f}, {row['width']:.4f}, "
                     f"{row['width_ref']:.4f}, {row['cpu_bit']:.2f}, "
                     f"{'not recorded' if row['cpu_bit_ref'] is None else format(row['cpu_bit_ref'], '.2f')}, "
                     f"{'yes' if good else 'no'}")

    today = datetime.date.today().isoformat()
    text = [
        "Lane time step",
        "==============",
        "",
        f"This file is written by ``scripts/step_check.py`` (``make step-check``), run on {today}.",
        "",
        f"The lane deck runs at a maximum step of {step}. Each corner's lane bench is run at that step,",
        f"and the same deck and stimulus are then run at {REFERENCE_STEP}. The step holds where the far-end",
        f"eye height is within {HEIGHT_LIMIT_MV:g} mV and its width within {WIDTH_LIMIT_UI:g} UI of the",
        f"{REFERENCE_STEP} run. Figures are from schematic transistors, and CPU time is ngspice's own",
        "(process rusage), taken with other runs on the machine.",
        "",
        *lines,
        "",
        ("Every corner run is within the limits." if not failed else
         f"Outside the limits or stopped at {', '.join(failed)}. The lane bench repeats a run that "
         f"stops at {step} at {REFERENCE_STEP}."),
        "",
    ]
    missing = [c for c in deck.corners() if c not in corners]
    if missing:
        text += [f"Not in this record: {', '.join(missing)}.", ""]
    if args.note:
        text += [args.note, ""]
    pathlib.Path(args.doc).write_text("\n".join(text))
    print(f"step_check: wrote {args.doc}")
    if failed:
        raise SystemExit(f"step_check: the {step} step misses the limits at {', '.join(failed)}")


if __name__ == "__main__":
    main()
