"""Driver de-emphasis, launch swing and pad termination legs over the mismatch seeds."""
import math
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402
import mismatch  # noqa: E402

ROOT = deck.ROOT
MEASURE = ROOT / "build" / "meas" / "mite_measure"
SEED_BENCH = ROOT / "benches" / "seed_driver.sp"
REPLICA_BENCH = ROOT / "benches" / "term_replica.sp"
PAD_BENCH = ROOT / "benches" / "driver.sp"
UI = 62.5e-12
CODES = 21
PAD_CODES = (0, 16, 20)    # codes with a nominal pad transient
SEEDED_PAD_CODES = (0, 20)  # codes with a pad transient on each of the worst seeds
PAD_SEEDS = 3
TARGET_OHM = 50.0

# Instances that get a subcircuit of their own, so that each carries its own threshold draw
UNIQUE = {"driver": ("driver_unit", "driver_steer")}
COPIES = {"predriver": ("predriver_main", "predriver_post"), "termination": ("termination_p", "termination_n")}

# A predriver's offset moves the main pair's gate levels and so the share of the tail current
# that switches between the pads (16% of it and 0.8 dB at code 20 on one seed at tt), so both
# predrivers are seeded with the driver. The bias block's reference diode sets every unit's gate,
# so it is seeded too. The legs in the driver's own load stay nominal.
SEEDED = ["driver", "bias_reference", "predriver_main", "predriver_post", "termination_p", "termination_n",
          "term_replica"]
TOTAL_MA = 8.0


def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", text)
    if not match:
        raise SystemExit(f"seeds_driver: figure {name} missing from the run")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise SystemExit(f"seeds_driver: figure {name} is not a number ({match.group(1)})")
    return value


def measure(*args):
    if not MEASURE.exists():
        raise SystemExit(f"seeds_driver: {MEASURE} is not built (make all)")
    result = subprocess.run([str(MEASURE), *map(str, args)], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SystemExit(f"seeds_driver: mite_measure {args[0]} failed: {result.stdout.strip()[-2000:]}")
    return result.stdout


# NETLIST COPIES
def subcircuits(text):
    """Each subcircuit's lines by lower-case name, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            bodies[current] = [line]
        elif current:
            bodies[current].append(line)
            if keyword.startswith(".ends"):
                current = None
    return text, bodies


def renamed(lines, name):
    words = lines[0].split()
    return "\n".join([" ".join([words[0], name, *words[2:]]), *lines[1:]])


def unique_instances(text, parent, children):
    """Give every instance of the children inside parent a copy of its own, named child_instance."""
    text, bodies = subcircuits(text)
    for name in (parent, *children):
        if name not in bodies:
            raise SystemExit(f"seeds_driver: no subcircuit {name} in the netlist")
    made, body = [], []
    for line in bodies[parent]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = max(i for i, w in enumerate(words) if "=" not in w)
            if words[cell].lower() in children:
                copy = f"{words[cell].lower()}_{words[0].lower()}"
                made.append(renamed(bodies[words[cell].lower()], copy))
                words[cell] = copy
                line = " ".join(words)
        body.append(line)
    if not made:
        raise SystemExit(f"seeds_driver: no instance of {', '.join(children)} in {parent}")
    text = text.replace("\n".join(bodies[parent]), "\n".join(body))
    return text + "\n" + "\n\n".join(made) + "\n", [m.split()[1] for m in made]


def seed_cells(text, seed):
    """The cells with the bench's copies, and delvtrand on every seeded device when seed is not 0."""
    seeded = list(SEEDED)
    for parent, children in UNIQUE.items():
        text, made = unique_instances(text, parent, children)
        seeded += made
    _, bodies = subcircuits(text)
    for name, copies in COPIES.items():
        if name not in bodies:
            raise SystemExit(f"seeds_driver: no subcircuit {name} in the netlist")
        text += "\n" + "\n\n".join(renamed(bodies[name], copy) for copy in copies) + "\n"
    return mismatch.apply(text, seed, seeded) if seed else text


# DC FIGURES
def dc_run(work, corner, seed, tcode, start):
    """Replica code, pad legs at that code and driver currents, on one set of seeded cells.

    The replica and comparator run on their own, because with the driver in the same
    circuit a seeded operating point fell back to source stepping at every sweep point.
    start is the node set for the driver deck, or None to solve the nominal start first."""
    folder = work / f"seed_driver_s{seed}"
    deck.prepare(folder, corner)
    cells = folder / "cells.spice"
    cells.write_text(seed_cells(cells.read_text(), seed))
    code = replica_code(folder, seed)
    if start is None:
        start = nominal_start(work, corner, tcode, code)
    (folder / "start.spice").write_text(start)
    out = driver_deck(folder, seed, {"tcode": tcode, "calcode": code})
    figure(out, "seed_driver_done")
    states = ("one_run", "zero_run", "one_first", "zero_first")
    currents = {state: [figure(out, f"i_{state}_ma_n{n}") for n in range(CODES)] for state in states}
    legs = {f"{leg}_{level}": figure(out, f"leg_{leg}_{level}_ohm") for leg in "pn" for level in ("high", "low")}
    total = figure(out, "i_total_ma_n0")
    return {"db": dc_deemphasis(currents), "switched_ma": switched_current(currents, 0),
            "current_error_pct": current_error(total), "total_ma": total,
            "difference_pct": data_state_difference(currents), "replica_code": code, "legs": legs,
            "start": start}


def nominal_start(work, corner, tcode, code):
    """Node set from the nominal cells' operating point at the start of the driver sweep."""
    folder = work / "seed_driver_start"
    deck.prepare(folder, corner)
    cells = folder / "cells.spice"
    cells.write_text(seed_cells(cells.read_text(), 0))
    (folder / "start.spice").write_text("* no node set\n")
    figure(deck.run(SEED_BENCH, folder, {"tcode": tcode, "calcode": code, "start": 1}), "seed_driver_start")
    return node_set(folder / "start.raw", SEED_BENCH.read_text())


# Retries of a failed replica run, in order. KLU solves the same equations with another
# pivoting, and the shunt is 1 pA a node at vdd against replica levels of about 1 mV a code.
REPLICA_RETRIES = (".option klu", ".option rshunt=1e12")


def run_with_retries(bench, folder, seed, what, params=None, read=lambda out: out):
    """Runs bench, then again with each retry option while the run or its reading fails."""
    try:
        return read(deck.run(bench, folder, params, quiet=True))
    except SystemExit:
        failed = folder / (bench.stem + ".log")
    title, rest = bench.read_text().split("\n", 1)
    for number, option in enumerate(REPLICA_RETRIES, 1):
        print(f"seed {seed}: {what} failed (see {failed}), running it again with {option}", flush=True)
        retry = folder / f"{bench.stem}_retry{number}.sp"
        retry.write_text(f"{title}\n{option}\n{rest}")
        last = number == len(REPLICA_RETRIES)
        try:
            return read(deck.run(retry, folder, params, quiet=not last))
        except SystemExit:
            if last:
                raise
            failed = folder / (retry.stem + ".log")


def replica_code(folder, seed):
    """Nearest code of the seeded replica, run again with each retry option while it fails.

    The deck's node set holds enable_b low for the sweep. At ss_cold on seed 5 its off-current
    operating point once came out as nan, and on seed 14 the first point of the code sweep
    failed under Sparse but not under KLU."""
    return run_with_retries(REPLICA_BENCH, folder, seed, "replica run",
                            read=lambda out: int(figure(out, "replica_code")))


def driver_deck(folder, seed, params):
    """The seeded driver deck, run again with each retry option while it fails.

    At ff_cold on seed 6 the deck's operating point stopped with 'trouble with node iref' in
    the bias block, and the same deck with any one of the retry options solved, each giving the
    same currents (local run on the netlist of 157636c)."""
    return run_with_retries(SEED_BENCH, folder, seed, "driver deck", params)


def node_set(raw, bench):
    """.nodeset lines for every circuit node of an ASCII operating point, less the source nodes."""
    driven = {line.split()[1].lower() for line in bench.splitlines()
              if line[:1].lower() in ("v", "b") and len(line.split()) > 2}
    lines = raw.read_text().splitlines()
    try:
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except ValueError:
        raise SystemExit(f"seeds_driver: {raw} is not an ASCII operating point")
    names = [line.split()[1] for line in lines[first:values_at]]
    values = [float(line.split()[-1]) for line in lines[values_at + 1:] if line.strip()]
    if len(values) != len(names):
        raise SystemExit(f"seeds_driver: {raw} has {len(values)} values for {len(names)} vectors")
    settings = []
    for name, value in zip(names, values):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node and "#" not in node and node.lower() not in driven:
            if not math.isfinite(value):
                raise SystemExit(f"seeds_driver: node {node} is not a number in {raw}")
            settings.append(f"v({node})={value:.9g}")
    if not settings:
        raise SystemExit(f"seeds_driver: no nodes in {raw}")
    return "".join(f".nodeset {' '.join(settings[k:k + 8])}\n" for k in range(0, len(settings), 8))


def dc_deemphasis(currents):
    """20 log10 of the first bit's switched current over a long run's, at every code."""
    db = []
    for n in range(CODES):
        first = currents["one_first"][n] - currents["zero_first"][n]
        run = currents["one_run"][n] - currents["zero_run"][n]
        if first <= 0 or run <= 0:
            raise SystemExit(f"seeds_driver: code {n} does not switch ({first:.4g} mA first bit, {run:.4g} mA run)")
        db.append(20 * math.log10(first / run))
    return db


def switched_current(currents, n):
    return (currents["one_run"][n] - currents["zero_run"][n]) / 2


def data_state_difference(currents):
    """Difference of the two data states' pad currents in long runs at code 0, in % of the switched current."""
    switched = switched_current(currents, 0)
    if switched <= 0:
        raise SystemExit(f"seeds_driver: code 0 does not switch ({switched:.4g} mA)")
    return abs(currents["one_run"][0] + currents["zero_run"][0]) / switched * 100


def current_error(total_ma):
    """Total driver current at code 0 from 8 mA, in %."""
    return abs(total_ma - TOTAL_MA) / TOTAL_MA * 100


def pad_offsets(pad_db, dc_db):
    """Nominal pad less DC de-emphasis at every code.

    Codes without a pad transient take the difference interpolated linearly between the
    nearest measured codes on either side."""
    measured = sorted(pad_db)
    offsets = []
    for n in range(CODES):
        if n in pad_db:
            offsets.append(pad_db[n] - dc_db[n])
            continue
        below = max(c for c in measured if c < n)
        above = min(c for c in measured if c > n)
        low, high = pad_db[below] - dc_db[below], pad_db[above] - dc_db[above]
        offsets.append(low + (high - low) * (n - below) / (above - below))
    return offsets


def seeded_deemphasis(seed_dc_db, offsets):
    return [db + offset for db, offset in zip(seed_dc_db, offsets)]


def termination_error(legs):
    """Worst error from 50 ohm in %, over both pad legs at the high and low data levels."""
    return max(abs(ohm - TARGET_OHM) / TARGET_OHM * 100 for ohm in legs.values())


def worst(values, pick):
    """The worst value by pick (min or max) and the first seed that gives it."""
    value = pick(values.values())
    return value, next(seed for seed, v in values.items() if v == value)


# NOMINAL PAD TRANSIENTS
def termination_code(work, corner):
    folder = work / "termination"
    deck.prepare(folder, corner)
    return int(figure(deck.run(ROOT / "benches" / "termination.sp", folder), "term_code"))


def pad_run(work, corner, tcode, n):
    folder = work / f"driver_n{n}"
    deck.prepare(folder, corner)
    log = deck.run(ROOT / "benches" / "driver.sp", folder, {"n": n, "tcode": tcode, "dvdd": 0})
    out = measure("pattern", folder / f"pad_n{n}.txt", "--pos", "v(padp)", "--neg", "v(padn)",
                  "--ui", UI, "--first", figure(log, "tcross"))
    return figure(out, "launch_swing_vppd"), figure(out, "deemph_db")


def summary(db):
    out = measure("deemph-summary", *[f"{value:.6f}" for value in db])
    return figure(out, "deemph_step_max_db"), int(figure(out, "deemph_reversals"))


# SEEDED PAD TRANSIENTS
# The DC method carries the nominal pad edge, which does not hold for a seed whose predriver
# swing collapses, so the worst seeds of the DC screen also get pad transients on their own cells.
def pad_seeds(swing, deemph, count=PAD_SEEDS):
    """The lowest seeds by launch swing and by de-emphasis at code 20, taken from the two lists in
    turn until count different seeds are chosen."""
    if set(swing) != set(deemph) or len(swing) < count:
        raise SystemExit(f"seeds_driver: {len(swing)} seeds for {count} seeded pad transients")
    rankings = [sorted(values, key=lambda seed: (values[seed], seed)) for values in (swing, deemph)]
    chosen = []
    for pair in zip(*rankings):
        for seed in pair:
            if seed not in chosen and len(chosen) < count:
                chosen.append(seed)
    return chosen


def seeded_pad_run(work, corner, tcode, seed, n):
    """Launch swing and de-emphasis of a pad transient on the seeded cells of the seed's DC run.

    Both predrivers take their seeded copies. The driver's own termination load stays nominal,
    as in the DC run."""
    cells = work / f"seed_driver_s{seed}" / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"seeds_driver: no seeded cells for seed {seed} ({cells})")
    folder = work / f"seed_pad_s{seed}_n{n}"
    deck.prepare(folder, corner)
    (folder / "cells.spice").write_text(cells.read_text())
    text = PAD_BENCH.read_text()
    for instance, copy in (("Xpremain", "predriver_main"), ("Xprepost", "predriver_post")):
        text, count = re.subn(rf"(?im)^({instance}\s.*\s)predriver[ \t]*$", rf"\g<1>{copy}", text)
        if count != 1:
            raise SystemExit(f"seeds_driver: no {instance} line on the predriver in {PAD_BENCH}")
    seeded = folder / "driver_seeded.sp"
    seeded.write_text(text)
    log = deck.run(seeded, folder, {"n": n, "tcode": tcode, "dvdd": 0})
    out = measure("pattern", folder / f"pad_n{n}.txt", "--pos", "v(padp)", "--neg", "v(padn)",
                  "--ui", UI, "--first", figure(log, "tcross"))
    return {"swing": figure(out, "launch_swing_vppd"), "db": figure(out, "deemph_db"),
            "cpu_s": deck.CPU_SECONDS[str(seeded)]}


def pad_corrected(db, pad_db):
    """The seed's de-emphasis at every code moved onto its own pad transients at codes 0 and 20,
    with the change interpolated linearly between them."""
    first, last = SEEDED_PAD_CODES
    low, high = pad_db[first] - db[first], pad_db[last] - db[last]
    return [value + low + (high - low) * (n - first) / (last - first) for n, value in enumerate(db)]


def seeded_pad_check(work, corner, tcode, results, curves):
    """Pad transients on the worst seeds; each seeded row takes the worse of the two methods."""
    seeds = pad_seeds(results["swing"], results["deemph"])
    print(f"seeded pad transients at codes 0 and 20 on seeds {', '.join(map(str, seeds))}, "
          f"the lowest by launch swing and by de-emphasis at code 20 in turn", flush=True)
    cpu = 0.0
    for seed in seeds:
        runs = {n: seeded_pad_run(work, corner, tcode, seed, n) for n in SEEDED_PAD_CODES}
        cpu += sum(run["cpu_s"] for run in runs.values())
        db = pad_corrected(curves[seed], {n: run["db"] for n, run in runs.items()})
        step, reversals = summary(db)
        pad = {"swing": runs[0]["swing"], "deemph": runs[20]["db"], "step": step, "reversals": reversals}
        print(f"seed {seed}, pad transient against DC method: launch swing {pad['swing']:.4f} against "
              f"{results['swing'][seed]:.4f} Vppd, de-emphasis at code 20 {pad['deemph']:.3f} against "
              f"{results['deemph'][seed]:.3f} dB, largest step {step:.3f} against {results['step'][seed]:.3f} dB, "
              f"{reversals} against {results['reversals'][seed]} reversals", flush=True)
        for key, pick in (("swing", min), ("deemph", min), ("step", max), ("reversals", max)):
            results[key][seed] = pick(results[key][seed], pad[key])
    print(f"seed_pad_cpu_s = {cpu:.1f}")


# BENCH
def bench(work, corner):
    work = pathlib.Path(work)
    tcode = termination_code(work, corner)
    print(f"termination_code = {tcode}")

    pad_db = {}
    for n in PAD_CODES:
        swing, pad_db[n] = pad_run(work, corner, tcode, n)
        if n == 0:
            pad_swing = swing
        print(f"pad_deemph_db_n{n} = {pad_db[n]:.4f}", flush=True)
    print(f"pad_launch_swing_vppd = {pad_swing:.4f}")

    nominal = dc_run(work, corner, 0, tcode, None)
    offsets = pad_offsets(pad_db, nominal["db"])
    print(f"dc_deemph_db_n20 = {nominal['db'][20]:.4f}")
    print(f"dc_switched_ma = {nominal['switched_ma']:.4f}")
    print(f"data_state_difference_nominal_pct = {nominal['difference_pct']:.3f}")
    print(f"driver_current_nominal_ma = {nominal['total_ma']:.4f}")
    print(f"replica_code = {nominal['replica_code']}")
    print(f"term_error_nominal_pct = {termination_error(nominal['legs']):.3f}", flush=True)

    results = {key: {} for key in ("deemph", "step", "reversals", "swing", "term", "difference", "current")}
    curves = {}
    for seed in mismatch.SEEDS:
        run = dc_run(work, corner, seed, tcode, nominal["start"])
        db = curves[seed] = seeded_deemphasis(run["db"], offsets)
        step, reversals = summary(db)
        results["deemph"][seed] = db[20]
        results["step"][seed] = step
        results["reversals"][seed] = reversals
        results["swing"][seed] = pad_swing * run["switched_ma"] / nominal["switched_ma"]
        results["term"][seed] = termination_error(run["legs"])
        results["difference"][seed] = run["difference_pct"]
        results["current"][seed] = run["current_error_pct"]
        print(f"seed {seed}: de-emphasis {db[20]:.3f} dB at code 20, largest step {step:.3f} dB, "
              f"{reversals} reversals, launch swing {results['swing'][seed]:.4f} Vppd, "
              f"replica code {run['replica_code']}, termination error {results['term'][seed]:.3f} %, "
              f"data-state difference {run['difference_pct']:.3f} %, "
              f"driver current {run['total_ma']:.4f} mA", flush=True)

    seeded_pad_check(work, corner, tcode, results, curves)

    rows = (("seed_deemph_max_db", "deemph", min, 4), ("seed_deemph_step_db", "step", max, 4),
            ("seed_deemph_reversals", "reversals", max, 0), ("seed_launch_swing_vppd", "swing", min, 4),
            ("seed_term_error_pct", "term", max, 3), ("seed_data_state_difference_pct", "difference", max, 3),
            ("seed_driver_current_error_pct", "current", max, 3))
    for name, key, pick, digits in rows:
        value, seed = worst(results[key], pick)
        print(f"{name}_worst_seed = {seed}")
        print(f"{name} = {value:.{digits}f}")
