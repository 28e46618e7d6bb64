"""Run ngspice decks at a corner, each in its own folder."""
import math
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
CROSSED = ROOT / "tests" / "cases" / "crossed_corners.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def crossed_corners():
    """Corners outside the lock, in the lock's layout, with the locked corner each is compared with."""
    with open(CROSSED, "rb") as handle:
        table = tomllib.load(handle)["corner"]
    return {c["name"]: {"name": c["name"], "process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                        "params": {"rscale": c["rscale"], "cscale": c["cscale"]},
                        "nearest": c["nearest"]} for c in table}


def write_header(path, corner, table=None):
    c = (table or corners())[corner]
    model = KIT / "models" / "ngspice" / MODEL_FILE[c["process"]]
    lines = [f"* {corner}", f".include {model}", ".option seed=1", f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    path.write_text("\n".join(lines) + "\n")


CONFIG = ROOT / "signoff" / "mite.toml"


def blocks():
    """The leaf blocks, as the sign-off configuration lists them."""
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def write_netlist(path, behavioural=()):
    """Every block of circuits/, or its stand-in from circuits/behavioural/ where asked."""
    parts = ["* cells of circuits/"]
    for block in blocks():
        if block in behavioural:
            cell = ROOT / "circuits" / "behavioural" / f"{block}.sp"
        else:
            cell = ROOT / "circuits" / f"{block}.sp"
        if not cell.exists():
            raise SystemExit(f"deck: {cell} is missing")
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


def run(deck, folder, params=None, log_name=None, progress=None, quiet=False):
    """Copy the deck into folder with .param overrides and run ngspice there; return the log text.

    progress = (tstop, label) prints the simulated time at each tenth of tstop. quiet keeps a
    failed run's log out of the output, for a caller that runs it again."""
    deck = pathlib.Path(deck)
    text = deck.read_text()
    text = text.replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        text = set_param(text, name, value)
    target = folder / deck.name
    target.write_text(text)
    log = folder / (log_name or deck.stem + ".log")
    if progress:
        init = folder / ".spiceinit"
        init.write_text(init.read_text().replace("set norefvalue\n", ""))
    text, status, cpu = ngspice(target.name, folder, log, progress)
    CPU_SECONDS[str(target)] = cpu
    CPU_RUNS.append(cpu)
    fatal = re.search(r"(?im)^(error|.*fatal|.*simulation interrupted|.*aborted|.*timestep too small)", text)
    if status != 0 or fatal or COUNTS[str(target)] is None:
        if not quiet:
            sys.stderr.write(text[-3000:])
        raise SystemExit(f"run_deck: {deck.name} failed at {folder} (see {log})")
    return text


# CPU seconds (user and system) of each ngspice run by deck path, from the child's own rusage.
# ngspice's "Total analysis time" is elapsed time and grows with the other runs on the machine.
CPU_SECONDS = {}
CPU_RUNS = []               # every run, including a deck run again in the same folder

# Transient timepoints and Newton iterations of each run, as ngspice counts them. CPU seconds
# of the same deck differ between machines, these counts do not.
COUNTS = {}                 # (timepoints, iterations) by deck path, None where the log held none
COUNT_RUNS = []             # every run, like CPU_RUNS
COUNT_BLOCK = ".control\nrusage all\n.endc\n"


def with_counts(text):
    """The deck text with ngspice's counts printed at its end and before each quit.

    A deck without a .control block gets .option acct instead, since a control block would
    stop batch mode from running its analyses."""
    if COUNT_BLOCK in text:
        return text
    if not re.search(r"(?im)^\s*\.control\b", text):
        first, _, rest = text.partition("\n")
        return f"{first}\n.option acct\n{rest}"
    lines, control = [], False
    for line in text.split("\n"):
        word = line.split()[0].lower() if line.split() else ""
        control = (control or word == ".control") and word != ".endc"
        if control and word in ("quit", "exit"):
            lines.append(line[:len(line) - len(line.lstrip())] + "rusage all")
        lines.append(line)
    text = "\n".join(lines)
    end = list(re.finditer(r"(?im)^\s*\.end\s*$", text))
    if not end:
        return text.rstrip("\n") + "\n" + COUNT_BLOCK
    at = end[-1].start()
    return text[:at] + COUNT_BLOCK + text[at:]


def read_counts(text):
    """Transient timepoints and Newton iterations from the last rusage report in a log, or None."""
    found = []
    for name in ("Transient timepoints", "Total iterations"):
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if not values or not values[-1].isdigit():
            return None
        found.append(int(values[-1]))
    return tuple(found)


def bench_counts():
    """Timepoints and iterations summed over every run; a run without counts fails the bench."""
    missing = sum(1 for counts in COUNT_RUNS if counts is None)
    if missing:
        raise SystemExit(f"deck: {missing} of {len(COUNT_RUNS)} ngspice runs printed no timepoints "
                         "and iterations")
    return sum(c[0] for c in COUNT_RUNS), sum(c[1] for c in COUNT_RUNS)


def ngspice(deck_name, folder, log, progress=None):
    """Run ngspice in folder, copying its output to log; return the text, exit status and CPU seconds.

    The deck in folder is given its count report first, and the counts are kept in COUNTS."""
    target = pathlib.Path(folder) / deck_name
    target.write_text(with_counts(target.read_text()))
    child = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT)
    chunks = []
    shown = 0
    with open(log, "wb") as output:
        for chunk in iter(lambda: child.stdout.read1(4096), b""):
            output.write(chunk)
            chunks.append(chunk)
            if progress:
                shown = show_progress(chunk, progress, shown)
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    text = b"".join(chunks).decode(errors="replace")
    text = re.sub(r"\s*Reference value\s*:\s*\S+", "", text)
    COUNTS[str(target)] = read_counts(text)
    COUNT_RUNS.append(COUNTS[str(target)])
    return text, child.returncode, usage.ru_utime + usage.ru_stime


def show_progress(chunk, progress, shown):
    tstop, label = progress
    for match in re.finditer(rb"Reference value\s*:\s*([-+0-9.eE]+)", chunk):
        tenth = int(10 * float(match.group(1)) / tstop)
        if tenth > shown:
            print(f"{label}: {float(match.group(1)) * 1e9:.2f} of {tstop * 1e9:.2f} ns simulated",
                  flush=True)
            shown = tenth
    return shown


# WAVEFORMS
def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"deck: {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SystemExit(f"deck: {path} holds no waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SystemExit(f"deck: {path} line {number} has {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = [math.nan]
        if not all(math.isfinite(value) for value in values):
            raise SystemExit(f"deck: {path} line {number} is not numeric")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


# STIMULUS
def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits
