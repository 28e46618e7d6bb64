"""Threshold mismatch on the device instances of chosen subcircuits."""
import random
import re

SIGMA_V = 0.010  # delvtrand is in volts in the BSIM-CMG card
SEEDS = range(1, 17)


def apply(text, seed, subcircuits, sigma=SIGMA_V):
    """Return text with delvtrand drawn from random.Random(seed) on every N line inside the named subcircuits."""
    wanted = {name.lower() for name in subcircuits}
    generator = random.Random(seed)
    found = set()
    inside = None
    lines = []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            if inside in wanted:
                found.add(inside)
        elif keyword == ".ends":
            inside = None
        elif inside in wanted and keyword.startswith("n"):
            if re.search(r"(?i)\bdelvtrand\s*=", line):
                raise ValueError(f"delvtrand already set: {line}")
            body, dollar, remark = line.partition("$")
            line = f"{body.rstrip()} delvtrand={generator.gauss(0.0, sigma):.6f}"
            if dollar:
                line += f" ${remark}"
        lines.append(line)
    missing = wanted - found
    if missing:
        raise ValueError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    return "\n".join(lines) + "\n"
