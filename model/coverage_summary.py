#!/usr/bin/env python3
"""Line and branch coverage of each named RTL module from verilator_coverage's info file."""
import argparse
import pathlib
import sys


def read_info(path):
    """Per source file: {line: count} and [(line, count)] of its branches."""
    files = {}
    current = None
    for text in pathlib.Path(path).read_text().splitlines():
        if text.startswith("SF:"):
            current = files.setdefault(pathlib.Path(text[3:]), ({}, []))
        elif text.startswith("DA:") and current is not None:
            line, count = text[3:].split(",")[:2]
            current[0][int(line)] = current[0].get(int(line), 0) + int(count)
        elif text.startswith("BRDA:") and current is not None:
            line, _, _, count = text[5:].split(",")
            current[1].append((int(line), 0 if count == "-" else int(count)))
    return files


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("info", help="lcov info file written by verilator_coverage --write-info")
    parser.add_argument("modules", nargs="+", help="modules, each in rtl/MODULE.sv")
    args = parser.parse_args()

    files = read_info(args.info)
    by_name = {path.stem: (path, data) for path, data in files.items()}
    print("RTL coverage in Verilator (no corner), a point counted as hit when it ran at least once")
    print(f"{'module':<12} {'lines':>9} {'branches':>9}")
    missing = []
    misses = []
    for module in args.modules:
        if module not in by_name or not by_name[module][1][0]:
            missing.append(module)
            continue
        path, (lines, branches) = by_name[module]
        lines_hit = sum(count > 0 for count in lines.values())
        branches_hit = sum(count > 0 for _, count in branches)
        print(f"{module:<12} {f'{lines_hit}/{len(lines)}':>9} {f'{branches_hit}/{len(branches)}':>9}")
        source = path.read_text().splitlines() if path.exists() else []
        for line in sorted({line for line, count in lines.items() if count == 0}
                           | {line for line, count in branches if count == 0}):
            text = source[line - 1].strip() if line <= len(source) else ""
            misses.append(f"not hit: {path.name}:{line}: {text}")
    for miss in misses:
        print(miss)
    if missing:
        sys.exit(f"coverage_summary: no coverage points for {', '.join(missing)} in {args.info}")


if __name__ == "__main__":
    main()
