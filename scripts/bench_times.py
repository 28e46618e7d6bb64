#!/usr/bin/env python3
"""Print the time and ngspice cost of each sign-off bench run, with totals, from the figures that
mite_bench prints."""
import collections
import pathlib
import re
import sys

FIGURES = {"seconds": float, "cpu_s": float, "timepoints": int, "iterations": int}


def read_log(text):
    """Elapsed seconds, ngspice CPU seconds, timepoints and iterations of one bench log, or None
    where any of them is missing or garbled."""
    found = {}
    for name, kind in FIGURES.items():
        number = r"[0-9]+\.?[0-9]*" if kind is float else r"[0-9]+"
        match = re.search(rf"(?m)^bench_{name} = ({number})$", text)
        if not match:
            return None
        found[name] = kind(match.group(1))
    return found


def main():
    spec = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mite/spec")
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        raise SystemExit(f"bench_times: no command logs under {spec}")

    totals = collections.defaultdict(collections.Counter)
    missing = []
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        run = read_log(log.read_text(errors="replace"))
        if run is None:
            print(f"bench {bench} {corner}: NO TIME OR COUNTS (the run did not finish, see {log})")
            missing.append(f"{bench} {corner}")
            continue
        for name in ("cpu_s", "timepoints", "iterations"):
            totals[bench][name] += run[name]
        print(f"bench {bench} {corner}: {run['seconds']} s elapsed, {run['cpu_s']} CPU s, "
              f"{run['timepoints']} timepoints and {run['iterations']} iterations in ngspice")

    for bench, total in sorted(totals.items(), key=lambda item: -item[1]["cpu_s"]):
        print(f"bench {bench}: {total['cpu_s']:.0f} CPU s, {total['timepoints']} timepoints and "
              f"{total['iterations']} iterations in ngspice over its corners")
    print(f"signoff_ngspice_cpu_s = {sum(t['cpu_s'] for t in totals.values()):.0f}")
    print(f"signoff_ngspice_timepoints = {sum(t['timepoints'] for t in totals.values())}")
    print(f"signoff_ngspice_iterations = {sum(t['iterations'] for t in totals.values())}")
    if missing:
        raise SystemExit(f"bench_times: no time or counts in {len(missing)} of {len(logs)} bench logs "
                         f"({', '.join(missing)}), so the totals above are short")


if __name__ == "__main__":
    main()
