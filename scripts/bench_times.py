#!/usr/bin/env python3
"""Print the time of each sign-off bench run, from the figures that mite_bench prints."""
import pathlib
import re
import sys

spec = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mite/spec")
logs = sorted(spec.glob("*/*/command.log"))
if not logs:
    raise SystemExit(f"bench_times: no command logs under {spec}")
for log in logs:
    bench, corner = log.parent.parent.name, log.parent.name
    text = log.read_text()
    seconds = re.search(r"(?m)^bench_seconds = ([0-9.]+)", text)
    cpu = re.search(r"(?m)^bench_cpu_s = ([0-9.]+)", text)
    if not seconds or not cpu:
        print(f"bench {bench} {corner}: no time (the run did not finish)")
        continue
    print(f"bench {bench} {corner}: {seconds.group(1)} s elapsed, {cpu.group(1)} CPU s in ngspice")
