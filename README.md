# MITE

MITE is a 16 GBd NRZ transmitter slice for chiplets on an organic package. It takes a 32-bit
word at 500 MHz and launches it, with two-tap de-emphasis by current steering, into a 30 mm
package stripline. The lane is clocked at eighth rate by eight phases of 2 GHz: an 8:1
current-mode multiplexer carries the data, an identical multiplexer one UI later carries the
inverted post-cursor, and two predrivers with active-inductor loads feed an open-drain driver
whose main and post tails split 8 mA in 64 units. A calibrated 50 ohm termination to the rail
sits at each pad, trimmed by a quarter-conductance replica and a clocked comparator. The logic
on clk500 brings the lane up, calibrates the termination and generates PRBS7, and a C++ link
model around the Verilated logic trains the lane and chooses its de-emphasis. The circuits are
hand-written SPICE on the ASAP7 LVT FinFET models at 0.7 V, the serializer is SystemVerilog
synthesised to the kit's cells, and the lane is simulated whole in ngspice. Every device
carries a layout estimate of its junction geometry, since the kit's cards have none.

This is a pre-layout design. Every figure below comes from schematic simulation or from the
project's own models, as each row says.

## Block diagram

```
words[31:0] 500 MHz --> logic (words or PRBS7) --> serializer 32:8 (kit cells, clk2g) --> d[7:0], two nibbles a 2 GHz cycle
phase[7:0] 2 GHz --> phase_buffer x8 --> ph[7:0] --+--> retimer x8 (bit k on ph k+4) --> q, qb
                     phase_buffer (clk2g)          |            |                        |
                                                   +--> mux8 main (ph k, ph k+5)   mux8 post (ph k+1, ph k+6)
                                                            |                        | outputs crossed
                                                       predriver main          predriver post
                                                            +------> driver <--------+  (enable from the sequencer)
                                                     64 tail units, n of them steered to post
termination x2 (to vdd, 7-bit code) --> padp, padn (150 fF each) --> 30 mm channel --> 50 ohm to 0.7 V, slicer
term_replica (quarter conductance) --> rref pin, 600 ohm to ground --> cal_comparator (against 3/4 vdd, swap) --> termcal
iref 100 uA --> bias --> tail gates, replica loops for the PMOS loads        decap 100 pF with 1.5 ohm
logic on clk500: registers, sequencer (reset, bias wait, calibration, driver on, data), termcal, PRBS7
serializer divider --> clk500 buffer --> clk500 pin (cal_comparator, host, logic's clock tree)
```

## Results

The table below is made by `scripts/results_table.py` from the sign-off run of 224ecee on this
machine's 8 cores (schematic transistors, the flow on the routed layout), and the same script
writes it into the datasheet
(`doc/datasheet.rst`) with the open items. `signoff/pending` holds every row and block not yet
met or built, with its figures.

<!-- results:begin -->
Figures from the sign-off run of 224ecee (a fresh clone on this machine's 8 cores; its fault stage failed on the planted circuit slip, replaced in 3425a2b), schematic transistor simulation in ngspice and the link model, as
the last column says. The worst corner is shown. A row marked not built stands in
`signoff/pending`.

| row | figure | worst | limit | corner | from |
|---|---|---|---|---|---|
| prbs_typical | PRBS7 through pads and channel, errors at the far-end slicer, transistors | 0 errors | at most 0 | tt | transistors |
| prbs_corners | PRBS7 through pads and channel, errors at the far-end slicer, transistors | 0 errors | at most 0 | every corner | transistors |
| prbs_bits | bits compared at the far-end slicer in one lane run, transistors | 127 bits | at least 127 | every corner | transistors |
| eye_height | far-end differential eye height at the chosen de-emphasis, transistors | 134 mV | at least 60 | ss_hot | transistors |
| eye_width | far-end differential eye width at the chosen de-emphasis, transistors | 0.784 UI | at least 0.55 | ss_hot | transistors |
| energy | energy per bit of the lane with its phase buffers, transistors | 0.645 pJ/bit | at most 2.4 | tt | transistors |
| ripple | die supply ripple while sending PRBS7 at 6 dB de-emphasis, transistors | 5.68 mVpp | at most 20 | ff_cold | transistors |
| launch_swing | launch swing at the pad into the bench load at 0 dB de-emphasis, transistors | 0.385 Vppd | at least 0.3 | ss_hot | transistors |
| deemphasis_range | largest de-emphasis at the pad, transistors | 7.97 dB | at least 6 | ss_hot | transistors |
| deemphasis_step | largest step between adjacent de-emphasis codes at the pad, transistors | 0.656 dB | at most 1.0 | ff_cold | transistors |
| deemphasis_monotonic | de-emphasis steps that do not increase, transistors | 0 steps | at most 0 | every corner | transistors |
| termination | worst termination error from 50 ohm after calibration, at the pad's high and low data levels and over the comparator seeds, transistors | 1.02 % | at most 8 | ss_hot | transistors |
| model_eye_height | model against transistors on far-end eye height | 15.8 % | at most 20 | ff_cold | model against transistors |
| model_eye_width | model against transistors on far-end eye width | 11.6 % | at most 20 | ff_hot | model against transistors |
| statistical_eye_width | estimated far-end eye width at 1e-12 from the model, with its stated random jitter and supply noise | 0.704 UI | at least 0.35 (stretch) | ss_hot | model, estimate |
| logic_bench | self-checking logic bench around the model | 0 failures | at most 0 | tt | logic on the model, Icarus |
| logic_cases | cases run by the logic bench, one of them a calibration that cannot succeed | 78 cases | at least 2 | tt | logic on the model, Icarus |
| logic_reset | output bits unknown after reset in Icarus | 0 bits | at most 0 | tt | logic on the model, Icarus |
| flow_setup | worst setup slack of the routed logic at the slow and fast corners with 5% derate | 0.006 ns | at least 0 | tt | routed logic, OpenROAD flow at its slow and fast libraries |
| flow_hold | worst hold slack of the routed logic at the slow and fast corners with 5% derate | 0.01 ns | at least 0 | tt | routed logic, OpenROAD flow at its slow and fast libraries |
| flow_routing | violations left after detailed routing of the logic | 0 violations | at most 0 | tt | routed logic, OpenROAD flow at its slow and fast libraries |
| predriver_load_rises | predriver load impedance at 10 GHz over DC, transistors | 1.06 ratio | at least 1.0 | ss_hot | transistors |
| pad_impedance | pad impedance with the driver on, both states, at the lowest level of a 7-bit run at code 0, from 50 ohm, transistors | 4.63 % | at most 8 | ss_hot | transistors |
| mux_settling | time constant of the mux output at its low level with every idle branch's data pointing low, from the -3 dB frequency of its impedance in an AC run of the mux loaded by its predriver and driver, transistors | 63.5 ps | at most 65 | ss_cold | transistors |
| tail_headroom | smallest Vds above Vdsat of every driver and predriver tail unit, every code and data state at DC, and of the mux tails at mid-bit in the mux transient, transistors | 49.4 mV | at least 30 | ss_hot | transistors |
| driver_current | total driver current at code 0 from the ideal 100 uA reference, error from 8 mA, transistors | 2.25 % | at most 5 | ff_hot | transistors |
| bias_wait | sequencer bias wait over the bias block's worst settling time from a supply ramp, transistors | 2.23 ratio | at least 2 | ss_hot | transistors |
| cal_wait | termcal's reference wait over the divider's settling from enable to a quarter of a code at the comparator, transistors | 3.16 ratio | at least 2 | ss_hot | transistors |
| mismatch_eye_width | eye width at the predriver output lost to mismatch on the phase buffers, main mux and main predriver, worst seed against nominal; the far-end eye row's 0.55 UI against the nominal far-end width of 0.800 UI at ss_hot in the sign-off run of commit 28dcedd (schematic transistors) leaves (0.800 - 0.55) x 62.5 ps = 15.6 ps, transistors | 4.09 ps | at most 15.6 | ss_cold | transistors |
| mismatch_retimer_setup | retimer setup margin beyond the d budget's latest change after clk2g at the serializer's clock pin, clk2g and the sampling phase from phase buffers, worst seed, bit group and captured bit, transistors | 76.6 ps | at least 0 | ss_hot | transistors |
| mismatch_retimer_hold | retimer hold margin ahead of the d budget's earliest change after clk2g at the serializer's clock pin, clk2g and the sampling phase from phase buffers, worst seed, bit group and captured bit, transistors | 112 ps | at least 0 | ff_hot | transistors |
| phase_spacing | largest departure of adjacent phase edges at the mux from 62.5 ps with no mismatch, transistors | 0.0814 ps | at most 2 | ss_hot | transistors |
| seed_deemphasis_range | de-emphasis at code 20, worst seed, the worse of the nominal pad transient plus each seed's change in the DC unit currents and, on the three worst seeds of that screen, the seed's own pad transient, transistors | 7.41 dB | at least 6 | ff_cold | transistors |
| seed_deemphasis_step | largest de-emphasis step over codes 0 to 20, worst seed, nominal pad transients plus each seed's DC change, moved onto the seed's own pad transients at codes 0 and 20 on the three worst seeds where that is worse, transistors | 0.839 dB | at most 1 | ff_cold | transistors |
| seed_deemphasis_monotonic | de-emphasis reversals over codes 0 to 20, worst seed, transistors | 0 steps | at most 0 | every corner | transistors |
| seed_launch_swing | launch swing at code 0, worst seed, the worse of the nominal pad swing times each seed's switched DC current over nominal and, on the three worst seeds of that screen, the seed's own pad transient, transistors | 0.362 Vppd | at least 0.3 | ss_hot | transistors |
| seed_termination | pad legs at the seeded replica's nearest code, high and low data levels, from 50 ohm, worst seed, transistors | 1.25 % | at most 8 | ss_hot | transistors |
| data_state_difference | difference of the two data states' pad currents in long runs at code 0, in % of the switched current, worst seed, transistors | 2.29 % | at most 5 | ss_hot | transistors |
| bias_pre_room | room of the predriver replica loop's output before its error grows by 2 mV, worst of nominal and seeds, transistors | 56.6 mV | at least 20 | ss_hot | transistors |
| bias_mux_room | room of the mux replica loop's output before its error grows by 2 mV, worst of nominal and seeds, transistors | 75.5 mV | at least 20 | ff_cold | transistors |
| cal_loop_termination | pad leg at the code that termcal found through d_cosim on the replica, divider and comparator with the nominal comparator, worst of the high and low data levels, from 50 ohm, transistors | 1.02 % | at most 8 | ss_hot | transistors |
| cal_loop_code | code found by the loop on transistors against the model's calibration at the same corner, nominal comparator | 1 codes | at most 2 | ss_cold, ff_cold | transistors |
| serializer_d_early | earliest d change after its own clk2g edge at the serializer's clock pin, every d change of the serializer bench, the netlist that the lane simulates with the routed d path's cells, transistors | 30.7 ps | at least 40 | ff_cold | transistors |
| serializer_d_late | latest d change after its own clk2g edge at the serializer's clock pin, every d change of the serializer bench, the netlist that the lane simulates with the routed d path's cells, transistors | 53.2 ps | at most 140 | ss_hot | transistors |
| flow_d_path_load | wire load that the netlist of the serializer bench and the lane puts on each d path net (rtl/serializer_budget.tcl) less the routed block's largest extracted net of the same kind, the smaller of the registers' clock net's and the data nets' room, routed layout | 0.105 fF | at least 0 | tt | routed logic, OpenROAD flow at its slow and fast libraries |

The lane at each corner, from the same run. Each lane run compares 127 bits after its
lead-in at the chosen code, then steps the de-emphasis code and compares 127 more in its
ripple window, so it shows the eye but proves no low error rate.
The model's eye carries its stated 0.5 ps rms random jitter and 20 mVpp supply ripple, and
its width at 1e-12 is an estimate under those assumptions and the run's deterministic edges.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| bits compared | 127 | 127 | 127 | 127 | 127 |
| bits simulated | 355 | 355 | 355 | 355 | 355 |
| lead-in (ns) | 4.9 | 4.9 | 4.9 | 4.9 | 4.9 |
| eye height (mV) | 139 | 144 | 134 | 138 | 134 |
| eye width (UI) | 0.776 | 0.8 | 0.784 | 0.752 | 0.76 |
| energy (pJ/bit) | 0.645 | 0.58 | 0.622 | 0.697 | 0.778 |
| de-emphasis code (model sweep) | 12 | 12 | 13 | 11 | 12 |
| termination code (logic on the model) | 70 | 43 | 39 | 100 | 99 |
| model eye height (mV) | 159 | 157 | 144 | 167 | 159 |
| model eye width (UI) | 0.84 | 0.816 | 0.832 | 0.848 | 0.872 |
| model eye width with no random jitter or ripple (UI) | 0.864 | 0.856 | 0.864 | 0.864 | 0.888 |
| model on the lane's bits and window: eye height (mV) | 153 | 151 | 139 | 160 | 153 |
| model on the lane's bits and window: eye width (UI) | 0.808 | 0.792 | 0.792 | 0.808 | 0.848 |
| model eye width at 1e-12, estimate (UI) | 0.726 | 0.725 | 0.704 | 0.733 | 0.754 |
| bits run by the model at the chosen code | 1350 | 1350 | 1350 | 1350 | 1350 |
| CPU s a simulated bit | 2.76 | 2.81 | 2.57 | 5.53 | 2.78 |
| ripple window: lowest code reaching 6 dB at the pad | 17 | 17 | 17 | 16 | 17 |
| ripple window: die supply ripple (mVpp) | 5.03 | 4.84 | 4.15 | 5.68 | 5.6 |
| ripple window: errors in its 127 bits | 0 | 0 | 0 | 0 | 0 |
| ripple window: eye height (mV) | 138 | 139 | 136 | 145 | 139 |
| ripple window: eye width (UI) | 0.848 | 0.888 | 0.872 | 0.808 | 0.84 |
<!-- results:end -->

In that run the spec stage took 2,206 s and the faults 554 s on eight cores, 46 minutes of
sign-off. The benches used 15,254 CPU seconds of ngspice, 1,367,216 transient timepoints and
6,123,795 Newton iterations (lane 6,801 CPU s, mismatch_timing 3,274, launch 1,826,
mismatch_driver 1,614, calibration 970, cal_loop 530, mismatch_bias 240), and the flow took
367 CPU s on four threads. The lane at ff_cold stopped at the 2 ps step ("timestep too small"
on the word input w0) and was run again at 1 ps, which made it 2,168 CPU s against 1,070 to
1,229 at the other corners. The spec stage ended OPEN with serializer_d_early, which stands in
`signoff/pending`, as its one open row. The faults stage caught three of the four faults: the
planted circuit slip of that commit, the predriver loop's balance resistor written 20k, no
longer fails the room row, so the planted slip is now the resistor written 2k (design notes,
the planted circuit fault no longer caught).

## Set-up

The machine needs ngspice (45, with OSDI and the d_cosim library for Icarus, ivlng), Yosys, Icarus Verilog, Verilator (5.x), g++, make
and Python 3.11 or newer, the ASAP7 kit under `$PDK_ROOT`, the kit's stock OpenROAD flow
under `$FLOW_HOME` (the serializer's synthesis reads the Liberty files of
`$FLOW_HOME/platforms/asap7/lib/NLDM`, which the kit itself does not ship), and the sign-off
command `signoff`. `make` puts pyibis-ami 10.1.0, which the AMI model's test and the lane
bench's AMI check load, into a venv of its own under `build/pyenv` from the package registry.
The plots alone need numpy and matplotlib. Two commands do the rest:

```
make lane      # builds everything, trains the lane on the model and runs it on transistors at tt
make test      # builds everything and runs the project's tests
```

`make lane CORNER=ss_cold` runs another corner of the locked five (tt, ss_cold, ss_hot,
ff_cold, ff_hot), and `make launch`, `make calibration`, `make cal-loop` and `make logic` run
the other benches. The lane bench first runs the block benches that the model needs, then the
logic on the model, then one transistor run of the whole lane, which prints its progress in
simulated nanoseconds and names its run folder. That run sends 127 counted bits at the model's
de-emphasis code, then steps the code lines to the lowest code whose pad de-emphasis reaches
6 dB and, after 1 ns, sends 127 more bits for the supply ripple. Figures named `model_` or
`stat_`, the de-emphasis code of the model's sweep and the termination code found by the logic
on the model come from the link model; every other figure is schematic transistor simulation at
the named corner. The seeded benches run as `scripts/mite_bench mismatch_timing --corner tt`
(likewise mismatch_bias and mismatch_driver).

## Sign-off

`signoff run signoff/mite.toml` runs the project's benches at every corner and holds each
figure to the locked limits of the specification. The configuration includes the locked
limits, lists the leaf blocks as cells and runs eight command benches through
`scripts/mite_bench`, and the flow:

| bench | what it runs at each corner | figures |
|---|---|---|
| launch | termination sweep, the driver's operating points and current at every code, the predrivers and driver into the reference load at every de-emphasis code, the mux transient, the pad impedance with the driver on, and the predriver's load impedance | launch_swing_vppd, deemph_max_db, deemph_step_max_db, deemph_reversals, tail_margin_mv, driver_current_error_pct, pad_impedance_error_pct, pre_zload_ratio_10g, and every tail's transient minimum |
| calibration | the replica against its code, the termination at the pad's high and low levels, the divider's settling from enable, the comparator over 16 mismatch seeds, the logic on the model calibrating with each seed's offset and the measured settling, the bias block's start-up, and the logic's waits measured by the Icarus logic bench | term_error_pct, cal_wait_ratio, bias_wait_ratio |
| cal_loop | termcal through d_cosim (Icarus) on the transistor replica, divider and comparator with the 600 ohm reference, from cal_enable low, nominal comparator, and the model's calibration at the same corner | cal_loop_term_error_pct, cal_loop_code_error |
| lane | the block benches that the model needs (the launch path twice, the second with vdd 10 mV up), the logic on the model for both codes, then one transistor run of the whole lane with PRBS7 through the channel: 127 counted bits at the model's code, then 127 at the lowest code reaching 6 dB at the pad; the model once more on the lane's own bits and window, and the AMI model on the model's channel | lane_bits, lane_errors, eye_height_mv, eye_width_ui, energy_pj_per_bit, model_height_error_pct, model_width_error_pct (the model on the lane's bits and window against the transistors), stat_eye_width_ui, supply_ripple_mvpp, and ami_height_error_pct and ami_width_error_pct, printed |
| mismatch_timing | the serializer's clock-to-d against the d budget (the rows serializer_d_early and serializer_d_late), the phase buffers, main mux and main predriver over a few UI, and the retimer's setup and hold with d at the budget's two ends and clk2g and the sampling phase from phase buffers, nominal and over 16 seeds | serializer_d_earliest_ps, serializer_d_latest_ps, pre_eye_width_lost_ps, rt_setup_margin_ps, rt_hold_margin_ps, phase_spacing_error_nominal_ps |
| mismatch_driver | the driver's currents at every code and data state in one DC sweep, the termination legs and the replica, nominal and over 16 seeds, with nominal pad transients at codes 0, 16 and 20 and the seeds' own pad transients at codes 0 and 20 on the three worst seeds | seed_deemph_max_db, seed_deemph_step_db, seed_deemph_reversals, seed_launch_swing_vppd, seed_term_error_pct, seed_data_state_difference_pct, and seed_driver_current_error_pct, printed |
| mismatch_bias | the bias block's replica loops, nominal and over 16 seeds | bias_pre_room_mv, bias_mux_room_mv, bias_pre_error_mv, bias_mux_error_mv |
| logic | once: the logic bench around the model, the Icarus logic bench and the Icarus reset test, failing on any assertion error line | failures, cases, reset_unknown_bits, and the measured waits for information |
| flow | once: `flow/run_flow`, the logic and the serializer through the kit's stock OpenROAD flow, timed after routing at its slow and fast library corners with a 5% derate, with the d path's extracted wire capacitance | setup_slack_ns, hold_slack_ns, route_violations, d_path_load_room_ff |

Mismatch is a threshold offset of 10 mV sigma drawn for every device instance over the fixed
seeds 1 to 16, so a device written as parallel instances averages its draws. The seeded
figures are the worst seed's, and each bench prints which seed that was.

The project adds rows of its own: predriver_load_rises (the predriver load impedance rises to
10 GHz), pad_impedance (the pad with the driver on within 8% of 50 ohm), tail_headroom (every
driver and predriver tail unit, and the mux tails at mid-bit, at least 30 mV above Vdsat),
driver_current (the driver's total current at code 0 from the ideal 100 uA within 5% of 8 mA),
bias_wait (the sequencer's bias wait at least twice the bias block's worst settling time),
cal_wait (termcal's reference wait at least twice the divider's settling to a quarter of a
code), cal_loop_termination and cal_loop_code (the loop closed on transistors within 8% of
50 ohm and within 2 codes of the model's calibration), the seeded rows of the timing path (eye
width lost at the predriver output against the room that the eye row leaves at the slow
corners, and the retimer's setup and hold), of the bias loops (at least 20 mV of room at each
loop's output) and of the driver (de-emphasis range, step and monotonicity, launch swing and
termination to the specification's limits on the worst seed, and data_state_difference, the two
data states' pad currents at code 0 within 5% of the switched current), phase_spacing,
serializer_d_early and serializer_d_late (the serializer's d on transistors inside the d budget
at every corner), and flow_d_path_load (the serializer netlist's wire loads on the d path at or
above the routed block's extracted ones).
Four faults are planted in copies of the project: fault_logic (the swapped search reads the
comparator without inverting it, caught by the logic bench), fault_circuit_model (the
replica's base leg copied without its factor of four, caught by the termination row through the
model's calibration), fault_circuit (the predriver loop's balance resistor written 2k
instead of 200k, caught by the room row of the bias loops) and fault_layout (the serializer's
outputs budgeted on clk500 with the logic's outputs in the flow's constraints, caught by
flow_setup).

Only a run whose last line is SIGNOFF PASS is signed off. While rows are open the run ends
SIGNOFF OPEN, and `signoff/pending` lists every open row and every part not yet built, each
with its reason. `.ci/run` runs the tests and the whole sign-off on every landing.

Longer sweeps are make targets whose results are recorded under `doc/`, failures too:
`make step-check` (the lane's maximum time step against a 1 ps run at every corner,
`doc/lane_step.rst`), `scripts/driver_step.py` (the pad transient's 1 ps step against 0.5 ps,
`doc/driver_step.rst`), `make crossed` (each block's shortest bench at the crossed corners,
`doc/crossed_corners.rst`) and `make wire-loads` (the lane with the mux output and predriver
wire loads doubled, `doc/wire_loads.rst`). `make mismatch-driver` runs the seeded driver bench
at every corner outside sign-off, and `doc/mismatch_driver.rst` holds its method and a record
of its figures.

## Logic

`rtl/mite_logic.sv` holds the register block, the sequencer, termcal and the PRBS7 generator on
clk500, beside the serializer on clk2g. The register port is synchronous (addr[3:0],
wdata[7:0], we, rdata[7:0]).

| address | register | fields |
|---|---|---|
| 0 | CTRL | [0] enable, [1] prbs_select, [2] start_cal (clears itself) |
| 1 | DEEMPH | [4:0] n, a write above 20 stores 20 |
| 2 | TERM | [6:0] code (reset 71, the typical code), [7] override |
| 3 | STATUS | [2:0] state (0 reset, 1 bias wait, 2 calibration, 3 driver on, 4 data), [3] cal_done, [4] cal_fail, [5] timeout |

With CTRL.enable set the sequencer waits 256 cycles (512 ns) for the bias loops, calibrates
(90 cycles), turns the driver on for 16 cycles and enters data. The reference divider rests at
vdd while it is off and is switched on with cal_enable, so termcal holds its first trial code
for a wait of 32 cycles and a settle of 4, and the comparator takes the first decision that
termcal uses 36 cycles (72 ns) after cal_enable rises. It does so on every entry, because a
recalibration by start_cal comes straight from data with no bias wait. termcal then runs two
7-bit searches, the second with the comparator inputs swapped, and loads the mean of the two
taken half a code up and rounded. The calibration time-out is twice the wait and both searches
together (176 cycles), so only a hung calibration trips it.

A search that ends at 0 or 127, two searches more than 80 codes apart, or a time-out sets
cal_fail. TERM then keeps the code of the last calibration that passed since reset. The reset
code is loaded only when none has passed. Every entry to calibration clears cal_done, cal_fail
and timeout, so STATUS always describes the latest calibration.

A start_cal written in bias wait or during a calibration is served by the calibration that
follows or runs, and one written in driver-on is held until data and then runs. A TERM override
written during a calibration stands: the calibration runs to its end and STATUS gives its
verdict, but its code is not loaded, and under an override start_cal is ignored.

The Icarus logic bench (`make -C rtl logic-test`) measures the waits in cycles from the logic's
own outputs: the bias wait from STATUS entering bias wait to the first enable, the reference
wait from cal_enable to the comparator decision before the first move of the trial code, the
driver settle from driver_enable to data, and the time-out of a termcal hung by a force on its
finished output. It checks each against the logic's parameters and prints the smallest as
`bias_wait_cycles`, `reference_wait_cycles`, `driver_settle_cycles` and `cal_timeout_cycles`.
The calibration bench runs it itself, and the project rows bias_wait and cal_wait take those
counts, so a wait cut in its comparison or its parameter moves the row. Both Icarus benches and
the Verilated logic bench fail on any assertion error line, since vvp exits 0 after one.

One pin, rst_n, resets both clock domains. It is taken at once and released through a two-flop
synchroniser on each clock, first on clk2g for the serializer and its divider, then on clk500
for the rest, so the divider runs before the logic lets go. clk500 is stopped while rst_n is
low, so driver_enable and cal_enable are cleared by the reset itself and the driver and the
replica turn off at once. The serializer loads its first word on the sixth rising edge of clk2g
after release, and a bench changes its words on the rising edges of the serializer's own clk500.

## Flow

`flow/run_flow` takes `flow/mite_digital.sv` (the logic on clk500 feeding the serializer on
clk2g) through the stock ASAP7 flow in `$FLOW_HOME` on four threads, in `build/flow/`.
Synthesis maps at the slow corner, and the later stages repair against the slow and fast
corners together. The constraints (`flow/mite_digital.sdc`) give clk2g at 500 ps, clk500 as a
divide-by-4 clock on the serializer's clk500 port buffer, a 5% derate and the port budgets
against the clock that launches each port. The routed layout is then timed one corner at a
time with its extracted parasitics, and the worst slack of the two corners is printed. The
flow's `make lvs` is not used.

| port | direction | function |
|---|---|---|
| clk2g | in | serializer clock, 2 GHz, from the phase buffer of phase 0 |
| rst_n | in | reset of both clock domains, taken at once, released through a synchroniser on each |
| addr[3:0], wdata[7:0], we | in | register port, from the host on clk500 |
| rdata[7:0] | out | register port, to the host on clk500 |
| words_in[31:0] | in | data word from the host on clk500 |
| d[7:0] | out | serializer bits to the retimers |
| driver_enable, deemph_code[19:0] | out | driver enable and post-tap thermometer code |
| term_code[6:0], cal_enable, comp_swap | out | termination code and calibration controls |
| comp_out | in | calibration comparator decision |
| clk500 | out | clk2g divided by four through a fixed buffer, the clock of the comparator and the host |

The serializer's d pins have one interface budget, kept in `rtl/serializer_budget.tcl` and read
by the constraints and the retimer bench: every d bit changes no earlier than 40 ps and no
later than 140 ps after its own clk2g edge at the block's clock pin (rising for d[3:0], falling
for d[7:4]). The d ports are constrained to it against the clk2g pin, not against a register's
clock. The d path is written in kit cells in `rtl/serializer.sv`, so the routed block and the
netlist that the lane simulates carry the same one: the eight d registers on the clk2g pin's
own net, ahead of the tree, and a BUFx3 on each d port. The flow keeps these cells and nets
from repair, lifts the registers off the pin while the tree is built and checks every
connection after it. The same budget file holds the wire loads that the serializer's netlist
puts on the d path's nets (3.0 fF on the registers' clock net, 0.3 fF on each register output
and d port), and `run_flow` prints each routed net's extracted capacitance and the room left
(row flow_d_path_load). rst_n must reach both flops of the two reset synchronisers within one
clk2g period and has no hold check. comp_out, the
host's inputs and rdata are timed against the clock at the clk500 port. `run_flow` prints each
d group's earliest and latest change after the pin at both corners and comp_out's hold slack at
the fast corner.

| corner | d[3:0] (ps) | d[7:4] (ps) |
|---|---|---|
| slow | 93.2 to 109.2 | 95.1 to 114.4 |
| fast | 50.2 to 57.1 | 51.7 to 59.0 |

These are from the flow run of b73fcac on this machine (routed layout, 5% derate). Setup slack
is 6.0 ps (d at the slow corner), the hold slack 10.0 ps (d at the fast corner) and comp_out's
25.1 ps at the fast corner, and the largest routed d path nets are 2.615 fF on the registers'
clock net and 0.195 fF on the data nets. The flow's fast library (0.77 V, 0 C) is slower than
the kit's schematic at ff_cold, where the same path changes d 30.7 ps after the pin, before
the budget's early edge (serializer bench, schematic transistors; row serializer_d_early, in
`signoff/pending`). OpenSTA starts the port's edge after the clock input's driving cell, so
the printed changes count from the nearest load of the clk2g net.

## Link model

`model/` is C++17 around the Verilated logic. It reads a parameter file that the lane bench
writes from its own block benches at the same corner: the main and post tail currents at every
code, the pad step and mux settling of the launch path (phase buffers, mux, predrivers and the
driver at code 0 into the reference load), that path's pad crossings and their shift with vdd,
the termination against its code, the replica against its code and the comparator offset. The
logic calibrates the termination on the replica table, and the model then sweeps the
de-emphasis code through the register port, every code on the same bits and the same jitter
draws. It drives the pad current bit by bit through the transimpedance from pad current to
far-end voltage (termination, both pads, the analytic line of `channel/rlgc.hpp` and the
far-end load), with each edge moved by its mux branch's offset, the duty error and the mux
output's settling as the launch path shows them, and reads the eye with the measurement
library. It states its noise and jitter: 20 mVpp of supply ripple times the launch path's
delay against vdd, and 0.5 ps rms of random jitter from a fixed seed. Its statistical eye
width at 1e-12 is an estimate under those assumptions and the run's deterministic edges, with
no voltage noise, not a measured error rate. The lane bench compares the model with the
transistors on the lane's own bits and counted window.

![training trace](doc/training_trace.png)

## Layout

| path | contents |
|---|---|
| `circuits/` | one subcircuit a block, and the lane top `mite_tx.sp`; `behavioural/` holds the stand-ins the lane was first closed with |
| `benches/` | ngspice decks for each block and the lane |
| `rtl/` | the logic and the serializer, with their Icarus benches |
| `synth/` | the serializer's synthesis to a kit-cell SPICE netlist |
| `model/` | the link model, its tests and the logic bench around it |
| `ami/` | the AMI model of the de-emphasis, its .ami file and the far-end step tool of its check |
| `ibis/` | the IBIS model of the pads, written by `scripts/write_ibis.py` (`make ibis`) from transistor benches at tt, ss_hot and ff_cold |
| `channel/` | the package line: analytic model, ladder generator, generated ladder and its test |
| `meas/` | measurement library and `mite_measure` (eye, errors, energy, ripple, pattern figures) |
| `flow/` | the logic's OpenROAD flow script, its configuration and constraints |
| `scripts/` | `mite_bench` (sign-off benches), `run_deck` (one deck at one corner), `cal_tables.py` (replica tables for the logic bench), `mismatch.py` |
| `signoff/` | configuration, the copied lock and the pending list |
| `tests/` | test inputs (`cases/`), planted faults (`faults/`) and the start-up script's tests |
| `doc/` | design review table, design notes and plots |

## Channel

The channel is our own model of a 30 mm package stripline, two uncoupled 50 ohm lines for the
odd mode. Per metre it has Rdc = 60 ohm, a skin term (1+j) 0.0348 sqrt(f) ohm, an external L
of 316.7 nH, C = 126.7 pF and a loss tangent of 0.01, which gives 190 ps of lossless delay and
8.0 dB of loss at 8 GHz, almost all in the conductor. The analytic line is in
`channel/rlgc.hpp`. The SPICE view `channel/channel.sp` is written by `channel/gen_channel.cpp`:
60 pi sections, each with three R-L skin branches in series and one R-C dielectric branch in
shunt, not scaled by rscale or cscale. `make -C channel test` compares the ladder with the
line in ngspice: |S21| lies within 0.245 dB from 10 MHz to 20 GHz, the loss at 8 GHz is
7.97 dB, and the 62.5 ps pulse response matches an inverse DFT of the analytic S21 to 0.4% in
peak, 1.6 ps in peak time and 0.2% in area. No compliance with any standard is claimed.

![channel loss](doc/channel_loss.png)

## Eye

The far-end eyes at tt and at ss_hot, the slow corner with the smaller eye, in the sign-off run
of commit 4a4b2a3, drawn by `scripts/plot_eye.py` from that run's lane waveforms (schematic
transistors, 127 compared bits, the model's de-emphasis codes 12 and 13 and the logic's
termination codes 70 and 39):

![far-end eye at tt](doc/eye_tt.png)

![far-end eye at ss_hot](doc/eye_ss_hot.png)

The bathtub of the link model's statistical eye at ss_hot from the lane bench of the same run,
drawn by `scripts/plot_bathtub.py`. It is a model estimate with 0.5 ps rms of random jitter,
20 mVpp of supply ripple through the launch path's delay against vdd (0.86 ps peak to peak),
the run's 685 deterministic data edges and no voltage noise:

![bathtub at ss_hot](doc/bathtub.png)
