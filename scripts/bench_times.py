#!/usr/bin/env python3
"""Print the time of each sign-off bench run and the total ngspice CPU, from the figures that
mite_bench prints."""
import collections
import pathlib
import re
import sys

spec = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mite/spec")
logs = sorted(spec.glob("*/*/command.log"))
if not logs:
    raise SystemExit(f"bench_times: no command logs under {spec}")

by_bench = collections.Counter()
missing = []
for log in logs:
    bench, corner = log.parent.parent.name, log.parent.name
    text = log.read_text(errors="replace")
    seconds = re.search(r"(?m)^bench_seconds = ([0-9.]+)$", text)
    cpu = re.search(r"(?m)^bench_cpu_s = ([0-9.]+)$", text)
    if not seconds or not cpu:
        print(f"bench {bench} {corner}: NO TIME (the run did not finish, see {log})")
        missing.append(f"{bench} {corner}")
        continue
    by_bench[bench] += float(cpu.group(1))
    print(f"bench {bench} {corner}: {seconds.group(1)} s elapsed, {cpu.group(1)} CPU s in ngspice")

for bench, cpu in by_bench.most_common():
    print(f"bench {bench}: {cpu:.0f} CPU s in ngspice over its corners")
print(f"signoff_ngspice_cpu_s = {sum(by_bench.values()):.0f}")
if missing:
    raise SystemExit(f"bench_times: no time in {len(missing)} of {len(logs)} bench logs ({', '.join(missing)}), "
                     "so the total above is short")
