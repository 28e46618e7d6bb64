MITE transmitter slice
======================

MITE is a 16 GBd NRZ transmitter slice for chiplets on an organic package. It takes a 32-bit
word at 500 MHz, serializes it on eight phases of 2 GHz and launches it, with two-tap
de-emphasis by current steering, from an open-drain driver with a calibrated 50 ohm termination
to the rail at each pad into a 30 mm package line. The logic brings the lane up, calibrates the
termination against a quarter-conductance replica and generates PRBS7. The design is on the
ASAP7 LVT FinFET models at 0.7 V and has no layout yet, so every figure comes from schematic
transistors or from the project's link model, as each row says.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - tt
     - 0.700
     - 25
     - nominal
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 20% high
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 20% high
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 20% low
   * - ff_hot
     - ff
     - 0.735
     - 125
     - 20% low

The far end of the line is 50 ohm per side to 0.7 V with 150 fF of pad capacitance. The bias
takes a reference current of 100 uA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - w0 to w31
     - in
     - data word, captured on clk500
   * - phase0 to phase7
     - in
     - eight phases of 2 GHz, phase k rising k UI after phase 0
   * - rst_n
     - in
     - reset of the logic and the serializer, active low, taken at once and released through a
       synchroniser on each clock
   * - iref
     - in
     - bias reference current, 100 uA
   * - rref
     - out
     - replica node, to a 600 ohm resistor to ground off the die
   * - padp, padn
     - out
     - differential line output
   * - clk500
     - out
     - word clock, clk2g divided by four through a fixed buffer; it clocks the calibration
       comparator, and the host takes the words and the register port on it
   * - vdd, vss
     - supply
     - 0.7 V

The logic reaches its registers through a synchronous port (addr[3:0], wdata[7:0], we and
rdata[7:0]) on clk500. The host's inputs, its words and rdata are timed against clk500 at the
pin, where the logic's own registers run about 80 ps later at the flow's fast corner.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - fields
   * - 0
     - CTRL
     - [0] enable, [1] prbs_select, [2] start_cal (clears itself)
   * - 1
     - DEEMPH
     - [4:0] n, post tap n of 64 units; a write above 20 stores 20
   * - 2
     - TERM
     - [6:0] termination code (reset 71), [7] override
   * - 3
     - STATUS
     - [2:0] state (0 reset, 1 bias wait, 2 calibration, 3 driver on, 4 data), [3] cal_done,
       [4] cal_fail, [5] timeout

With CTRL.enable set the sequencer waits 512 ns for the bias, calibrates the termination in
two binary searches (the second with the comparator inputs swapped), turns the driver on and
enters data. The link model chooses DEEMPH by sweeping every code over the same bits.

Serializer timing
-----------------

Every d bit must change 40 to 140 ps after its own clk2g edge at the serializer's clock pin
(rising for d[3:0], falling for d[7:4]), and the retimers' margins are measured with d at those
two ends. The serializer's d registers are clocked from the pin's own net with a BUFx3 on each
d port, and on transistors d changes as below after the pin (serializer bench on b73fcac,
kit-cell schematic transistors with the routed d path's wire loads).

.. list-table::
   :header-rows: 1

   * - corner
     - earliest (ps)
     - latest (ps)
   * - tt
     - 38.2
     - 40.4
   * - ss_cold
     - 43.8
     - 46.8
   * - ss_hot
     - 49.0
     - 53.2
   * - ff_cold
     - 30.7
     - 32.0
   * - ff_hot
     - 34.9
     - 36.5

At tt, ff_cold and ff_hot d changes before the early edge, which stands as an open item
(serializer_d_early). The routed block, timed in the flow's slow library (0.63 V, 100 C),
changes d at most 114.4 ps after the pin.

Results
-------

The tables below are written by ``scripts/results_table.py`` from a sign-off run's values and
lane logs, and the run is named in their first line.

.. results:begin

Figures from the sign-off run of 224ecee (a fresh clone on this machine's 8 cores; its fault stage failed on the planted circuit slip, replaced in 3425a2b), schematic transistor simulation in ngspice and the link model, as
the last column says. The worst corner is shown. A row marked not built stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - worst
     - limit
     - corner
     - from
   * - prbs_typical
     - PRBS7 through pads and channel, errors at the far-end slicer, transistors
     - 0 errors
     - at most 0
     - tt
     - transistors
   * - prbs_corners
     - PRBS7 through pads and channel, errors at the far-end slicer, transistors
     - 0 errors
     - at most 0
     - every corner
     - transistors
   * - prbs_bits
     - bits compared at the far-end slicer in one lane run, transistors
     - 127 bits
     - at least 127
     - every corner
     - transistors
   * - eye_height
     - far-end differential eye height at the chosen de-emphasis, transistors
     - 134 mV
     - at least 60
     - ss_hot
     - transistors
   * - eye_width
     - far-end differential eye width at the chosen de-emphasis, transistors
     - 0.784 UI
     - at least 0.55
     - ss_hot
     - transistors
   * - energy
     - energy per bit of the lane with its phase buffers, transistors
     - 0.645 pJ/bit
     - at most 2.4
     - tt
     - transistors
   * - ripple
     - die supply ripple while sending PRBS7 at 6 dB de-emphasis, transistors
     - 5.68 mVpp
     - at most 20
     - ff_cold
     - transistors
   * - launch_swing
     - launch swing at the pad into the bench load at 0 dB de-emphasis, transistors
     - 0.385 Vppd
     - at least 0.3
     - ss_hot
     - transistors
   * - deemphasis_range
     - largest de-emphasis at the pad, transistors
     - 7.97 dB
     - at least 6
     - ss_hot
     - transistors
   * - deemphasis_step
     - largest step between adjacent de-emphasis codes at the pad, transistors
     - 0.656 dB
     - at most 1.0
     - ff_cold
     - transistors
   * - deemphasis_monotonic
     - de-emphasis steps that do not increase, transistors
     - 0 steps
     - at most 0
     - every corner
     - transistors
   * - termination
     - worst termination error from 50 ohm after calibration, at the pad's high and low data levels and over the comparator seeds, transistors
     - 1.02 %
     - at most 8
     - ss_hot
     - transistors
   * - model_eye_height
     - model against transistors on far-end eye height
     - 15.8 %
     - at most 20
     - ff_cold
     - model against transistors
   * - model_eye_width
     - model against transistors on far-end eye width
     - 11.6 %
     - at most 20
     - ff_hot
     - model against transistors
   * - statistical_eye_width
     - estimated far-end eye width at 1e-12 from the model, with its stated random jitter and supply noise
     - 0.704 UI
     - at least 0.35 (stretch)
     - ss_hot
     - model, estimate
   * - logic_bench
     - self-checking logic bench around the model
     - 0 failures
     - at most 0
     - tt
     - logic on the model, Icarus
   * - logic_cases
     - cases run by the logic bench, one of them a calibration that cannot succeed
     - 78 cases
     - at least 2
     - tt
     - logic on the model, Icarus
   * - logic_reset
     - output bits unknown after reset in Icarus
     - 0 bits
     - at most 0
     - tt
     - logic on the model, Icarus
   * - flow_setup
     - worst setup slack of the routed logic at the slow and fast corners with 5% derate
     - 0.006 ns
     - at least 0
     - tt
     - routed logic, OpenROAD flow at its slow and fast libraries
   * - flow_hold
     - worst hold slack of the routed logic at the slow and fast corners with 5% derate
     - 0.01 ns
     - at least 0
     - tt
     - routed logic, OpenROAD flow at its slow and fast libraries
   * - flow_routing
     - violations left after detailed routing of the logic
     - 0 violations
     - at most 0
     - tt
     - routed logic, OpenROAD flow at its slow and fast libraries
   * - predriver_load_rises
     - predriver load impedance at 10 GHz over DC, transistors
     - 1.06 ratio
     - at least 1.0
     - ss_hot
     - transistors
   * - pad_impedance
     - pad impedance with the driver on, both states, at the lowest level of a 7-bit run at code 0, from 50 ohm, transistors
     - 4.63 %
     - at most 8
     - ss_hot
     - transistors
   * - mux_settling
     - time constant of the mux output at its low level with every idle branch's data pointing low, from the -3 dB frequency of its impedance in an AC run of the mux loaded by its predriver and driver, transistors
     - 63.5 ps
     - at most 65
     - ss_cold
     - transistors
   * - tail_headroom
     - smallest Vds above Vdsat of every driver and predriver tail unit, every code and data state at DC, and of the mux tails at mid-bit in the mux transient, transistors
     - 49.4 mV
     - at least 30
     - ss_hot
     - transistors
   * - driver_current
     - total driver current at code 0 from the ideal 100 uA reference, error from 8 mA, transistors
     - 2.25 %
     - at most 5
     - ff_hot
     - transistors
   * - bias_wait
     - sequencer bias wait over the bias block's worst settling time from a supply ramp, transistors
     - 2.23 ratio
     - at least 2
     - ss_hot
     - transistors
   * - cal_wait
     - termcal's reference wait over the divider's settling from enable to a quarter of a code at the comparator, transistors
     - 3.16 ratio
     - at least 2
     - ss_hot
     - transistors
   * - mismatch_eye_width
     - eye width at the predriver output lost to mismatch on the phase buffers, main mux and main predriver, worst seed against nominal; the far-end eye row's 0.55 UI against the nominal far-end width of 0.800 UI at ss_hot in the sign-off run of commit 28dcedd (schematic transistors) leaves (0.800 - 0.55) x 62.5 ps = 15.6 ps, transistors
     - 4.09 ps
     - at most 15.6
     - ss_cold
     - transistors
   * - mismatch_retimer_setup
     - retimer setup margin beyond the d budget's latest change after clk2g at the serializer's clock pin, clk2g and the sampling phase from phase buffers, worst seed, bit group and captured bit, transistors
     - 76.6 ps
     - at least 0
     - ss_hot
     - transistors
   * - mismatch_retimer_hold
     - retimer hold margin ahead of the d budget's earliest change after clk2g at the serializer's clock pin, clk2g and the sampling phase from phase buffers, worst seed, bit group and captured bit, transistors
     - 112 ps
     - at least 0
     - ff_hot
     - transistors
   * - phase_spacing
     - largest departure of adjacent phase edges at the mux from 62.5 ps with no mismatch, transistors
     - 0.0814 ps
     - at most 2
     - ss_hot
     - transistors
   * - seed_deemphasis_range
     - de-emphasis at code 20, worst seed, the worse of the nominal pad transient plus each seed's change in the DC unit currents and, on the three worst seeds of that screen, the seed's own pad transient, transistors
     - 7.41 dB
     - at least 6
     - ff_cold
     - transistors
   * - seed_deemphasis_step
     - largest de-emphasis step over codes 0 to 20, worst seed, nominal pad transients plus each seed's DC change, moved onto the seed's own pad transients at codes 0 and 20 on the three worst seeds where that is worse, transistors
     - 0.839 dB
     - at most 1
     - ff_cold
     - transistors
   * - seed_deemphasis_monotonic
     - de-emphasis reversals over codes 0 to 20, worst seed, transistors
     - 0 steps
     - at most 0
     - every corner
     - transistors
   * - seed_launch_swing
     - launch swing at code 0, worst seed, the worse of the nominal pad swing times each seed's switched DC current over nominal and, on the three worst seeds of that screen, the seed's own pad transient, transistors
     - 0.362 Vppd
     - at least 0.3
     - ss_hot
     - transistors
   * - seed_termination
     - pad legs at the seeded replica's nearest code, high and low data levels, from 50 ohm, worst seed, transistors
     - 1.25 %
     - at most 8
     - ss_hot
     - transistors
   * - data_state_difference
     - difference of the two data states' pad currents in long runs at code 0, in % of the switched current, worst seed, transistors
     - 2.29 %
     - at most 5
     - ss_hot
     - transistors
   * - bias_pre_room
     - room of the predriver replica loop's output before its error grows by 2 mV, worst of nominal and seeds, transistors
     - 56.6 mV
     - at least 20
     - ss_hot
     - transistors
   * - bias_mux_room
     - room of the mux replica loop's output before its error grows by 2 mV, worst of nominal and seeds, transistors
     - 75.5 mV
     - at least 20
     - ff_cold
     - transistors
   * - cal_loop_termination
     - pad leg at the code that termcal found through d_cosim on the replica, divider and comparator with the nominal comparator, worst of the high and low data levels, from 50 ohm, transistors
     - 1.02 %
     - at most 8
     - ss_hot
     - transistors
   * - cal_loop_code
     - code found by the loop on transistors against the model's calibration at the same corner, nominal comparator
     - 1 codes
     - at most 2
     - ss_cold, ff_cold
     - transistors
   * - serializer_d_early
     - earliest d change after its own clk2g edge at the serializer's clock pin, every d change of the serializer bench, the netlist that the lane simulates with the routed d path's cells, transistors
     - 30.7 ps
     - at least 40
     - ff_cold
     - transistors
   * - serializer_d_late
     - latest d change after its own clk2g edge at the serializer's clock pin, every d change of the serializer bench, the netlist that the lane simulates with the routed d path's cells, transistors
     - 53.2 ps
     - at most 140
     - ss_hot
     - transistors
   * - flow_d_path_load
     - wire load that the netlist of the serializer bench and the lane puts on each d path net (rtl/serializer_budget.tcl) less the routed block's largest extracted net of the same kind, the smaller of the registers' clock net's and the data nets' room, routed layout
     - 0.105 fF
     - at least 0
     - tt
     - routed logic, OpenROAD flow at its slow and fast libraries

The lane at each corner, from the same run. Each lane run compares 127 bits after its
lead-in at the chosen code, then steps the de-emphasis code and compares 127 more in its
ripple window, so it shows the eye but proves no low error rate.
The model's eye carries its stated 0.5 ps rms random jitter and 20 mVpp supply ripple, and
its width at 1e-12 is an estimate under those assumptions and the run's deterministic edges.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bits compared
     - 127
     - 127
     - 127
     - 127
     - 127
   * - bits simulated
     - 355
     - 355
     - 355
     - 355
     - 355
   * - lead-in (ns)
     - 4.9
     - 4.9
     - 4.9
     - 4.9
     - 4.9
   * - eye height (mV)
     - 139
     - 144
     - 134
     - 138
     - 134
   * - eye width (UI)
     - 0.776
     - 0.8
     - 0.784
     - 0.752
     - 0.76
   * - energy (pJ/bit)
     - 0.645
     - 0.58
     - 0.622
     - 0.697
     - 0.778
   * - de-emphasis code (model sweep)
     - 12
     - 12
     - 13
     - 11
     - 12
   * - termination code (logic on the model)
     - 70
     - 43
     - 39
     - 100
     - 99
   * - model eye height (mV)
     - 159
     - 157
     - 144
     - 167
     - 159
   * - model eye width (UI)
     - 0.84
     - 0.816
     - 0.832
     - 0.848
     - 0.872
   * - model eye width with no random jitter or ripple (UI)
     - 0.864
     - 0.856
     - 0.864
     - 0.864
     - 0.888
   * - model on the lane's bits and window: eye height (mV)
     - 153
     - 151
     - 139
     - 160
     - 153
   * - model on the lane's bits and window: eye width (UI)
     - 0.808
     - 0.792
     - 0.792
     - 0.808
     - 0.848
   * - model eye width at 1e-12, estimate (UI)
     - 0.726
     - 0.725
     - 0.704
     - 0.733
     - 0.754
   * - bits run by the model at the chosen code
     - 1350
     - 1350
     - 1350
     - 1350
     - 1350
   * - CPU s a simulated bit
     - 2.76
     - 2.81
     - 2.57
     - 5.53
     - 2.78
   * - ripple window: lowest code reaching 6 dB at the pad
     - 17
     - 17
     - 17
     - 16
     - 17
   * - ripple window: die supply ripple (mVpp)
     - 5.03
     - 4.84
     - 4.15
     - 5.68
     - 5.6
   * - ripple window: errors in its 127 bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ripple window: eye height (mV)
     - 138
     - 139
     - 136
     - 145
     - 139
   * - ripple window: eye width (UI)
     - 0.848
     - 0.888
     - 0.872
     - 0.808
     - 0.84

Open items
----------

Every item left open in ``signoff/pending`` after that run, with its reason:

- ``mismatch_coverage``: the timing bench seeds the main mux and predriver but not the post path, the timing bench keeps the bias block nominal, and the driver bench seeds only the bias block's reference diode and cascode; the bias block's own seeds are run alone (mismatch_bias)
- ``lane_cpu``: the lane (one run of 355 bits, 127 counted at the model's code and 127 in the ripple window) took 2.57 to 2.81 CPU seconds a simulated bit at a 2 ps maximum step and 5.53 at ff_cold, where the 2 ps run stopped on the word input w0, which feeds the kit-cell d registers' next-state logic, and the bench repeated it at 1 ps, in the sign-off run of 224ecee; the aim is 1; attempts recorded in the design notes: the transient operating point (213 to 192 bits), the 2 ps step, a 3 ps step that stopped, the lane and ripple in one run, and the settled start
- ``bias_error``: the bias replica loops hold their targets within 13.3 mV (predriver loop, ff_hot) and 12.6 mV (mux loop) over the 16 seeds in the mismatch_bias runs of 655fa00 (schematic transistors), against the plan's aim of a few mV; the error is the first stage's offset, mostly the input pair's, and a larger pair would slow the bench; the room rows hold with 29.0 and 26.3 mV at ss_hot in the same runs; draws beyond the 16 fixed seeds were not run
- ``replica_room``: the replica's room to code 0 at ss_hot is 23.24 mV against the plan's 25 mV (calibration bench at ss_hot on the netlist of 7697435, schematic transistors; the replica has not changed since), because the trim tops out about 38 codes from the target there; the searches do not saturate and the termination row holds
- ``edge_budget``: the mux edge in benches/mux8.sp is 27.06 ps at ss_hot and 29.68 ps at ff_hot on 1666af0 with the 208-fin switches (26.24 and 28.31 ps before), against the plan's 25 ps; the predriver edge was 26.9 ps at ff_hot and up to 46 ps on the worst seed at ff_cold in earlier runs, and 25.1 ps at the crossed corner ss, 125 C, 0.665 V with the passives 20% low in the crossed record; the far-end eye holds at every corner
- ``crossed_term_switch``: at the crossed corner ss, 125 C, 0.665 V with the passives 20% low, the termination switch is 16.8% of a leg's resistance against the 15% design rule (11.75% at ss_hot), because the trim resistors follow rscale and the slow, hot PMOS switch does not; the calibrated code moves to 97 and the termination still calibrates
- ``ci_time``: the sign-off run of 224ecee on this machine's 8 cores used 15,254 CPU s of ngspice in its spec stage, 1,367,216 transient timepoints and 6,123,795 Newton iterations (lane 6,801 CPU s of which 2,168 at ff_cold with its 1 ps repeat, mismatch_timing 3,274, launch 1,826, mismatch_driver 1,614, calibration 970, cal_loop 530, mismatch_bias 240) and the flow 367 CPU s on 4 threads; the spec stage took 2,206 s and the faults 554 s, 46 minutes of sign-off, against the aim of 30 minutes and the plan's 9,000 CPU s of ngspice; on a 2-core machine the ngspice alone is about 15,300 / 2 s, some 130 minutes, over CI's 120; attempts recorded in the design notes: the lane and ripple in one run, the pad transients at 1 ps, the comparator's divider at a quarter of its resistance with a 32-cycle wait, the settled lane start (27 to 33% of the lane deck's CPU), the driver's local chain taken out
- ``seed_replica_retries``: the seeded replica deck (benches/term_replica.sp with the seeds' cells) loses its operating point at the cold corners on some seeds with enable_b held low by its node set: at ss_cold seeds 5, 13 and 14 pass only when run again with KLU, and at ff_cold seeds 8 and 12 with KLU and seeds 7, 10 and 13 only with a 1e12 ohm shunt on every node (1 pA against about 1 mV a code); the deck's node set on enable_b has not been looked at; the seeded driver deck (benches/seed_driver.sp) at ff_cold passes on seeds 6, 11, 12 and 14 only when run again with KLU (mismatch_driver at ff_cold on b3ea6e3)
- ``crossed_rerun``: the crossed-corner record (doc/crossed_corners.rst) was run again on the final netlists with scripts/crossed.py --jobs 4: driver_dc did not run at x_ss_cold_r08 (ngspice exit 1; it runs at ss_cold), replica_room reads 23.24 mV at ss_hot (listed above) and the termination switch 16.78% at x_ss_hot_r08 (crossed_term_switch); the driver_dc failure at x_ss_cold_r08 is not mended
- ``model_edge``: the aim of 8% on model_eye_height is missed at ff_cold: in the sign-off run of 4a4b2a3 (schematic transistors, 127 counted bits, the model on the lane's own bits and window) the model stands 6.17% from the transistors at tt, 1.88% at ss_cold, 2.20% at ss_hot, 10.71% at ff_cold (162.4 against 146.7 mV at code 11) and 5.90% at ff_hot; at ff_cold the transistor lane loses 3.8 mV from code 12 to code 11 while the model keeps 162 mV, and the cause was not found; the eight mux branches' own amplitudes (about 1 mV either way at the pad) are not in the model
- ``divider_offset``: with the comparator clocking, the reference divider settles 0.36 to 0.92 mV above the replica_ref_v of the DC replica bench (0.5 to 0.8 of a code, calibration benches of 142633d, schematic transistors); the model adds the measured excess to the DC level, so this offset is not in the model's calibration; the loop closed on transistors lands on the model's code at tt and ss_hot (cal_loop on 7697435)
- ``predriver_sink_replica``: the predriver's offset sinks (8 x 15 fins a side, gate at 0.40 vdd) are not copied in the bias block's predriver replica, so the replica regulates the load for the tail alone and the predriver swing sits above its 0.25 V target (0.37 V at ff_hot from benches/driver_dc.sp on the netlist of 5cb767f, and 0.324 V at the eighth bit of a run in benches/mux8.sp at ff_hot on aa309ad with the diode-connected devices beside the loads, schematic transistors); the sinks also add about 1 mA at tt to the supply; a sink copy in the replica half-cell is not built
- ``logic_wait_parameters``: the logic bench measures every wait in cycles and checks it against the logic's own parameters, so a wait cut in its comparison fails (planted copies in tests/cases/rtl/, tests/test_logic_waits.py), but a cut of DriverSettleCycles or CalTimeoutCycles in its parameter passes, because no transistor row holds the driver's settling or the time-out; the bias and reference waits are held by bias_wait and cal_wait
- ``routed_d_path``: the routed block and the netlist that the lane and the serializer bench simulate carry one d path in kit cells (the d registers on the clk2g pin's own net, a BUFx3 on each d port), which keeps 6.0 ps of flow setup slack at the slow library but changes d before the budget's early edge on transistors at tt, ff_cold and ff_hot (row serializer_d_early, listed below); three attempts to delay d past 40 ps at ff_cold are recorded in the design notes, and each missed flow_setup or loosened the budget: a BUFx2 and BUFx4f branch (46.7 ps at ff_cold on transistors, setup missed by 33.1 ps, commit b4ca7c5), the late edge moved from 140 to 180 ps with that branch (closed the flow, sign-off run of ae2c3b3, taken out since it loosens the budget) and one BUFx2 off the pin (43.4 ps at ff_cold, setup missed by 21.1 ps, commit 050e135, reverted); one BUFx4f reads 39.96 ps at ff_cold and was not run through the flow; the flow's slow library puts every kit cell 3.2 to 3.5 times later than the schematic at ff_cold, so the d path needs a budget or corner decision on the plan
- ``mite:spec:serializer_d_early``: the serializer's d changes 30.7 ps after its own clk2g edge at the clock pin at ff_cold, 34.9 ps at ff_hot and 38.2 ps at tt against the budget's 40 ps (serializer bench, kit-cell schematic transistors with the routed d path's wire loads, in mismatch_timing at ff_cold and alone at tt and ff_hot, on b73fcac), and 43.8 and 49.0 ps at ss_cold and ss_hot; the d registers are clocked from the pin's own net, the routed block's structure, because every clock branch that delayed d past 40 ps at ff_cold missed flow_setup (routed_d_path above); the retimer hold margin is measured with d at 40 ps, so with d at 30.7 ps about 9 ps of it are spent at ff_cold
- ``flow_clock_port_check``: the clk500 output port, driven from the clock's own source pin at the port buffer, is reported by the flow's check_setup as an output without an output delay and an unconstrained endpoint at both corners (flow run of the working tree after the clk500 port was built); a forwarded clock is a generated clock on its output port in the kit's timing guidance (signoff help timing), and the host's ports, which count from that port, were not moved onto such a clock
- ``fault_balance_20k``: the planted slip tests/cases/faults/bias_balance_resistor_20k.patch (the predriver loop's balance resistor written 20k instead of 200k), caught by bias_pre_room before the diode copies in the replicas, now leaves 41.5 mV of room at ss_hot against the row's 20 mV and fails no row (fault stage of the sign-off run of 224ecee): the loop gain falls from 306 to 74 V/V and the nominal error rises from 0.79 to 3.11 mV at ss_hot, and no row holds either; the planted fault_circuit is now the resistor written 2k; this case is not run by CI

.. results:end

Plots
-----

Each plot is a small PNG made by a committed script, named beside it.

.. image:: channel_loss.png

Loss of the 30 mm line, the analytic model against its SPICE ladder (``make -C channel test``).

.. image:: eye_tt.png

Far-end eye at tt, schematic transistors, 127 compared bits of the lane run of the sign-off run
named in the results, drawn by ``scripts/plot_eye.py``.

.. image:: eye_ss_hot.png

Far-end eye at ss_hot, the slow corner, from the same run and script.

.. image:: bathtub.png

Bathtub of the link model's statistical eye at ss_hot, from the lane run at ss_hot of the same
sign-off run, drawn by ``scripts/plot_bathtub.py``. It is a model estimate with 0.5 ps rms of
random jitter, 20 mVpp of supply ripple through the launch path's delay against vdd, the
run's deterministic data edges and no voltage noise.

.. image:: training_trace.png

The logic's calibration searches and the model's de-emphasis sweep (``make -C model plot``, on
the typed-in development figures of ``tests/cases/model/params_tt.txt``).

.. image:: wire_loads.png

Eye height and width with the wire load on the mux outputs and predriver nodes doubled
(``doc/wire_loads.rst``).
