#!/usr/bin/env python3
"""The transmitter's AMI model on the link model's channel against the transistor lane's eye."""
import argparse
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import deck  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PULSE = ROOT / "build" / "ami" / "ami_pulse"
LIBRARY = ROOT / "build" / "ami" / "mite_tx_ami.so"
MEASURE = ROOT / "build" / "meas" / "mite_measure"
UI = 62.5e-12
STEP = 0.5e-12
SAMPLES_PER_UI = 125
PERIOD_BITS = 127
PERIODS = 3                 # the middle one is measured, so every bit has settled neighbours

try:
    import numpy as np
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
except ImportError as error:
    raise SystemExit(f"ami_check: pyibis-ami cannot be imported ({error}); run with a Python that has "
                     f"pyibis-ami 10.1.0")


def fail(text):
    raise SystemExit(f"ami_check: {text}")


def tool(path, *args):
    if not path.exists():
        fail(f"{path.relative_to(ROOT)} is not built (make -C {path.parent.name})")
    result = subprocess.run([str(path), *map(str, args)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    if result.returncode != 0:
        fail(f"{path.name} failed: {result.stdout.strip()[-2000:]}")
    return result.stdout


def figure(text, name, source):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        fail(f"{name} missing from {source}")
    return float(match.group(1))


# RUN FOLDER
def lane_codes(folder, term_code, deemph):
    """Termination and de-emphasis codes that the model chose, from the run's training trace."""
    trace = folder / "training_trace.txt"
    if term_code is None or deemph is None:
        if not trace.exists():
            fail(f"{trace} is missing, so give --term-code and --deemph")
        match = re.search(r"(?m)^result\s+(\d+)\s+(\d+)\s*$", trace.read_text())
        if not match:
            fail(f"{trace} holds no result line")
        term_code = int(match.group(1)) if term_code is None else term_code
        deemph = int(match.group(2)) if deemph is None else deemph
    return term_code, deemph


def corner_of(params_text, given):
    if given:
        return given
    match = re.search(r"(?m)^# Model parameters at (\S+?),", params_text)
    if not match:
        fail("model_params.txt names no corner, so give --corner")
    return match.group(1)


# AMI MODEL ON THE CHANNEL
def far_end_impulse(params, term_code, work):
    """Far-end impulse response of a unit pad current, V per A per s, every STEP."""
    step_file = work / "far_step.txt"
    tool(PULSE, params, term_code, step_file)
    step = np.loadtxt(step_file, comments="#")[:, 1]
    return np.diff(step, prepend=0.0) / STEP


def ami_impulse(impulse, deemph):
    init = AMIModelInitializer({"root_name": "mite_tx", "deemph": deemph})
    init.sample_interval = STEP
    init.bit_time = UI
    init.channel_response = [float(value) for value in impulse]
    model = AMIModel(str(LIBRARY))
    model.initialize(init)
    message = model.msg.decode()
    if f"de-emphasis code {deemph}," not in message:
        fail(f"AMI_Init refused code {deemph}: {message}")
    return np.array(model.initOut), message


def prbs7_wave(impulse, amplitude):
    """Far-end voltage of PRBS7 symbols of +-amplitude, repeated PERIODS times in steady state."""
    step = np.cumsum(impulse) * STEP
    delayed = np.concatenate((np.zeros(SAMPLES_PER_UI), step[:-SAMPLES_PER_UI]))
    pulse = amplitude * (step - delayed)

    # tail of the periods before
    period = PERIOD_BITS * SAMPLES_PER_UI
    folded = np.zeros(period)
    for start in range(0, len(pulse), period):
        piece = pulse[start:start + period]
        folded[:len(piece)] += piece

    bits = deck.prbs7(PERIOD_BITS)
    wave = np.zeros(period)
    for k, bit in enumerate(bits):
        wave += (1.0 if bit else -1.0) * np.roll(folded, k * SAMPLES_PER_UI)
    return np.tile(wave, PERIODS), bits * PERIODS


def measured_eye(wave, bits, work):
    """The eye of the middle period, measured as the transistor lane's is."""
    wave_file = work / "prbs7_far_end.txt"
    sent_file = work / "prbs7_sent.txt"
    time = np.arange(len(wave)) * STEP
    np.savetxt(wave_file, np.column_stack((time, wave / 2, -wave / 2)), fmt="%.6e",
               header="time v(farp) v(farn)", comments="")
    sent_file.write_text("".join(map(str, bits)) + "\n")
    return tool(MEASURE, "eye", wave_file, "--pos", "v(farp)", "--neg", "v(farn)", "--ui", UI,
                "--t0", PERIOD_BITS * UI, "--bits", PERIOD_BITS, "--sent", sent_file,
                "--max-latency", (PERIODS - 1) * PERIOD_BITS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="lane run folder holding model_params.txt")
    parser.add_argument("--eye-height-mv", type=float, required=True, help="transistor lane's eye height")
    parser.add_argument("--eye-width-ui", type=float, required=True, help="transistor lane's eye width")
    parser.add_argument("--term-code", type=int, help="termination code, else the run's training trace")
    parser.add_argument("--deemph", type=int, help="de-emphasis code, else the run's training trace")
    parser.add_argument("--corner", help="corner name, else the one model_params.txt names")
    parser.add_argument("--work", type=pathlib.Path, help="folder for the step, wave and bits, else FOLDER/ami")
    parser.add_argument("--limit-pct", type=float, help="fail when either figure is further apart than this")
    args = parser.parse_args()

    params = args.folder / "model_params.txt"
    if not params.exists():
        fail(f"{params} is missing")
    params_text = params.read_text()
    if not LIBRARY.exists():
        fail(f"{LIBRARY.relative_to(ROOT)} is not built (make -C ami)")
    if not (args.eye_height_mv > 0 and args.eye_width_ui > 0):
        fail("the transistor lane's eye height and width must be positive")
    corner = corner_of(params_text, args.corner)
    term_code, deemph = lane_codes(args.folder, args.term_code, args.deemph)
    work = args.work or args.folder / "ami"
    work.mkdir(parents=True, exist_ok=True)

    # AMPLITUDE
    # The tail currents that switch between the pads at this code, main and post together.
    main = figure(params_text, f"i_main_ma_n{deemph}", params)
    post = figure(params_text, f"i_post_ma_n{deemph}", params)
    amplitude = (main + post) * 1e-3

    impulse, message = ami_impulse(far_end_impulse(params, term_code, work), deemph)
    wave, bits = prbs7_wave(impulse, amplitude)
    eye = measured_eye(wave, bits, work)
    height = figure(eye, "eye_height_mv", "mite_measure eye")
    width = figure(eye, "eye_width_ui", "mite_measure eye")
    errors = int(figure(eye, "lane_errors", "mite_measure eye"))
    height_error = abs(height - args.eye_height_mv) / args.eye_height_mv * 100
    width_error = abs(width - args.eye_width_ui) / args.eye_width_ui * 100

    print(message)
    print(f"ami_term_code = {term_code}")
    print(f"ami_deemph_code = {deemph}")
    print(f"ami_amplitude_ma = {amplitude * 1e3:.4f}")
    print(f"ami_errors = {errors}")
    print(f"ami_eye_height_mv = {height:.3f}")
    print(f"ami_eye_width_ui = {width:.4f}")
    print(f"ami_height_error_pct = {height_error:.2f}")
    print(f"ami_width_error_pct = {width_error:.2f}")
    print(f"AMI model against transistors at {corner}, de-emphasis code {deemph}, termination code {term_code}, "
          f"PRBS7 in steady state on the link model's channel: eye height {height:.2f} mV (AMI model) and "
          f"{args.eye_height_mv:.2f} mV (transistors), {height_error:.2f}% apart; eye width {width:.4f} UI "
          f"(AMI model) and {args.eye_width_ui:.4f} UI (transistors), {width_error:.2f}% apart")

    if args.limit_pct is not None and max(height_error, width_error) > args.limit_pct:
        fail(f"the AMI model is more than {args.limit_pct:g}% from the transistors at {corner}")


if __name__ == "__main__":
    main()
