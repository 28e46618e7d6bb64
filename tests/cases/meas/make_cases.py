#!/usr/bin/env python3
"""Write the measurement library's test inputs in this folder."""
import argparse
import pathlib
import shutil
import subprocess
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
PS = 1e-12
UI = 62.5 * PS


def header(names):
    return " ".join(f"{name:<15}" for name in names) + "\n"


def row(*values):
    return "".join(f" {value:.8e} " for value in values) + "\n"


def pair(time, difference, common):
    return row(time, common + difference / 2, common - difference / 2)


def prbs7(count):
    bits = []
    state = 0x7F
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def eye_files():
    # PRBS7 with a 25 mV offset
    bits = prbs7(48)
    offset = 0.025
    wave = header(["time", "v(farp)", "v(farn)"]) + pair(0.0, (0.1 if bits[0] else -0.1) + offset, 0.55)
    for index, bit in enumerate(bits):
        wave += pair(100 * PS + (index + 0.5) * UI, (0.1 if bit else -0.1) + offset, 0.55)
    text = "".join(map(str, bits))
    sent = "".join(f"{text[start:start + 8]} {text[start + 8:start + 16]}\n" for start in range(0, 48, 16))
    return {"eye_prbs.txt": wave, "eye_prbs.bits": sent}


def pattern_file():
    # two periods after a settled zero
    ones = [0.4, 0.3, 0.25, 0.22, 0.21, 0.2, 0.2, 0.2]
    zeros = [-0.3, -0.24, -0.21, -0.2, -0.2, -0.2, -0.2, -0.2]
    levels = [zeros[-1]] + 2 * (ones + zeros)
    first = 200 * PS
    rise = 20 * PS
    wave = header(["time", "v(padp)", "v(padn)"])
    for index, level in enumerate(levels):
        start = first + (index - 1) * UI
        for time in (0.0 if index == 0 else start + rise / 2, start + UI - rise / 2):
            wave += pair(time, 0.013 + level, 0.6)
    return {"pattern.txt": wave}


def supply_file():
    # package delivers, termination absorbs
    die = [(0.0, 0.7), (0.3, 0.71), (1.0, 0.69), (1.7, 0.705), (2.0, 0.7), (2.6, 0.715), (3.0, 0.7), (4.0, 0.7)]
    wave = header(["time", "i(vdd_pkg)", "i(vterm)", "v(vdd_die)"])
    for nanoseconds, volts in die:
        wave += row(nanoseconds * 1e-9, -12e-3, 1.5e-3, volts)
    return {"supply.txt": wave}


def garbled_files():
    names = header(["time", "v(a)", "v(b)"])
    steady = [row(step * PS, 0.1, 0.2) for step in range(3)]
    return {
        "empty.txt": "",
        "header_only.txt": names,
        "no_header.txt": steady[0] + steady[1],
        "garbled_header.txt": header(["tiem", "v(a)", "v(b)"]) + steady[0],
        "duplicate_time.txt": header(["time", "v(a)", "time", "v(b)"]) + row(0.0, 0.1, 0.0, 0.2),
        # short mantissa, letter O
        "garbled_number.txt": names + "".join(steady) + " 3.00000000e-12  1.0000000e-01  2.0000O000e-01\n",
        "short_row.txt": names + "".join(steady) + row(3 * PS, 0.1).rstrip() + "\n",
        "nonmonotonic.txt": names + "".join(steady) + row(1.5 * PS, 0.1, 0.2),
        "bits_garbled.bits": "0110 1010\n01x1 0000\n",
    }


def run_ngspice(folder):
    with tempfile.TemporaryDirectory() as run:
        run = pathlib.Path(run)
        (run / ".spiceinit").write_text("set num_threads=1\n")
        shutil.copy(HERE / "ngspice_rc.sp", run)
        subprocess.run(["ngspice", "-b", "ngspice_rc.sp"], cwd=run, check=True, capture_output=True)
        # ngspice -b can exit 0 after a failed run, so a missing file is the real check.
        if not (run / "ngspice_rc.txt").is_file():
            raise SystemExit("ngspice wrote no ngspice_rc.txt")
        shutil.copy(run / "ngspice_rc.txt", folder / "ngspice_rc.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ngspice", action="store_true", help="also rerun ngspice_rc.sp for ngspice_rc.txt")
    parser.add_argument("--folder", type=pathlib.Path, default=HERE, help="where to write the files")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    for files in (eye_files(), pattern_file(), supply_file(), garbled_files()):
        for name, text in files.items():
            (args.folder / name).write_text(text)
    if args.ngspice:
        run_ngspice(args.folder)


if __name__ == "__main__":
    main()
