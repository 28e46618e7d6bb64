#!/usr/bin/env python3
"""The logic's waits in clk500 cycles, as the Icarus logic bench measures them from its outputs."""
import argparse
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402

RTL = deck.ROOT / "rtl"
FIGURES = ("bias_wait_cycles", "reference_wait_cycles", "driver_settle_cycles", "cal_timeout_cycles")


def parse(text):
    """Each wait from its one `name = N` line, N a positive whole count of cycles."""
    waits = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(.*?)\s*$", text)
        if len(values) != 1:
            raise SystemExit(f"logic_waits: the logic bench printed {len(values)} lines of {name}, one expected")
        if not re.fullmatch(r"[0-9]+", values[0]) or int(values[0]) <= 0:
            raise SystemExit(f"logic_waits: {name} is '{values[0]}', a positive count of cycles expected")
        waits[name] = int(values[0])
    return waits


def measure(folder, rtl=RTL):
    """Build and run the Icarus logic bench in folder and return its measured waits.

    The counts are taken even from a run with failed cases, since each is the smallest wait
    measured, and a run that printed no count fails here."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["make", "-s", "-C", str(rtl), "logic-test", f"BUILD={folder}"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "logic_waits.log").write_text(result.stdout)
    waits = parse(result.stdout)
    if result.returncode != 0:
        print(f"the Icarus logic bench failed (exit {result.returncode}, log {folder / 'logic_waits.log'}); "
              "its measured waits are used as printed", flush=True)
    return waits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(deck.ROOT / "build" / "logic_waits"), help="run folder")
    args = parser.parse_args()
    for name, cycles in measure(args.dir).items():
        print(f"{name} = {cycles}")


if __name__ == "__main__":
    main()
