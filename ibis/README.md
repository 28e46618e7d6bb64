# IBIS model of the transmitter

`mite_tx.ibs` describes the analog output of the transmitter slice, the pads padp and padn, for
channel and system simulators. Each pad is an open-drain current-mode driver at de-emphasis code
0 with its calibrated 50 ohm termination to vdd and its pad capacitance, and the two pads form
one differential output. The file is generated from transistor benches in ngspice and is not
edited by hand.

## What the model holds

| keyword | content |
|---|---|
| `[Component]` MITE_TX | pins padp and padn on model mite_tx, vdd and vss, no package (R_pkg, L_pkg and C_pkg are 0) |
| `[Diff Pin]` | padp with padn as its inverting pin, no delay between them |
| `Model_type` | Open_drain |
| `C_comp` | pad, termination and driver drains, from the pad's admittance at 8 GHz, mean of the two data states |
| `[Pulldown]` | the driver's switched current, driver on less driver off, against ground, -0.75 to 1.5 V in 46 points |
| `[POWER Clamp]` | the termination and the off driver, driver off, against vdd, on the same 46 voltages |
| `[Ramp]` | 20 to 80 % of the swing over its time into the 50 ohm fixture to 0.7 V |
| `[Rising Waveform]`, `[Falling Waveform]` | padn into 50 ohm to 0.7 V, 120 points over 800 ps, 1 ps apart from 20 to 119 ps |

We chose Open_drain with the termination and the off driver in `[POWER Clamp]`, because IBIS
keeps the clamp tables on in both states and through the edge, as the on-die termination is,
and the switched tail current is then the only part that the simulator turns on and off. A
`[Pullup]` that repeated the termination would be weighted down during the edge with the rest of
that table, so the pad would lose its back termination while it switches. With one switched
table, a single waveform into one fixture fixes the switching coefficient of each edge.

## How it is made

`scripts/write_ibis.py` runs three benches at each of three locked corners of
`signoff/mite.limits.toml`, one ngspice thread a run and the three corners at once.

- `benches/termination.sp` finds the termination code nearest 50 ohm at the corner.
- `benches/ibis_iv.sp` sweeps padn with an ideal source in both data states at code 0, with
  the bias block, both predrivers, the driver, both terminations at that code and both pads.
  padp keeps the fixture's 50 ohm to 0.7 V. The pulldown is the on sweep less the off sweep
  against ground, and the clamp is the off sweep with the pad at vdd less the table voltage.
  The same bench reads C_comp from an AC run.
- `benches/ibis_vt.sp` drives the predrivers with one CML edge on main and the same edge one UI
  later on post, with both pads on 50 ohm to 0.7 V. Each of its two runs starts from the
  operating point of its first state.

| column | corner | process | vdd | temperature | resistors and capacitors | termination code |
|---|---|---|---|---|---|---|
| typ | tt | tt | 0.70 V | 25 C | nominal | 71 |
| min | ss_hot | ss | 0.665 V | 125 C | 20 % high | 40 |
| max | ff_cold | ff | 0.735 V | -40 C | 20 % low | 99 |

The script checks that every edge lies inside the 1 ps part of the time points and that every
waveform starts and ends within 2 mV of the levels that the fixture sets on the I-V tables.

## Figures

From the run that wrote the present file.

| figure | typ | min | max |
|---|---|---|---|
| switched current with the pad at vdd | 8.14 mA | 7.47 mA | 8.55 mA |
| high level into the fixture | 0.700 V | 0.680 V | 0.718 V |
| low level into the fixture | 0.497 V | 0.495 V | 0.505 V |
| rise, 20 to 80 % | 9.7 ps | 12.2 ps | 8.6 ps |
| fall, 20 to 80 % | 8.3 ps | 11.4 ps | 6.4 ps |
| C_comp | 188.4 fF | 214.8 fF | 165.5 fF |
| of which the pad | 150 fF | 180 fF | 120 fF |

## Regenerating and checking

```
scripts/write_ibis.py                  # about 220 CPU s of ngspice, under 2 minutes
build/pyenv/bin/python -m unittest tests.test_ibis
```

The run folders are under `build/ibis/CORNER`. `tests/test_ibis.py` parses the file with the
IBIS parser of pyibis-ami 10.1.0 (the PyPI package `pyibis-ami`, which `make python` puts in
`build/pyenv`). It checks the component, pin and model names, the model type, the three columns
of every table, a pulldown that rises with the pad voltage from ground up, a falling clamp
table, about 8 mA of switched current, a termination within 8 % of 50 ohm, and waveforms that
start and end at the fixture's levels. The parser skips V-t tables, so the test reads those
itself. A Python without pyibis-ami fails every test with a message.

## What the model leaves out

- De-emphasis is not here. The post tap is the AMI model's (`ami/`), and these tables hold the
  driver at code 0, where all 64 tail units are on main.
- The pad has no ESD clamps in `circuits/pad.sp`, so the tables below ground and above vdd are
  the devices' own junctions and channels. Below -0.3 V the pulldown is not monotonic, since
  the driver's pair then conducts heavily in both data states and their difference shrinks.
- The package and the channel are not modelled, and the die's supply is ideal.
- The pad under test sees the other pad on the fixture, so the pull of the other pad's level
  on the shared tail is that of a matched load alone.
- The tables are pre-layout, from schematic transistors with estimated junctions.
