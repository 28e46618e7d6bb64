# Transmitter AMI model

The AMI model is the transmitter slice's two-tap de-emphasis as an IBIS-AMI Tx model. The driver steers n of its 64 tail units to the post tap, so each bit sets the current i(k) = I (c0 b(k) + c1 b(k-1)) with c0 = (64 - n)/64, c1 = -n/64 and b = +1 or -1.

- `AMI_Init` reads the code from its parameter string, for example `(mite_tx (deemph 12))`, and filters row 0 of the impulse matrix in place to c0 h(t) + c1 h(t - UI). The UI is bit_time over sample_interval samples, and a fraction of a sample is drawn straight between the two samples around it. The message names the code and both taps.
- `AMI_GetWave` filters the stimulus waveform with the same FIR. It keeps the input's last UI across calls, so the calls may end anywhere in a bit. Before the first call the input is taken as settled at its first sample.
- `AMI_Close` frees the model's memory.

The entry points have the IBIS 7 signatures and return 1, or 0 with a message when the code or the impulse matrix is refused. Aggressor rows are left as given, and `Max_Init_Aggressors` is 0.

## Parameter

`ami/mite_tx.ami` declares the reserved parameters (`Init_Returns_Impulse` and `GetWave_Exists` both True, `Max_Init_Aggressors` 0, `Ignore_Bits` 0) and one model-specific parameter.

| name | usage | type | range | default | meaning |
|---|---|---|---|---|---|
| deemph | In | Integer | 0 to 20 | 12 | tail units of 64 on the post tap |

## Build and load

```
make -C ami        # build/ami/mite_tx_ami.so and build/ami/ami_pulse
```

The library is built with -O2 -fPIC. It carries its own copy of the C++ runtime, so that a simulator with an older libstdc++ can load it, and `ami/mite_tx_ami.map` exports only the three AMI functions. An IBIS file names the library and `mite_tx.ami` in its `[Algorithmic Model]` keyword.

pyibis-ami loads it as below. The initializer's keyword arguments are stored without conversion to ctypes values, so we set the sample interval, bit time and response through its properties.

```python
from pyibisami.ami.model import AMIModel, AMIModelInitializer

init = AMIModelInitializer({"root_name": "mite_tx", "deemph": 12})
init.sample_interval = 0.5e-12
init.bit_time = 62.5e-12
init.channel_response = impulse        # V/s, one sample every sample_interval
model = AMIModel("build/ami/mite_tx_ami.so")
model.initialize(init)
equalized = model.initOut
```

## What the model leaves out

- The analog output (the pad's edge, its termination and capacitance, and the current I) belongs to the IBIS model of the buffer, not to the AMI model.
- The clock path's timing (branch offsets, duty error, random jitter and the supply ripple's edge shift) is not in the AMI model.
- The mux output's settling, which moves each data edge with the bits before it, is not in the AMI model either.
- The taps are the ideal unit counts. The switched currents measured at tt put 12.04 units on the post tap at code 12, and they stay within 0.27 units of the count at every code.

## Check against the transistors

`scripts/ami_check.py` runs the AMI model on the link model's own channel and compares its eye with the transistor lane's. `build/ami/ami_pulse` links `model/link.cpp` and `model/parameters.cpp`, reads the run's `model_params.txt` and writes the far-end step response of a unit pad current at the lane's termination code, from the code-0 pad step, every 0.5 ps over 40 ns. The script differentiates it into the impulse, passes that through `AMI_Init` at the lane's de-emphasis code and scales the result by the main and post tail currents of that code. It then superposes three periods of PRBS7 and measures the middle one with `mite_measure eye`, as the lane is measured. The codes come from the run's `training_trace.txt` unless they are given.

```
python scripts/ami_check.py RUN_FOLDER --eye-height-mv H --eye-width-ui W [--term-code T] [--deemph N] [--limit-pct P]
```

It prints `ami_eye_height_mv`, `ami_eye_width_ui`, `ami_height_error_pct` and `ami_width_error_pct`, and writes its step, wave and bits to `RUN_FOLDER/ami` unless `--work` names another folder.

We ran it at tt on the block benches of a lane run of the current tree (termination code 70, de-emphasis code 12, 8.197 mA of switched tail current). The transistor figures are those of the lane in the sign-off run of 08b8332, over 127 counted bits at code 12.

| figure | AMI model | transistors | apart |
|---|---|---|---|
| eye height | 168.21 mV | 143.23 mV | 17.4% |
| eye width | 0.928 UI | 0.792 UI | 17.2% |

Both are within 20%, but the AMI eye is the more open one. It has no jitter, no branch timing and no mux settling, and its PRBS7 is periodic, while the lane counts its bits after long zeros with the line still settling. The link model's noise-free eye at the same code, which carries the deterministic edges, is 159.0 mV and 0.840 UI. No other corner has been run.

## Tests

`tests/test_ami.py` loads the built library with pyibis-ami 10.1.0 (the PyPI package `pyibis-ami`) and builds nothing itself. It checks the following known answers.

- `AMI_Init` on a single-sample impulse and on a one-UI pulse through a first-order channel gives c0 h(t) + c1 h(t - UI) at codes 0, 12 and 20.
- A UI of 62.5 samples delays a ramp by exactly 62.5 samples.
- Without deemph the code is 12, and codes 21 and -1 are refused with the impulse left as given.
- `AMI_GetWave` on two periods of PRBS7 NRZ, three bits a call, equals the FIR applied in Python at codes 0, 12 and 20, and calls of any length give the same output as one call.
- `ami/mite_tx.ami` parses with pyibis-ami's parser without errors or warnings, and deemph is an In Integer Range from 0 to 20 with default 12.

A Python without pyibis-ami, or a library that is not built, fails every test with a message, and the latter names `make -C ami`.

```
make -C ami
/path/to/venv/bin/python -m unittest tests/test_ami.py
```
