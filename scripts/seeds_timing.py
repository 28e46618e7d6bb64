"""Timing of the phase buffers, main multiplexer, predriver and retimer over the mismatch seeds."""
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402
import mismatch  # noqa: E402
from seeds_driver import run_with_retries  # noqa: E402

UI_PS = 62.5
PHASES = 8
PERIOD_PS = PHASES * UI_PS
PATH_DECK = deck.ROOT / "benches" / "seed_timing_path.sp"
RETIMER_DECK = deck.ROOT / "benches" / "seed_timing_retimer.sp"
SERIALIZER_DECK = deck.ROOT / "benches" / "serializer.sp"
BUDGET_FILE = deck.ROOT / "rtl" / "serializer_budget.tcl"

# PATH BENCH PATTERN
# Bits sent by benches/seed_timing_path.sp from t = 0, bit n on branch n mod 8, after a long run of zeros.
BITS = "00" + "11111111" + "01010101" + "10101010" + "11"
RUN_BOUNDARIES = (2, 10)    # the run of eight ones
PHASE_FROM_PS = 500.0       # phase edges are read in the period from here

# RETIMER BENCH
# The worst bit of each group is sampled four UI after its launching clk2g edge (setup), and the
# next launching edge comes one UI after the sampling edge of the group's last bit (hold).
SETUP_LAUNCH_UI = 4
HOLD_LAUNCH_UI = 1
GROUPS = {"low": "rise", "high": "fall"}    # d[3:0] and d[7:4], and the clk2g edge that launches them
BRACKET_PS = 6.0            # seeded searches start this far either side of the nominal offset
NARROW_STEPS = 6            # two runs at the bounds and four halvings, 0.75 ps


# NETLIST
def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SystemExit(f"seeds_timing: no subcircuit {name} in the netlist")
    return match.group(0)


def seeded_cells(text, copies, seed):
    """Renamed copies of blocks ({copy: block}), each with its own draw of delvtrand unless seed is 0."""
    parts = []
    for copy, block in copies.items():
        body = subcircuit(text, block)
        body = re.sub(rf"(?i)^(\.subckt\s+){re.escape(block)}\b", rf"\g<1>{copy}", body)
        body = re.sub(rf"(?im)^(\.ends)\b.*$", rf"\g<1> {copy}", body)
        parts.append(body)
    joined = "\n\n".join(parts) + "\n"
    return mismatch.apply(joined, seed, list(copies)) if seed else joined


PATH_COPIES = {**{f"phase_buffer_seed{k}": "phase_buffer" for k in range(PHASES)},
               "mux8_seed": "mux8", "predriver_seed": "predriver"}
RETIMER_COPIES = {"retimer_seed": "retimer", "phase_buffer_clk2g": "phase_buffer",
                  "phase_buffer_sample": "phase_buffer"}


# WAVEFORMS
read_waves = deck.read_waves


def crossings(times, values, level):
    """Times at which values cross level, interpolated, with +1 for rising and -1 for falling."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0) != (after < 0):
            t = times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
            found.append((t, 1 if after >= 0 else -1))
    return found


def value_at(times, values, t):
    for k in range(1, len(times)):
        if times[k] >= t:
            share = (t - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise SystemExit(f"seeds_timing: {t * 1e12:.1f} ps lies after the run")


# EDGES
def pattern_bits():
    return [int(bit) for bit in BITS]


def expected_edges(bits):
    """(boundary, direction) of every data edge, boundary n opening bit n."""
    return [(n, 1 if bits[n] else -1) for n in range(1, len(bits)) if bits[n] != bits[n - 1]]


def match_edges(found, expected, label):
    """Times of the expected edges, in order; any extra, missing or swapped edge fails."""
    if len(found) != len(expected):
        raise SystemExit(f"seeds_timing: {label} has {len(found)} data edges where the pattern has {len(expected)}")
    times = {}
    for (t, direction), (n, wanted) in zip(found, expected):
        if direction != wanted:
            raise SystemExit(f"seeds_timing: {label} edge into bit {n} goes the wrong way")
        times[n] = t
    return times


def ui_figures(times, bits):
    """UI widths and edge spread (ps) from edge times in seconds by boundary."""
    boundaries = sorted(times)
    singles = {0: [], 1: []}
    for first, second in zip(boundaries, boundaries[1:]):
        if second - first == 1:
            singles[bits[first]].append((times[second] - times[first]) * 1e12)
    if not singles[0] or not singles[1]:
        raise SystemExit("seeds_timing: the pattern holds no single one or no single zero")
    errors = [times[n] * 1e12 - n * UI_PS for n in boundaries]
    spread = max(errors) - min(errors)
    start, stop = RUN_BOUNDARIES
    return {"ui_shortest_ps": min(singles[0] + singles[1]),
            "eye_width_ps": UI_PS - spread,
            "edge_spread_ps": spread,
            "dcd_ps": sum(singles[1]) / len(singles[1]) - sum(singles[0]) / len(singles[0]),
            "run_error_ps": (times[stop] - times[start]) * 1e12 - (stop - start) * UI_PS}


def edge_10_90(times, values, around):
    """10 to 90% time (ps) of the edge at around, between the levels at the middle of the bits on either side."""
    half = UI_PS / 2 * 1e-12
    before = value_at(times, values, around - half)
    after = value_at(times, values, around + half)
    window = [(t, v) for t, v in zip(times, values) if abs(t - around) < half]
    ts = [t for t, _ in window]
    vs = [v for _, v in window]
    direction = 1 if after > before else -1
    marks = []
    for share in (0.1, 0.9):
        level = before + share * (after - before)
        hits = [t for t, d in crossings(ts, vs, level) if d == direction]
        if not hits:
            raise SystemExit(f"seeds_timing: the edge near {around * 1e12:.1f} ps never reaches {share:.0%}")
        marks.append(min(hits, key=lambda t: abs(t - around)))
    return (marks[1] - marks[0]) * 1e12


def output_figures(times, values, bits, label):
    """Timing, swing and run edges of one differential output."""
    at = match_edges(crossings(times, values, 0.0), expected_edges(bits), label)
    found = ui_figures(at, bits)
    start, stop = RUN_BOUNDARIES
    half = UI_PS / 2 * 1e-12
    low = value_at(times, values, at[start] - half)
    high = value_at(times, values, at[stop] - half)
    found["swing_v"] = (high - low) / 2
    found["edge_ps"] = max(edge_10_90(times, values, at[start]), edge_10_90(times, values, at[stop]))
    return found


# PHASES
def phase_figures(times, phases, vdd):
    """Spacing of adjacent rising edges, overlap at each handover and duty cycle at the phase lines."""
    rises, falls = [], []
    for values in phases:
        edges = [edge for edge in crossings(times, values, vdd / 2) if edge[0] > PHASE_FROM_PS * 1e-12]
        rises.append([t * 1e12 for t, d in edges if d > 0])
        falls.append([t * 1e12 for t, d in edges if d < 0])
        if len(rises[-1]) < 2 or not falls[-1]:
            raise SystemExit("seeds_timing: a phase line did not toggle in the read period")
    first = [r[0] for r in rises]
    order = first + [rises[0][1]]
    spacing = [order[k + 1] - order[k] - UI_PS for k in range(PHASES)]
    overlap = []
    duty = []
    for k in range(PHASES):
        leaving = falls[(k + 4) % PHASES]
        fall = min(leaving, key=lambda t: abs(t - first[k]))
        if abs(fall - first[k]) > UI_PS:
            raise SystemExit(f"seeds_timing: no handover into branch {k} in the read period")
        overlap.append(fall - first[k])
        own = [t for t in falls[k] if t > first[k]]
        if not own:
            raise SystemExit(f"seeds_timing: phase {k} does not fall after {first[k]:.1f} ps")
        duty.append(100 * (own[0] - first[k]) / PERIOD_PS)
    return {"phase_spacing_error_ps": max(abs(s) for s in spacing),
            "phase_overlap_min_ps": min(overlap),
            "phase_duty_min_pct": min(duty),
            "phase_duty_max_pct": max(duty)}


def path_figures(waves, vdd):
    times = waves["time"]
    bits = pattern_bits()
    found = {}
    for prefix, name in (("pre", "pre"), ("mux", "mux")):
        if name not in waves:
            raise SystemExit(f"seeds_timing: no {name} waveform")
        for key, value in output_figures(times, waves[name], bits, name).items():
            found[f"{prefix}_{key}"] = value
    phases = []
    for k in range(PHASES):
        name = f"v(ph{k})"
        if name not in waves:
            raise SystemExit(f"seeds_timing: no {name} waveform")
        phases.append(waves[name])
    found.update(phase_figures(times, phases, vdd))
    return found


# BUDGET
BUDGET_NAMES = ("d_change_earliest_ps", "d_change_latest_ps")


def read_budget(path=BUDGET_FILE):
    """Earliest and latest d change (ps after its own clk2g edge) from the serializer's budget file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"seeds_timing: the d budget {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not any(name in line for name in BUDGET_NAMES):
            continue
        if len(words) != 3 or words[0] != "set" or words[1] not in BUDGET_NAMES:
            raise SystemExit(f"seeds_timing: garbled line in {path.name}: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SystemExit(f"seeds_timing: {words[1]} in {path.name} is not a number ({words[2]})")
        if words[1] in found:
            raise SystemExit(f"seeds_timing: {words[1]} is set twice in {path.name}")
        found[words[1]] = value
    missing = [name for name in BUDGET_NAMES if name not in found]
    if missing:
        raise SystemExit(f"seeds_timing: {', '.join(missing)} missing from {path.name}")
    earliest, latest = (found[name] for name in BUDGET_NAMES)
    if not 0 <= earliest < latest:
        raise SystemExit(f"seeds_timing: the d budget in {path.name} is not a window ({earliest:g} to {latest:g} ps)")
    return earliest, latest


# RETIMER
def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not match:
        raise SystemExit(f"seeds_timing: figure {name} missing from the run")
    try:
        value = float(match.group(1))
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SystemExit(f"seeds_timing: figure {name} is not a number ({match.group(1)})")
    return value


def retimer_margins(text, budget):
    """Setup and hold margins (ps) of each bit group, worst over the captured bit, from the deck's crossings.

    Each search reports the crossing of d and of the sampling phase at the retimer's pins in its last
    passing run, and the mid crossing of the sampling phase's source. The launching clk2g edge lies a
    fixed number of UI from that source, moved by the clk2g buffer's delay for the group's edge, so the
    margin is d's distance beyond the budget's latest change (setup) or before its earliest (hold)."""
    earliest, latest = budget
    delay = {"rise": figure(text, "rt_clk2g_rise_delay_ps"), "fall": figure(text, "rt_clk2g_fall_delay_ps")}
    found = {"rt_clk2g_high_extra_ps": delay["fall"] - delay["rise"]}
    setup_times, hold_times = [], []
    for group, edge in GROUPS.items():
        setup, hold = [], []
        for bit in (0, 1):
            data = figure(text, f"rt_setup{bit}_data_ps")
            source = figure(text, f"rt_setup{bit}_source_ps")
            launch = source - SETUP_LAUNCH_UI * UI_PS + delay[edge]
            setup.append(data - launch - latest)
            setup_times.append(figure(text, f"rt_setup{bit}_clock_ps") - data)

            data = figure(text, f"rt_hold{bit}_data_ps")
            source = figure(text, f"rt_hold{bit}_source_ps")
            launch = source + HOLD_LAUNCH_UI * UI_PS + delay[edge]
            hold.append(earliest - (data - launch))
            hold_times.append(data - figure(text, f"rt_hold{bit}_clock_ps"))
        found[f"rt_setup_margin_{group}_ps"] = min(setup)
        found[f"rt_hold_margin_{group}_ps"] = min(hold)
    found["rt_setup_margin_ps"] = min(found[f"rt_setup_margin_{group}_ps"] for group in GROUPS)
    found["rt_hold_margin_ps"] = min(found[f"rt_hold_margin_{group}_ps"] for group in GROUPS)
    found["rt_setup_time_ps"] = max(setup_times)
    found["rt_hold_time_ps"] = max(hold_times)
    return found


def retimer_offsets(text):
    """Passing offset (ps) of each search, by kind and captured bit, for the seeded searches' bounds."""
    return {f"{kind}{bit}": figure(text, f"rt_{kind}{bit}_offset_ps") for kind in ("setup", "hold") for bit in (0, 1)}


# SERIALIZER
def serializer_figures(text):
    """Clock to d of the serializer bench, earliest and latest over every d change, and its clock pin charge."""
    checks, errors = figure(text, "ser_checks"), figure(text, "ser_errors")
    if checks < 1 or errors != 0:
        raise SystemExit(f"seeds_timing: the serializer bench found {errors:g} errors in {checks:g} checks")
    if figure(text, "ser_transitions") < 1:
        raise SystemExit("seeds_timing: the serializer bench saw no d change")
    return {"serializer_d_earliest_ps": figure(text, "ser_tcq_min_ps"),
            "serializer_d_latest_ps": figure(text, "ser_tcq_max_ps"),
            "serializer_clock_pin_ff": figure(text, "ser_clk_cin_ff")}


def budget_misses(found, budget):
    """Messages for each end of the serializer's clock to d that lies outside the d budget."""
    earliest, latest = budget
    misses = []
    if found["serializer_d_earliest_ps"] < earliest:
        misses.append(f"d changes {found['serializer_d_earliest_ps']:.1f} ps after its clk2g edge, "
                      f"before the budget's earliest {earliest:g} ps")
    if found["serializer_d_latest_ps"] > latest:
        misses.append(f"d changes {found['serializer_d_latest_ps']:.1f} ps after its clk2g edge, "
                      f"after the budget's latest {latest:g} ps")
    return misses


def run_serializer(work, corner):
    """Figures and CPU seconds of the serializer bench."""
    folder = work / "serializer"
    deck.prepare(folder, corner)
    log = deck.run(SERIALIZER_DECK, folder)
    return serializer_figures(log), deck.CPU_SECONDS[str(folder / SERIALIZER_DECK.name)]


# WORST SEED
# figure and the direction that is worse
REPORTED = (
    ("pre_eye_width_lost_ps", max),
    ("pre_ui_shortest_ps", min),
    ("pre_eye_width_ps", min),
    ("pre_edge_spread_ps", max),
    ("pre_dcd_ps", "abs"),
    ("pre_run_error_ps", "abs"),
    ("pre_edge_ps", max),
    ("pre_swing_v", min),
    ("mux_dcd_ps", "abs"),
    ("mux_run_error_ps", "abs"),
    ("mux_edge_ps", max),
    ("mux_swing_v", min),
    ("phase_spacing_error_ps", max),
    ("phase_overlap_min_ps", min),
    ("phase_duty_min_pct", min),
    ("phase_duty_max_pct", max),
    ("rt_setup_margin_ps", min),
    ("rt_hold_margin_ps", min),
    ("rt_setup_margin_low_ps", min),
    ("rt_setup_margin_high_ps", min),
    ("rt_hold_margin_low_ps", min),
    ("rt_hold_margin_high_ps", min),
    ("rt_setup_time_ps", max),
    ("rt_hold_time_ps", max),
    ("rt_clk2g_high_extra_ps", max),
)


def worst(by_seed, name, direction):
    """(value, seed) of the worst seed; ties go to the lower seed."""
    if not by_seed:
        raise SystemExit(f"seeds_timing: no seed gave {name}")
    if direction == "abs":
        key = lambda seed: abs(by_seed[seed][name])
        pick = max
    else:
        key = lambda seed: by_seed[seed][name]
        pick = direction
    chosen = pick(sorted(by_seed), key=key)
    return by_seed[chosen][name], chosen


def with_unit(name, word):
    """pre_edge_ps with word nominal gives pre_edge_nominal_ps."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{word}_{unit}"


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints, branch currents left out."""
    if "Initial Transient Solution" not in log:
        raise SystemExit("seeds_timing: the run printed no initial transient solution")
    nodes = {}
    for line in log[log.index("Initial Transient Solution"):].splitlines()[1:]:
        words = line.split()
        if not words or set(words[0]) <= set("-") or words[0] == "Node":
            if nodes:
                break
            continue
        if len(words) != 2:
            break
        if "#" not in words[0]:
            try:
                nodes[words[0]] = float(words[1])
            except ValueError:
                raise SystemExit(f"seeds_timing: garbled operating point line: {line}")
    if not nodes:
        raise SystemExit("seeds_timing: the initial transient solution holds no node")
    return nodes


# BENCH
def run_path(work, corner, seed, vdd, start=None):
    """Figures and CPU seconds of one path run, and its operating point; start gives node sets."""
    folder = work / f"path_s{seed}"
    deck.prepare(folder, corner)
    cells = (folder / "cells.spice").read_text()
    text = seeded_cells(cells, PATH_COPIES, seed)
    if start:
        # Seeded runs start from the nominal operating point, because one seed at ss_cold
        # found none from scratch, even with gmin and source stepping.
        text += "".join(f".nodeset v({node})={value:.6g}\n" for node, value in start.items())
    (folder / "seeded.spice").write_text(text)
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    log = deck.run(PATH_DECK, folder)
    if "waves_written = 1" not in log:
        raise SystemExit(f"seeds_timing: the path bench at seed {seed} wrote no waveform (see {folder})")
    return path_figures(read_waves(waves), vdd), deck.CPU_SECONDS[str(folder / PATH_DECK.name)], operating_point(log)


def narrowed(offsets):
    """Seeded search bounds around the nominal offsets, the worse captured bit of each kind first."""
    params = {"steps": NARROW_STEPS, "full": 0, "check": 1}
    for kind in ("setup", "hold"):
        for bit in (0, 1):
            middle = offsets[f"{kind}{bit}"]
            params[f"{kind}_pass{bit}"] = f"{middle - BRACKET_PS:.3f}p"
            params[f"{kind}_fail{bit}"] = f"{middle + BRACKET_PS:.3f}p"
        params[f"{kind}_first"] = 0 if offsets[f"{kind}0"] <= offsets[f"{kind}1"] else 1
    return params


def run_retimer(work, corner, seed, budget, clk2g_load_ff, nominal=None):
    """Margins and search offsets of one seed, and CPU seconds; a seeded search starts near the nominal one."""
    folder = work / f"retimer_s{seed}"
    deck.prepare(folder, corner)
    cells = (folder / "cells.spice").read_text()
    (folder / "seeded.spice").write_text(seeded_cells(cells, RETIMER_COPIES, seed))
    params = {"earliest": f"{budget[0]:g}p", "latest": f"{budget[1]:g}p", "clk2g_load": f"{clk2g_load_ff:.4g}f"}
    # A seed's operating point can fail at ss_cold (seed 3 in the sign-off run of 8820b03 stopped
    # on the clk2g buffer's input), so each run is repeated with the seeded decks' retry options.
    runs = len(deck.CPU_RUNS)
    if nominal:
        try:
            log = run_with_retries(RETIMER_DECK, folder, seed, "retimer run", {**params, **narrowed(nominal)})
            return retimer_margins(log, budget), retimer_offsets(log), sum(deck.CPU_RUNS[runs:])
        except SystemExit:
            print(f"seed {seed}: retimer outside {BRACKET_PS:g} ps of nominal, searched again over the full range",
                  flush=True)
            folder = work / f"retimer_s{seed}_full"
            deck.prepare(folder, corner)
            (folder / "seeded.spice").write_text(seeded_cells(cells, RETIMER_COPIES, seed))
    log = run_with_retries(RETIMER_DECK, folder, seed, "retimer run", params)
    return retimer_margins(log, budget), retimer_offsets(log), sum(deck.CPU_RUNS[runs:])


def bench(work, corner, seeds=mismatch.SEEDS):
    vdd = float(os.environ.get("SIGNOFF_VDD", deck.corners()[corner]["vdd"]))
    work = pathlib.Path(work)
    budget = read_budget()
    print(f"d budget: every d bit changes {budget[0]:g} to {budget[1]:g} ps after its own clk2g edge at the "
          f"serializer's clock pin ({BUDGET_FILE.relative_to(deck.ROOT)})", flush=True)

    # SERIALIZER
    serializer, serializer_cpu = run_serializer(work, corner)
    for name, value in serializer.items():
        print(f"{name} = {value:.4g}")
    misses = budget_misses(serializer, budget)
    print(f"serializer clock to d at {corner}: {serializer['serializer_d_earliest_ps']:.1f} to "
          f"{serializer['serializer_d_latest_ps']:.1f} ps after the clk2g pin, {'outside' if misses else 'inside'} "
          f"the budget, kit-cell transistors ({serializer_cpu:.1f} CPU s)", flush=True)
    # The budget's two edges are held by the serializer_d rows, so a miss is printed and the
    # retimer runs go on.
    for miss in misses:
        print(f"d budget miss at {corner}: {miss}", flush=True)

    print(f"mismatch of {mismatch.SIGMA_V * 1e3:g} mV sigma on every device of the phase buffers, main mux, "
          f"main predriver and retimer, seeds {min(seeds)} to {max(seeds)}, seed 0 nominal", flush=True)
    results = {}
    offsets = None
    start = None
    for seed in (0, *seeds):
        found, path_cpu, point = run_path(work, corner, seed, vdd, start)
        start = start or point
        timing, searched, retimer_cpu = run_retimer(work, corner, seed, budget,
                                                    serializer["serializer_clock_pin_ff"], offsets)
        offsets = offsets or searched
        found.update(timing)
        results[seed] = found
        print(f"seed {seed}: shortest UI {found['pre_ui_shortest_ps']:.2f} ps, eye width "
              f"{found['pre_eye_width_ps']:.2f} ps, DCD {found['pre_dcd_ps']:.2f} ps, phase spacing error "
              f"{found['phase_spacing_error_ps']:.2f} ps, overlap {found['phase_overlap_min_ps']:.2f} ps, "
              f"setup margin {found['rt_setup_margin_ps']:.1f} ps, hold margin {found['rt_hold_margin_ps']:.1f} ps "
              f"({path_cpu:.1f} + {retimer_cpu:.1f} CPU s)", flush=True)

    # EYE AT THE PREDRIVER OUTPUT
    # The width is taken against the nominal run, because the nominal edge spread is already in the
    # nominal far-end eye.
    nominal = results.pop(0)
    for found in results.values():
        found["pre_eye_width_lost_ps"] = nominal["pre_eye_width_ps"] - found["pre_eye_width_ps"]

    for name, direction in REPORTED:
        if name in nominal:
            print(f"{with_unit(name, 'nominal')} = {nominal[name]:.4g}")
        value, seed = worst(results, name, direction)
        print(f"{name} = {value:.4g}")
        print(f"{name}_worst_seed = {seed}")
