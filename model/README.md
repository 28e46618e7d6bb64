# Link model

The link model runs the Verilated logic (`rtl/mite_logic.sv`) on clk500 and drives an analog model of one lane with the codes that the logic finds. The driver is a differential current, stepped each bit with the pad step of the launch path bench, into the transimpedance from the pad current to the far-end differential voltage. That transimpedance holds the pad leg at the calibrated code (term_mid_ohm), 150 fF times cscale at each pad, the 30 mm line of `channel/rlgc.hpp` and the far end of 150 fF and 50 ohm per side. The line and the far end are not scaled by rscale or cscale.

```
make -C model                 # build/model/mite_model, logic_bench, test_model
make -C model test            # known-answer tests
make -C model logic           # the logic bench on tests/cases/logic
make -C model coverage        # the logic bench and the serializer test with line coverage
build/model/mite_model PARAMS [--trace FILE] [--bathtub FILE] [--bits N] [--deemph n] [--calibrate-only]
```

## Analog side

The impulse and step responses come from one inverse FFT of 262144 points at 0.5 ps, a 131 ns period and a 7.63 MHz frequency step. The edge is the differential pad voltage step of `benches/launch_path.sp` (the phase buffers, main mux, predrivers and the driver at code 0 into the reference load: the calibrated leg, the pad and a matched lossless line), from one UI before its crossing to 7.5 UI after it. The pad current that makes it is that step times the reference load's admittance over its DC value, and the lane's transimpedance carries it to the far end. Each bit sets the differential current i(k) = Imain b(k) - Ipost b(k-1), with b = +1 or -1 and the tail currents measured at code n, and every change of a tap's current adds one step response at its edge time.

The mux output does not settle within a UI, so an edge's time depends on the bits before it. The mux output for a step from settled -1 to settled +1 is -1 + 2 g(t), with t from that isolated step's crossing, g(t) = 0.5 + slope t before the crossing and min(0.5 + slope t, 1 - share exp(-t / tau)) after it; slope, share and tau are fitted to the launch path bench's mux output. Each main-tap edge moves to where the superposed mux output crosses zero, against an isolated step, and the post tap's edge at the next boundary moves as the edge of the bit it carries.

Bit k goes out on mux branch k mod 8. The launch path bench sends, after its long zeros, 00, eight ones, 01010101, 10101010 and 11, so that every branch makes one rising and one falling edge, and its 17 pad crossings are read. The model puts its own pad step down at each change of that pattern, moved by the data edge shifts above, and finds its own crossings. What is left, measured less modelled, is fitted by least squares to a constant, an offset for each branch (the eight summing to zero) and a duty error, by which the edge into a 1 comes later than the edge into a 0. Every main-tap edge of the lane then carries its branch's offset and half the duty error with the sign of its bit's change; the post tap's edge at boundary k carries the offset of branch k (its mux is opened by phase k) and the duty error of bit k - 1. The branches' own amplitudes (about 1 mV either way at the pad) are not in the model.

We use the following noise and jitter, and every model figure carries them:

- Random jitter of 0.5 ps rms on every bit boundary at the pad, from std::mt19937 with seed 1.
- Supply ripple of 20 mVpp as a sine at 670 MHz, the peak of the supply impedance, which moves every edge by the ripple times path_delay_ps_per_v: the shift of the launch path bench's pad crossings (phase buffers, mux, predrivers and driver) when its supply alone moves by 10 mV.

The far-end waveform is sampled every 0.5 ps and measured with `meas::measure_eye`, as the transistor lane is. A run sends 64 bits to settle the line, the counted bits (1270 unless `--bits` is given) and 16 more.

The statistical eye takes the pulse of one +1 symbol against -1 at the chosen code, with ISI from 8 UI before to 160 UI after the main cursor. For every phase on a 0.1 ps grid the ISI distribution is built from random neighbours, and the error probability is the chance that a 1 falls to 0 V or below. The jitter above, and the deterministic shift of every data edge of the run (branch offset, duty error and data edge shift, each edge with equal weight), are then applied as a shift of the sampling phase. So the pad jitter reaches the far end unfiltered, and the worst data edge meets the worst neighbours, both of which are pessimistic. The width is the longest run of phases below 1e-12, and `--bathtub FILE` writes the error rate at each phase, from the eye's centre, which `scripts/plot_bathtub.py` draws. The model also runs the chosen code with no random jitter and no ripple (the noise-free eye), and the lane bench stops if the width at 1e-12 exceeds it. There is no voltage noise in either eye.

Note that the line model's constant loss tangent is not causal, so about 0.4% of the step arrives ahead of the line delay. The skin effect's tail also leaves the step 0.1% below its final value at the end of the period.

## Logic and training

The model resets the logic, writes CTRL with enable and prbs_select, and runs to the data state. On each rising clk500 edge comp_out is the comparator's decision at the code in use. With the inputs in order it compares the replica node with the reference, swapped it compares the reference with the node, and the offset is added after the swap because it belongs to the latch. Each trial code of the two searches is printed as a calibration step with the reference it met.

The reference is not taken as settled. The divider rests at vdd while it is off, and the calibration bench measures its node before each comparator decision after enable in a transistor transient with the replica and comparator on it. The model reads those levels as reference_excess_mv_k0 to k39, the node above its settled level at decision k, and adds them to replica_ref_v. Decision k is read by the logic on the edge k + 2 after cal_enable rose, because on the die the logic samples the decision of the edge before. After decision 39 (80 ns) the reference is taken as settled.

The de-emphasis is then swept through DEEMPH from 0 to 20, and the code that the logic drives is read back from its thermometer output. The PRBS7 bits are taken from the logic once, and every code runs those same bits with the same jitter and ripple draws (seed 1), so that the codes differ by their taps alone; model_bits_checksum and the trace's bits line show which bits ran. The code with the largest model eye height is chosen, the lower code on a tie. The chosen code is written and run once more on the same bits for the printed figures, which therefore equal its sweep line.

| figure | meaning |
|---|---|
| term_code, cal_done, cal_fail, cal_timeout | calibration result read from the logic |
| deemph_code | chosen or given de-emphasis code |
| model_bits | bits simulated at the chosen code |
| model_eye_bits, model_errors | bits counted at the slicer, and its errors |
| model_eye_height_mv, model_eye_width_ui | far-end eye with the noise and jitter above |
| model_noise_free_height_mv, model_noise_free_width_ui | the same bits with no random jitter and no ripple |
| model_branch_offset_ps_b0 to b7, model_duty_error_ps, model_launch_fit_rms_ps | the branch timing fitted to the launch path bench, and what the fit leaves |
| model_data_edge_ps | earliest and latest deterministic main-tap edge of the run (branch, duty error and data edge) |
| model_path_delay_ps_per_v, model_ripple_edge_shift_pp_ps | the supply term |
| model_bits_checksum | the bits that every swept code ran |
| stat_eye_width_ui | statistical eye width at 1e-12, an estimate with the random jitter, ripple and deterministic edges printed in the line above it |

`--trace FILE` writes the search steps and the sweep, which `model/plot_trace.py TRACE PNG` draws. `--calibrate-only` stops after calibration, so tables with zero tail currents can be used.

## Parameter file

Lines are `name = number`, with `#` comments and blank lines. A missing file, a missing, repeated or unknown key and a line that does not parse stop the model with exit status 2 and a message that names the file, the line and the key.

| key | unit |
|---|---|
| vdd_v, rscale, cscale | V, ratio, ratio |
| i_main_ma_n0 to i_main_ma_n20, i_post_ma_n0 to i_post_ma_n20 (the switched current: the lane bench writes the tail currents times the share that switches between the pads in its code-0 driver transient) | mA |
| pad_current_edge_ps, path_delay_ps_per_v | ps, ps/V |
| mux_slope_per_ps, mux_slow_share, mux_slow_tau_ps (the mux output's settling above) | 1/ps, ratio, ps |
| pad_step_samples, pad_step_k0 onwards (the pad step above, 0 to 1, every 0.5 ps) | count, ratio |
| launch_bits, launch_bit_k0 onwards; launch_crossings, launch_crossing_ps_k0 onwards (the launch path bench's pattern and its pad crossings from the first) | count, 0 or 1; count, ps |
| term_mid_ohm_c0 to term_mid_ohm_c127 | ohm |
| replica_v_c0 to replica_v_c127, replica_ref_v | V |
| comparator_offset_mv | mV |
| reference_excess_mv_k0 to reference_excess_mv_k39 | mV |

`tests/cases/model/params_tt.txt` holds typed-in development figures at tt, not a bench run.

## Tests

`test_model` checks a step through a matched lossless line (25 ohm from pad current to far end after 190 ps), the transimpedance at DC, the pulse against an inverse FFT of 25 S21 of the pad, line and far pad between 50 ohm ports, the taps at codes 0 and 20 with their far-end levels, the statistical eye of ideal pulses with a post-cursor or a pre-cursor, with jitter alone and with ripple alone, the branch timing fit on crossings made from the model's own plus stated offsets and duty error, a stated duty error narrowing the noise-free width by itself, the sweep giving every code the same bits (the swept height of the chosen code equals the height of that code run alone), and missing and garbled parameter files.

`logic_bench` runs the Verilated logic with the model's comparator on the replica tables of `tests/cases/logic/replica_CORNER.txt`. It calibrates at every corner, with offsets of plus and minus 15 mV at both fast corners and 20 mV at ss_hot, and it runs calibrations that cannot succeed (reference open and shorted, comparator stuck low and high), each of which must end with cal_fail, TERM at 71 and the sequencer in data. It also checks TERM override, an override written during a calibration, a restart by start_cal, start_cal in bias wait and in driver-on, the DEEMPH clamp and the PRBS7 words. On a linear replica of 1 mV a code it checks known codes (searches 80 codes apart pass, 81 fail, codes next to either rail stand), and it writes TERM and DEEMPH in the cycle of a calibration's load and writes STATUS and the unused addresses, none of which may move a register. The logic is Verilated with its assertions, and any assertion error fails the run beside the failed cases.

The settling cases take each corner's divider settling from `tests/cases/logic/reference_settling.txt` as an exponential, the excess at the first decision falling with the fitted time constant. At every corner a calibration and a recalibration from data on that reference must land within one code of a calibration on a settled reference. At ss_hot and ff_hot a good calibration followed by one with the comparator stuck high must leave TERM at the good code with cal_fail set. It prints one line for each case, `clk500_cycles` (all cases together), `failures`, `cases` and `N passed, M failed`, and exits non-zero on a failure. Every wait for a sequencer state gives up after 1000 clk500 cycles, about twice the bias wait, time-out and driver settle, and fails its case with the state it waited for.

`make -C model coverage` builds the same bench in `build/model/coverage` with Verilator's line coverage (each Logic writes its own counts, which verilator_coverage merges), runs the serializer test Verilated beside it, and writes the annotated sources and a summary of lines and branches hit for sequencer, termcal, registers, prbs7 and serializer; `make test` runs it.
