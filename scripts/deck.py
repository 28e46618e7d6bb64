"""Run ngspice decks at a corner, each in its own folder."""
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mite.limits.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
SERIALIZER = ROOT / "build" / "serializer" / "serializer.sp"


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def write_header(path, corner):
    c = corners()[corner]
    model = KIT / "models" / "ngspice" / MODEL_FILE[c["process"]]
    lines = [f"* {corner}", f".include {model}", ".option seed=1", f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    path.write_text("\n".join(lines) + "\n")


BLOCKS = ["phase_buffer", "retimer", "mux8", "predriver", "driver", "termination", "pad", "decap", "bias"]


def write_netlist(path, behavioural=()):
    """Every block of circuits/, or its stand-in from benches/behavioural/ where asked."""
    parts = ["* cells of circuits/"]
    for block in BLOCKS:
        if block in behavioural:
            cell = ROOT / "benches" / "behavioural" / f"{block}.sp"
        else:
            cell = ROOT / "circuits" / f"{block}.sp"
        if cell.exists():
            parts.append(cell.read_text())
    for cell in sorted((ROOT / "circuits").glob("*.sp")):
        if cell.stem not in BLOCKS and cell.name != "mite_tx.sp":
            parts.append(cell.read_text())
    if SERIALIZER.exists():
        parts.append(SERIALIZER.read_text())
    path.write_text("\n".join(parts))


def spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {KIT / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")


def prepare(folder, corner, behavioural=()):
    """Header and cells from signoff when it runs us, else from the lock and circuits/."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist and not behavioural:
        (folder / "header.spice").write_text(pathlib.Path(header).read_text())
        text = pathlib.Path(netlist).read_text()
        if SERIALIZER.exists() and ".subckt serializer" not in text.lower():
            text += "\n" + SERIALIZER.read_text()
        (folder / "cells.spice").write_text(text)
    else:
        write_header(folder / "header.spice", corner)
        write_netlist(folder / "cells.spice", behavioural)


def set_param(text, name, value):
    """Change NAME on the deck's own .param line, or add a .param line below the title."""
    pattern = re.compile(r"(?im)^(\.param\b.*?\b)" + re.escape(name) + r"\s*=\s*(\{[^}]*\}|\S+)")
    if pattern.search(text):
        return pattern.sub(lambda m: f"{m.group(1)}{name}={value}", text, count=1)
    first, rest = text.split("\n", 1)
    return f"{first}\n.param {name}={value}\n{rest}"


def run(deck, folder, params=None, log_name=None):
    """Copy the deck into folder with .param overrides and run ngspice there; return the log text."""
    deck = pathlib.Path(deck)
    text = deck.read_text()
    text = text.replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        text = set_param(text, name, value)
    target = folder / deck.name
    target.write_text(text)
    log = folder / (log_name or deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", target.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    fatal = re.search(r"(?im)^(error|.*fatal|.*simulation interrupted|.*aborted|.*timestep too small)", result.stdout)
    if result.returncode != 0 or fatal:
        sys.stderr.write(result.stdout[-3000:])
        raise SystemExit(f"run_deck: {deck.name} failed at {folder} (see {log})")
    return result.stdout
