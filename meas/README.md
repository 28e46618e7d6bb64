# Measurement library

The eye, energy, ripple and transmitter pattern figures are computed by one C++17 library, `libmite_meas.a`. The lane benches reach it through the command-line tool `mite_measure`, and the model links it directly, so both read their figures with the same code. Waveforms come from ngspice `wrdata` with `wr_singlescale` and `wr_vecnames` set, and they are read between samples by linear interpolation.

```
make -C meas          # build/meas/libmite_meas.a, mite_measure, test_meas
make -C meas test     # runs test_meas on tests/cases/meas
```

## Input files

A waveform file must have a header line whose first column is `time`, rows with one number for each column, and time that never steps back. Column names match without regard to case, and `i(vname)` also finds `vname#branch`. A missing or empty file, a header of numbers or with a repeated column, a short or long row, a token that is not a finite number, time stepping back, or a missing column is an error. The tool then exits with status 2 and names the file and the problem. A sent-bits file holds the characters 0 and 1. White space is ignored and any other character is an error.

## Eye

Sample k of the counted window is taken at t0 + k UI + phase, for k = 0 to N-1 and phase on a 0.5 ps grid over one UI. It is compared with sent bit k + L, where L is the latency.

- We search every L from 0 to the smaller of `--max-latency` (64 by default) and the sent length less N, at every phase. The pair with the fewest sign errors wins. Among equal counts we take the longest run of neighbouring phases and its middle, and on a tie the smaller latency.
- The eye is then read over one UI centred on that phase. A phase more than half a UI from the centre belongs to the neighbouring bit, so its latency is one more or one less. An open eye that spans phase 0 is therefore measured whole.
- Height is the smallest sample of a 1 less the largest sample of a 0, at the phase that maximises it. It is negative when the eye is closed.
- Width is the longest run of phases, counted circularly, at which every 1 is above 0 V and every 0 below, times the step, in UI.
- The slicer samples at the middle of that run (or at the search's centre when the run is empty). It counts errors over all N bits, and it reports its phase in [0, UI) and its latency.
- A window that the waveform does not cover, a sent stream shorter than N or missing a bit that the window needs, counted bits without both a 1 and a 0, or a UI that is not a whole number of steps is an error. No figure is reported from fewer bits.

When the sent file starts at the first bit of the run, L is about (t0 less the far-end arrival of that bit) / UI. `--max-latency` must be raised when t0 lies more than 64 UI after it.

## Energy and ripple

ngspice reports a voltage source's current flowing into its + terminal, so a supply that delivers power reads negative. The tool integrates V (-i) over [t0, t1] by trapezoids on the raw samples, with both ends interpolated, sums the branches and divides by the bit count. It also reports each branch's mean delivered current. A branch that absorbs power (positive i) lowers the total.

Ripple is the highest less the lowest value over [t0, t1], including both interpolated ends.

## Transmitter pattern

The pattern is eight ones then eight zeros, and `--first` is the start of a first 1 after settling. Bit j is read at first + (j + 0.5) UI. The mid-level is the mean of the eighth 1 and the eighth 0.

- Launch swing is the eighth 1 less the eighth 0, in Vppd.
- The de-emphasis of the ones is 20 log10((first 1 less mid) / (eighth 1 less mid)), and that of the zeros is 20 log10((mid less first 0) / (mid less eighth 0)). The smaller of the two is reported.
- Levels that are not ordered like the pattern (swapped pair, wrong start) are an error.

The de-emphasis summary over codes 0 to 20 gives the largest value, the largest step magnitude between adjacent codes, and the count of steps that do not increase.

## Tool

| subcommand | arguments | figures |
|---|---|---|
| eye | FILE --pos COL --neg COL --ui T --t0 T --bits N --sent BITS [--step T] [--max-latency N] | lane_bits, lane_errors, eye_height_mv, eye_width_ui, slicer_phase_ps, latency_ui |
| energy | FILE --t0 T --t1 T --bits N --branch ICOL:VOLTS_OR_VCOL ... | energy_pj_per_bit, current_ma_NAME for each branch |
| ripple | FILE --node COL --t0 T --t1 T | supply_ripple_mvpp |
| pattern | FILE --pos COL --neg COL --ui T --first T | launch_swing_vppd, deemph_db |
| deemph-summary | DB0 ... DB20 | deemph_max_db, deemph_step_max_db, deemph_reversals |

Figures are printed as `name = number`. The branch name is the current column in lower case with `i(...)` or `#branch` removed and any other character than a letter, digit or underscore replaced by `_`, so `i(vdd_pkg)` gives `current_ma_vdd_pkg`. Any error exits with status 2 and prints no figure.

## Tests

`test_meas` prints one line for each case and then `N passed, M failed`, and it exits non-zero when a case fails. The eye cases are ideal NRZ of PRBS7 with linear edges, an offset, or shifted rising or falling edges, each with a height, width, phase and latency that follow from the edges. They include eyes spanning phase 0 and phase UI, inverted data, one flipped bit, weak bits in both orders, and a weak bit outside the window. The other cases cover constant and ramped supply currents of both signs with branches in both orders, a sine and a ramp for ripple, and the pattern with either half emphasised more. The tool cases run on the small files in `tests/cases/meas/`, including a real ngspice `wrdata` file and every garbled input, and they check exit status and figures.
