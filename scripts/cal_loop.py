"""Termination calibration closed on transistors: termcal through d_cosim on the replica, divider and comparator."""
import importlib.machinery
import importlib.util
import math
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402

DECK = deck.ROOT / "benches" / "cal_loop.sp"
LOGIC = [deck.ROOT / "benches" / "cal_loop_logic.sv", deck.ROOT / "rtl" / "termcal.sv"]
SEQUENCER = deck.ROOT / "rtl" / "sequencer.sv"
PERIOD = 2e-9               # clk500
ENABLE_TIME = 8.6e-9        # cal_enable rise in the deck
SLACK_CYCLES = 2            # simulated past the time-out, so a late finish is seen and reported
MAX_CODE = 127
FIGURES = ["cal_loop_code", "cal_loop_fail", "cal_loop_cycles", "cal_loop_first_decision_ns",
           "cal_loop_ref_first_v", "cal_loop_ref_final_v"]


def figure(text, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not match:
        raise SystemExit(f"cal_loop: figure {name} missing from the run")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SystemExit(f"cal_loop: figure {name} is not a number ({match.group(1)})") from None
    if not math.isfinite(value):
        raise SystemExit(f"cal_loop: figure {name} is not a number ({match.group(1)})")
    return value


def loop_figures(text):
    """The loop deck's figures, with the found code and fail flag checked as a code and a flag."""
    if re.search(r"(?im)^\s*meas\b.*\bfailed", text):
        raise SystemExit("cal_loop: a measurement of the loop deck failed")
    result = {name: figure(text, name) for name in FIGURES}
    code = result["cal_loop_code"]
    if code != int(code) or not 0 <= code <= MAX_CODE:
        raise SystemExit(f"cal_loop: found code {code} is not a 7-bit code")
    if result["cal_loop_fail"] not in (0.0, 1.0):
        raise SystemExit(f"cal_loop: fail flag {result['cal_loop_fail']} is not 0 or 1")
    if not result["cal_loop_cycles"] > 0 or not result["cal_loop_first_decision_ns"] > 0:
        raise SystemExit("cal_loop: termcal finished or decided before cal_enable rose")
    result["cal_loop_code"] = int(code)
    result["cal_loop_fail"] = int(result["cal_loop_fail"])
    return result


def compare(found, model, levels):
    """Found code against the model's, and the leg at the found code at the pad's high and low levels."""
    bench = bench_script()
    for name, code in (("found", found), ("model", model)):
        if not isinstance(code, int) or not 0 <= code <= MAX_CODE:
            raise SystemExit(f"cal_loop: {name} code {code} is not a 7-bit code")
    for level in ("high", "low"):
        if len(levels.get(level, [])) != MAX_CODE + 1:
            raise SystemExit(f"cal_loop: no full table of the leg at the {level} level")
    return {"cal_loop_code_difference": found - model,
            "cal_loop_code_error": abs(found - model),
            "cal_loop_term_high_ohm": levels["high"][found],
            "cal_loop_term_low_ohm": levels["low"][found],
            "cal_loop_term_error_pct": bench.termination_error(found, levels)}


def bench_script():
    """scripts/mite_bench as a module, for its calibration tables and model runs."""
    if "mite_bench" not in sys.modules:
        path = deck.ROOT / "scripts" / "mite_bench"
        loader = importlib.machinery.SourceFileLoader("mite_bench", str(path))
        module = importlib.util.module_from_spec(importlib.util.spec_from_loader("mite_bench", loader))
        loader.exec_module(module)
        sys.modules["mite_bench"] = module
    return sys.modules["mite_bench"]


# RTL
def run_tool(command, what):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SystemExit(f"cal_loop: {command[0]} is not installed, so {what} cannot run") from None
    if result.returncode != 0:
        raise SystemExit(f"cal_loop: {what} failed: {result.stdout.strip()[-2000:]}")
    return result.stdout


def calibration_timeout(folder, sequencer=SEQUENCER):
    """CalTimeoutCycles as Icarus elaborates it, so that an expression reads as the RTL means it."""
    probe = folder / "cal_timeout_probe.sv"
    probe.write_text("module cal_timeout_probe;\n  sequencer u_sequencer ();\n"
                     "  initial $display(\"cal_timeout_cycles = %0d\", u_sequencer.CalTimeoutCycles);\nendmodule\n")
    compiled = folder / "cal_timeout_probe.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(compiled), "-s", "cal_timeout_probe", str(probe), str(sequencer)],
             "the sequencer's time-out probe")
    cycles = figure(run_tool(["vvp", "-n", str(compiled)], "the sequencer's time-out probe"), "cal_timeout_cycles")
    if cycles != int(cycles) or cycles <= 0:
        raise SystemExit(f"cal_loop: the sequencer's calibration time-out reads {cycles} cycles")
    return int(cycles)


# The deck stops the transient once finished is high, and ngspice reports that halt with the
# words of a failed analysis. Exactly that report is taken out before the log is judged.
STOP_HALT = re.compile(r"[^\n]*condition met: stop\s+when[^\n]*\n\s*doAnalyses: Too many iterations "
                       r"without convergence\s*\n\s*tran simulation interrupted[^\n]*\n")
FATAL = re.compile(r"(?im)^(error|.*fatal|.*simulation interrupted|.*aborted|.*timestep too small|"
                   r".*too many iterations)")


def run_loop(folder, params):
    """Run the loop deck in folder as deck.run does, with the stop's halt report allowed once."""
    text = DECK.read_text()
    for name, value in params.items():
        text = deck.set_param(text, name, value)
    (folder / DECK.name).write_text(text)
    log = folder / f"{DECK.stem}.log"
    text, status, cpu = deck.ngspice(DECK.name, folder, log)
    deck.CPU_SECONDS[str(folder / DECK.name)] = cpu
    deck.CPU_RUNS.append(cpu)
    check_log(text, status, log)
    return text


def check_log(text, status, log="the log"):
    halts = STOP_HALT.findall(text)
    fatal = FATAL.search(STOP_HALT.sub("\n", text))
    if status != 0 or fatal or len(halts) > 1:
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"cal_loop: {DECK.name} failed (see {log})")


def compile_logic(folder):
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "cal_loop_logic.vvp"),
              "-s", "cal_loop_logic", *map(str, LOGIC)], "compiling termcal for d_cosim")


# BENCH
def bench(work, corner):
    work = pathlib.Path(work)
    script = bench_script()

    # CLOSED LOOP
    folder = work / "cal_loop"
    deck.prepare(folder, corner)
    timeout = calibration_timeout(folder)
    compile_logic(folder)
    tstop = ENABLE_TIME + (timeout + SLACK_CYCLES) * PERIOD
    loop = loop_figures(run_loop(folder, {"tstop": f"{tstop:.4e}"}))
    loop_cpu = deck.CPU_SECONDS[str(folder / DECK.name)]
    if loop["cal_loop_cycles"] > timeout:
        raise SystemExit(f"cal_loop: termcal finished after {loop['cal_loop_cycles']:.1f} cycles, "
                         f"beyond the sequencer's calibration time-out of {timeout}")

    # MODEL AT THIS CORNER
    _, replica, reference = script.replica_table(work, corner)
    levels = script.termination_levels(work, corner)
    offset, _ = script.comparator_offset(work, corner, 0)
    settling = script.reference_settling(work, corner, replica, reference)
    params = work / "model_params.txt"
    script.write_model_parameters(params, corner, ([0.0] * script.CODES, [0.0] * script.CODES),
                                  {"edge_ps": 0.0, "delay_ps_per_v": 0.0},
                                  {"replica": (replica, reference), "mid": levels["mid"]}, offset, settling)
    model = script.run_model(params, "--calibrate-only")
    model_code = int(figure(model, "term_code"))
    model_fail = int(figure(model, "cal_fail"))

    # FIGURES
    found = loop["cal_loop_code"]
    result = compare(found, model_code, levels)
    print(f"cal_loop_code = {found}")
    print(f"cal_loop_fail = {loop['cal_loop_fail']}")
    print(f"cal_loop_model_code = {model_code}")
    print(f"cal_loop_model_fail = {model_fail}")
    print(f"cal_loop_code_difference = {result['cal_loop_code_difference']}")
    print(f"cal_loop_code_error = {result['cal_loop_code_error']}")
    print(f"cal_loop_term_high_ohm = {result['cal_loop_term_high_ohm']:.3f}")
    print(f"cal_loop_term_low_ohm = {result['cal_loop_term_low_ohm']:.3f}")
    print(f"cal_loop_term_error_pct = {result['cal_loop_term_error_pct']:.3f}")
    print(f"cal_loop_comparator_offset_mv = {offset:.3f}")
    print(f"cal_loop_cycles = {loop['cal_loop_cycles']:.1f}")
    print(f"cal_loop_timeout_cycles = {timeout}")
    print(f"cal_loop_first_decision_ns = {loop['cal_loop_first_decision_ns']:.2f}")
    print(f"cal_loop_ref_error_first_mv = {1e3 * (loop['cal_loop_ref_first_v'] - reference):.3f}")
    print(f"cal_loop_ref_error_final_mv = {1e3 * (loop['cal_loop_ref_final_v'] - reference):.3f}")
    print(f"cal_loop_cpu_s = {loop_cpu:.1f}")

    # A failed calibration leaves the pads at a code that the rows above do not describe.
    if loop["cal_loop_fail"] or model_fail:
        raise SystemExit(f"cal_loop: calibration failed at {corner} on the nominal comparator "
                         f"(transistors {loop['cal_loop_fail']}, model {model_fail})")
