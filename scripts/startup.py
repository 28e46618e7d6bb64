"""Bias start-up from a supply ramp, held against the sequencer's measured bias wait."""
import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402
import logic_waits  # noqa: E402

DECK = deck.ROOT / "benches" / "bias_startup.sp"
NETS = ["nbias_mux", "nbias_pre", "nbias_drv", "pbias_mux", "pbias_pre"]
CLK500_NS = 2.0

# A net must hold its band over the last half of the run at least, so that a slow drift
# still under way at the end is never read as settled.
HOLD_FRACTION = 0.5

# Run lengths in ns, tried in order. The worst corner settles in about 200 ns, so the short run
# holds it for 300 ns, and a net still outside its band there gets the long run.
RUNS_NS = (500, 1000)


class Unsettled(SystemExit):
    """A net that has not held its band over the last part of the run."""


def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not match:
        raise SystemExit(f"startup: figure {name} missing from the run")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SystemExit(f"startup: figure {name} is not a number ({match.group(1)})") from None
    if not math.isfinite(value):
        raise SystemExit(f"startup: figure {name} is not a number ({match.group(1)})")
    return value


def settling(text):
    """Each bias net's settling time in ns and the worst, from the deck's printout."""
    result = {f"settle_ns_{net}": figure(text, f"settle_ns_{net}") for net in NETS}
    run_ns = figure(text, "run_ns")
    tstop_ns = figure(text, "tstop_ns")
    if not tstop_ns > 0 or run_ns < tstop_ns * (1 - 1e-6):
        raise SystemExit(f"startup: the transient stopped at {run_ns} ns of {tstop_ns} ns")
    worst_net = max(NETS, key=lambda net: result[f"settle_ns_{net}"])
    worst = result[f"settle_ns_{worst_net}"]

    if worst <= 0:
        raise SystemExit(f"startup: a settling time of {worst} ns cannot come from a ramp from zero")
    if worst > HOLD_FRACTION * run_ns:
        error = figure(text, f"end_error_mv_{worst_net}")
        target = figure(text, f"target_mv_{worst_net}")
        raise Unsettled(f"startup: {worst_net} not settled, last outside its band at {worst:.1f} ns of a "
                         f"{run_ns:.0f} ns run, {error:.3f} mV from its operating point of {target:.1f} mV")
    printed = figure(text, "settle_ns_worst")
    if abs(printed - worst) > 1e-6 * worst:
        raise SystemExit(f"startup: the deck's worst settling ({printed} ns) is not its largest ({worst} ns)")

    result["settle_ns_worst"] = worst
    return result


def transient(folder, run_ns):
    """The start-up deck over run_ns, repeated with Gear when the default integration stops."""
    params = {"tstop": f"{run_ns}n"}
    try:
        return deck.run(DECK, folder, params, quiet=True)
    except SystemExit:
        log = (folder / "bias_startup.log").read_text()
        if "timestep too small" not in log.lower():
            raise
    (folder / "bias_startup.log").rename(folder / "bias_startup_stopped.log")
    print("bias start-up stopped (log bias_startup_stopped.log), run again with Gear", flush=True)
    return deck.run(DECK, folder, dict(params, robust=1))


def startup(work_folder, corner, wait_cycles, runs_ns=RUNS_NS):
    """Run the start-up deck at corner; settling times, the bias wait of wait_cycles and their ratio."""
    wait_ns = wait_cycles * CLK500_NS
    folder = pathlib.Path(work_folder)
    deck.prepare(folder, corner)
    for number, run_ns in enumerate(runs_ns):
        try:
            result = settling(transient(folder, run_ns))
            break
        except Unsettled as unsettled:
            if number == len(runs_ns) - 1:
                raise
            print(f"bias start-up run again over {runs_ns[number + 1]} ns: {unsettled}", flush=True)
    result["bias_wait_ns"] = wait_ns
    result["bias_wait_ratio"] = wait_ns / result["settle_ns_worst"]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--dir", help="run folder (default build/startup/CORNER)")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir) if args.dir else deck.ROOT / "build" / "startup" / args.corner
    wait_cycles = logic_waits.measure(folder / "logic_waits")["bias_wait_cycles"]
    for name, value in startup(folder, args.corner, wait_cycles).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
