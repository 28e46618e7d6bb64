Design review findings
======================

The architecture was reviewed before design work (R1 to R11), and a second reading of the
architecture and the specification added two cases (A1, A2). The first lane was then read as
netlists and waveforms (L1 to L7), and the plan for the logic, the model, the corners and the
views was read again (P1 to P5). The trained lane at the corners was read again (T1 to T10),
and the plan for its repair after it (E1 to E5). The signed-off lane, its logic and its views
were read once more (S1 to S11), and the rows below hold those that concern the
logic and its timing (S1, S2, S3 and S7), the mux and predriver settling (S4), the driver current (S5) and the lane's start (S10); their rows name the benches and rows that
cover them, and the sign-off run of 036c462 ran those benches at every corner. A review of the
chip from power-up added C1 to C3, the routed d path, the clock port and the logic benches' waits. This table holds
every finding,
our fix, and the run or test that covers it. Where the covering part is not built yet the row says so, and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The old 6-bit trim over 0.75 to 1.35 left one swapped calibration search
       about 11 mV of room at ff_cold, so a comparator offset of 7 to 10 mV
       saturated it on most seeds and the reset code was loaded.
     - serious
     - 7-bit trim over 0.60 to 1.50 of nominal conductance, at least 25 mV of
       room at every corner, comparator offset under 5 mV sigma, mean code rounded.
     - The calibration bench at every corner: ``benches/term_replica.sp`` prints the
       room to either end, ``benches/cal_comparator.sp`` runs 16 seeds, the logic
       on the model calibrates with each seed's offset, and term_error_pct holds
       the worst. The logic bench calibrates the ff tables with 15 mV of offset
       either way within one code.
   * - R2
     - A comparator stuck at one level gave a mid-range mean code with no flag.
     - serious
     - cal_fail when a search ends at 0 or 127 or the searches differ by more than
       the disagreement limit; the typical code is the reset code.
     - The logic bench (model and Icarus): comparator stuck low and high,
       reference open and shorted, each ending with cal_fail, TERM at 71 and the
       sequencer in data, with no unknown output.
   * - R3
     - A diode-type predriver load rested a threshold below the rail and left the
       driver too little gate drive at ss_cold.
     - serious
     - Load gate returned through Rs to pbias_pre from a replica loop; the off side
       rests at the rail.
     - ``benches/driver.sp`` at ss_cold, n = 0 (0.380 Vppd, driver source node 0.191 V,
       7.70 mA in the first lane) and ``benches/predriver_ac.sp``; the launch bench at
       every corner.
   * - R4
     - Triode mux loads with a mirrored tail did not track corners; at ss_hot the
       low level pushed the tail out of saturation.
     - serious
     - pbias_mux from a replica half-cell loop holds the swing at 0.3 V.
     - ``benches/mux8.sp`` at ss_hot and ff_cold (tail drain 0.158 and 0.303 V at mid-UI,
       swing 0.290 and 0.324 V).
   * - R5
     - Extracted cell netlists and repeated seeds put the lane runs out of CI's
       time.
     - serious
     - Serializer from the kit's schematic cell netlists with 0.15 fF a net; lane
       runs use nominal block benches only; the model-row fault aims at a blocks
       figure.
     - The timed lane runs at tt and ss_cold in the design notes (5.3 CPU seconds a
       bit against the aim of 1.5, unmet and listed); CI prints each bench's time.
   * - R6
     - The package resonance was put at 205 MHz; it is at 650 MHz with a Q of 122.
     - minor
     - 1.5 ohm in series with the decap, lead-in of at least 5 ns.
     - ``benches/supply.sp`` (650 MHz known answer, then the damped network).
   * - R7
     - Calibrating the replica at a vdd/2 drop while the pad works near vdd cost
       about 4% of the termination row.
     - minor
     - 600 ohm reference and a 3/4 vdd comparison; switches at most 15% of a leg.
     - The calibration bench reads the termination at the found code at the pad's
       high and low data levels (``benches/term_levels.sp``) against the replica
       calibrated at its drop of vdd/4.
   * - R8
     - The lossy line does not present a flat 25 ohm, so swing and de-emphasis read
       through the channel are wrong.
     - minor
     - Launch swing and de-emphasis read into the reference load through a matched
       lossless line on an 8-on 8-off pattern.
     - ``meas`` tests on the 8-on 8-off pattern; ``benches/driver.sp``.
   * - R9
     - A 20 ps pad edge cannot follow a 25 ps current edge into 250 fF at ss.
     - minor
     - Pad edge budgeted as a root sum square, about 30 ps; the far-end eye holds
       instead.
     - ``benches/driver.sp`` prints the pad edge at each corner it runs.
   * - R10
     - The calibration path's current was missing from the energy budget.
     - minor
     - Replica and divider switched off after calibration.
     - The lane prints energy with its supply branches, with the replica,
       divider and comparator off. ``benches/term_replica.sp`` prints their current
       on (0.85 to 1.01 mA) and off.
   * - R11
     - A floored mean of floored searches lost up to one code at ff.
     - minor
     - As R1, mean rounded.
     - As R1. Each search ends half a code low, so the mean is taken half a code
       up before rounding; the logic bench holds the ff offset cases to one code.
   * - A1
     - A PMOS load whose gate returns through Rs alone has an impedance that falls
       with frequency: above 1/(Rs Cgg) Cgd pulls the gate along with the drain
       and the load turns on harder.
     - serious
     - Each load gate is coupled to the opposite output through a capacitor larger
       than Cgd, so the gate moves against its drain.
     - The project's row predriver_load_rises in ``signoff/mite.toml``: the blocks
       bench runs ``benches/predriver_ac.sp`` at every corner and holds the load
       impedance at 10 GHz at or above its DC value. The same deck prints the ratio
       with Rs shorted and with Rs alone (0.92 to 0.94, the failing case).
   * - A2
     - A 40-code disagreement limit trips at about 15 mV of comparator offset at ss,
       about 3 sigma, and loads the reset code on good parts.
     - serious
     - The disagreement limit is 80 codes (five sigma at ss is about 68 codes; a
       stuck comparator still gives 127).
     - The logic bench calibrates the ss_hot table with 20 mV of offset either way
       (cal_done, 3 codes from the nearest code), and the Icarus bench fails a
       search spread of 86 codes.
   * - L1
     - Driver tail units left saturation at the slow corners: main node 0.2025 V
       at ss_hot against a Vdsat of 0.227 V, so steered units carried 17% less.
     - serious
     - Units at 6.25 uA a fin from a local diode, steering switches 2.5 times
       wider, main pair 900 fins.
     - The project's row tail_headroom: ``benches/driver_dc.sp`` in the launch bench
       prints the smallest Vds above Vdsat of every tail unit at every code and
       data state.
   * - L2
     - With the driver on, the low pad read 46.3 ohm at ff_hot, because the
       on-side main device was 6 mV above Vdsat.
     - serious
     - A crossed offset pair in the predriver lowers the main gate's high level at
       the fast and hot corners, which keeps the main device above Vdsat.
     - The project's row pad_impedance (``benches/pad_impedance.sp``, both states, the
       lowest level of a 7-bit run at code 0) in the launch bench.
   * - L3
     - The bias loops took about 200 ns to settle from a supply ramp at ss_cold,
       which the lane's initial conditions hid.
     - serious
     - The sequencer waits 256 cycles (512 ns) before calibration.
     - The project's row bias_wait: ``benches/bias_startup.sp`` in the calibration
       bench reads the wait from the RTL and holds it at twice the worst settling
       time.
   * - L4
     - ``make test`` rebuilt the channel netlist before comparing it, so a stale or
       edited netlist passed.
     - serious
     - The build never writes ``channel/channel.sp``; ``make -C channel netlist`` does.
     - ``make -C channel test``: a netlist with Rdc doubled fails two checks.
   * - L5
     - CPU figures were ngspice's elapsed analysis time.
     - minor
     - CPU time is taken from each ngspice process's own usage.
     - ``scripts/deck.py`` (wait4 on the child); the benches print bench_cpu_s and
       lane_cpu_s from it.
   * - L6
     - The predriver replica loop sits at its output floor at ss_hot.
     - minor
     - Each loop has a tailed weak-inversion pair, a mirror load, a gain resistor, a
       2 uA output stage and a start-up pull-down, in 99 device instances.
     - ``mismatch_bias`` bench with the rows bias_pre_room and bias_mux_room (20 mV);
       the replica errors (up to 16.1 mV over the seeds) are printed and listed as
       bias_error in ``signoff/pending``.
   * - L7
     - Predriver peaking and launch-swing margin were nominal.
     - note
     - Recorded in the design notes.
     - The launch bench prints the launch swing and pre_zload_ratio_10g.
   * - P1
     - Calibrating out the driver's conductance cannot close the termination.
     - serious
     - Headroom on the on-side main device (L2), and the driver-on pad held by
       its own row.
     - pad_impedance in the launch bench; termination in the calibration bench.
   * - P2
     - The reference load returned to vdd, not to 0.7 V.
     - serious
     - Every reference load returns to a 0.7 V source.
     - ``benches/driver.sp``, ``benches/driver_dc.sp`` and ``benches/pad_impedance.sp``.
   * - P3
     - Seeding the de-emphasis rows would change their meaning or cost 16 times
       the bench.
     - serious
     - The locked rows stay on nominal pad transients; seeds go on short benches
       of their own.
     - ``mismatch_driver``, ``mismatch_timing`` and ``mismatch_bias`` benches with their
       project rows; what they leave out is mismatch_coverage in ``signoff/pending``.
   * - P4
     - Faults on the blocks bench would overrun CI.
     - serious
     - The block rows name two short benches, launch and calibration, and the
       faults aim at calibration and logic.
     - ``signoff/mite.toml``: fault_circuit_model on termination, fault_logic on
       logic_bench, fault_circuit on bias_pre_room of ``mismatch_bias`` (the
       predriver loop's balance resistor written 2k instead of 200k; written 20k, as at first,
       it is no longer caught, see the design notes).
   * - P5
     - Nothing held the sequencer's bias wait.
     - moderate
     - The start-up bench reads the wait from the RTL.
     - The project's row bias_wait.
   * - T1
     - termcal decided 8 ns after cal_enable while the divider fell from vdd with a 9.1 ns
       (tt) to 13.1 ns (ss_hot) time constant, so the code landed 12 to 20 codes low with
       cal_done set.
     - serious
     - termcal waits on every entry; the divider is 2.5 and 7.5 kohm and settles within
       23 ns; the model's comparator reads the measured settling.
     - Row cal_wait (calibration bench, every corner); the cal_loop bench with rows
       cal_loop_termination and cal_loop_code; logic bench cases on each corner's settling
       and a recalibration from data.
   * - T2
     - A failed recalibration loaded the reset code over a good one, about 20% off.
     - serious
     - The sequencer keeps the last good code and sets cal_fail.
     - Logic bench cases: a good calibration then a failed one, and a recalibration time-out,
       in the model bench and in Icarus.
   * - T3
     - The predriver replica's input device was a fifteenth of the old pair, so the loop
       regulated 11% too little current at ss_hot.
     - serious
     - Input device at 20 fins; the loops' pull-downs are driven, with more instances in the
       reference, amplifier bias and replica.
     - mismatch_bias (bias_pre_room, bias_mux_room, replica tail margin) and launch at every
       corner.
   * - T4
     - The single-instance offset pair with an open-loop tail took up to 20% of the switched
       current at ff_hot on one seed.
     - serious
     - The crossed pair became a sink on each predriver output, eight instances with the
       gate at 0.40 vdd, so both levels drop together; parallel instances alone still gave
       16.8% of data-state difference at ff_hot. This change of the offset circuit has not had
       a review reading of its own, and its replica gap stands in ``signoff/pending``.
     - Row data_state_difference and the seeded swing and de-emphasis rows, with pad
       transients on the three worst seeds (mismatch_driver).
   * - T5
     - The driver current ran from 7.41 to 8.80 mA over the corners, because the copy stages
       worked at unequal drain voltages.
     - serious
     - A tracking chain (an amplifier holding the local reference at the bias diode's drain
       voltage, the unit diode under a main-pair replica) held the total within 3% at DC, but
       its loop settled too slowly for the lane and was taken out; the steering switches stay
       at 64 fins. The fix is the one under S5, where the units copy the reference diode
       itself.
     - Row driver_current (launch bench, every corner) with tail_headroom.
   * - T6
     - The model's current edge is read from the drain current, faster than the pad.
     - serious
     - Built: the model takes the pad voltage step of ``benches/launch_path.sp`` (the driver at
       code 0 behind its own phase buffers, mux and predrivers, into the reference load) at each
       corner, and the lane bench compares it with the transistors on the lane's own bits and
       counted window. In the sign-off run of 4a4b2a3 (schematic transistors, 127 counted bits)
       it stands 1.9 to 6.2% from them on height at four corners and 10.7% at ff_cold.
     - model_eye_height at every corner (lane bench of that run); model_edge stays in
       ``signoff/pending`` for the aim of 8% at ff_cold.
   * - T7
     - The model carries none of the clock path's timing.
     - serious
     - Built: the model fits the launch path's 17 pad crossings for an offset on each mux
       branch and a duty error, moves each edge by the mux output's settling, and takes the
       launch path's delay against vdd into the supply term. The sweep runs every code on the
       same bits and draws, and the statistical eye carries the run's deterministic edges, is
       drawn as a bathtub (``doc/bathtub.png``, ss_hot) and stays below the noise-free width.
       In the sign-off run of 4a4b2a3 the width stands 2.0 to 4.3% from the transistors.
     - model_eye_width and stat_eye_width_ui at every corner (lane bench of that run).
   * - T8
     - The mux tails left saturation at ss_hot, unseen by any row.
     - moderate
     - Mux switches at 208 fins and the bias replica with them.
     - tail_headroom covers the mux tails at mid-bit; the launch bench prints every tail's
       transient minimum.
   * - T9
     - Checks that could not fail: the post tap's sign, abs() in the termination error, a
       switched share of 1, ``patch`` not installed, and a limit derived from an unrecorded
       width.
     - moderate
     - Tests with known answers for each; ``.ci/run`` installs ``patch``; the limit of
       mismatch_eye_width derived from the recorded 0.800 UI of the run of 28dcedd.
     - ``model/test_model.cpp`` (symbol pulse), ``tests/test_mite_bench.py``, the row's
       description.
   * - T10
     - Documents not true of the files.
     - minor
     - ``doc/block_benches.rst``, the bias comment on unit density, this table's line on
       fault_circuit and the README corrected.
     - Reading of each file.
   * - E1
     - A fixed-fraction offset tail cannot serve both ff_hot and ss_hot.
     - serious
     - The offset sinks' gate set by a vdd ratio, not a fraction of the predriver tail.
     - pad_impedance and tail_headroom at every corner, the main device's margin printed.
   * - E2
     - A tracking driver current uses up the ss_hot tail room.
     - serious
     - Steering switches at 64 fins, kept with the earlier mirror.
     - tail_headroom; driver_current stands in ``signoff/pending``.
   * - E3
     - A settling wait in termcal overran the 128-cycle time-out.
     - serious
     - The time-out is derived from the wait and the searches (176 cycles).
     - The Icarus logic bench checks the sequencer's copies against termcal; cal_loop runs
       the whole calibration.
   * - E4
     - A divider turned on with the bias wait misses every recalibration.
     - serious
     - termcal waits on every entry.
     - Logic bench case: recalibration from data on the measured settling.
   * - E5
     - The closed loop and its fault would overrun CI on two cores.
     - serious
     - cal_loop is a bench of its own, the lane and ripple share one run, the pad transients
       run at 1 ps.
     - ``.ci/run`` prints the sign-off run's ngspice CPU; the budget stands in
       ``signoff/pending`` while it is exceeded.
   * - S1
     - The serializer's synchronous reset held its divider, so clk500 stopped while rst_n was
       low and the logic's synchronous reset never saw an edge. The digital top stayed unknown
       after reset, and a reset in data left the driver on.
     - serious
     - rst_n is taken at once and released through a two-flop synchroniser on clk2g and on
       clk500, driver_enable and cal_enable are cleared by the synchronised reset itself, and
       every bench changes its words on a rising edge of the serializer's clk500.
     - The Icarus reset test on ``flow/mite_digital.sv`` from unknown state, with resets held
       in data and in calibration (logic bench, logic_reset); the lane bench checks each word
       change against the simulated clk500.
   * - S2
     - The retimer margins belonged to a serializer that was not the routed one: the constraints
       counted 150 ps from the register clock, about 70 ps behind the pin, and the routed
       block's clock-to-d was 155 to 196 ps at the slow corner.
     - serious
     - One budget in ``rtl/serializer_budget.tcl`` (40 to 140 ps after the bit's own clk2g edge
       at the pin), read by the constraints and the retimer bench; the d registers are clocked
       from the clk2g pin's own net after the tree is built.
     - flow_setup and flow_hold with d constrained to the budget (the flow prints each group's
       earliest and latest change at both corners); mismatch_retimer_setup and
       mismatch_retimer_hold with d at the budget's two ends at every corner.
   * - S3
     - The flow's worst setup slack was rst_n's, an asynchronous input.
     - moderate
     - A false path from rst_n to the synchronisers in place of its input delay, since replaced
       by a bound of one clk2g period into them with no hold check.
     - flow_setup, which now rests on the worst synchronous path.
   * - S4
     - The mux loads were saturated at the low level at ff_hot, ff_cold and ss_cold, so the
       low side's time constant was 83 to 254 ps and the output climbed from 179 to 310 mV over
       eight ones. The predriver's loads were saturated at the low level at ff_hot with the
       offset sinks' current, and its output crept from 295 to 359 mV over a run.
     - serious
     - A diode-connected PMOS beside the gate-biased loads of each mux output (96 fins) and
       of each predriver output (30 fins), each copied at its replica's ratio in the bias
       block, so the loops still hold 0.3 V and 0.25 V.
     - The project's row mux_settling, from an AC run of the mux loaded by its predriver with
       every idle branch's data on the low side (``benches/mux8_ac.sp`` in the launch bench at
       every corner), with tail_headroom, bias_mux_room and bias_wait; the launch bench prints
       each output's creep over a run of eight (pre_creep_pct, mux_creep_pct), and
       predriver_load_rises still holds. Run at every corner: the launch and calibration benches
       on aa309ad and 5c5564a, mismatch_bias on ea1cebf and the lane (design notes, mux and predriver loads
       at the low level).
   * - S5
     - From the ideal 100 uA the driver total at code 0 spread from 7.45 to 8.86 mA over the
       corners: the PMOS turnaround's upper devices sat at 44 to 48 mV, the 1-fin cascode's
       drain moved 99 mV above and 152 mV below the bias block's, and the units' drains sat
       away from their diode's.
     - serious
     - The units copy the bias block's reference diode itself, which now runs at their 6.25 uA
       a fin under a 12-fin cascode that holds its drain near the main node. The driver's local
       chain and its turnaround are gone, and no loop is used. The predriver tails follow the
       diode at the same density.
     - Row driver_current (launch bench, every corner) with tail_headroom, pad_impedance and
       the seeded rows; the seeded driver bench seeds the reference diode with the driver and
       prints the worst seed's total current (seed_driver_current_error_pct, not gated).
   * - S7
     - The wait rows read the parameters' text, Icarus exited 0 on $error, a recalibration
       kept cal_done, a TERM override during a calibration was overwritten and a start_cal
       outside data was dropped.
     - moderate
     - The logic bench measures every wait in cycles from the logic's outputs, cal_wait and
       bias_wait take those counts, any error line fails a logic run, and the override and
       start_cal outside data have a defined behaviour.
     - The Icarus and Verilated logic benches (logic_bench, logic_cases); planted copies in
       ``tests/cases/rtl/`` with the reference wait and the driver settle cut in their
       comparisons must fail them (``tests/test_logic_waits.py``). A cut of a wait's
       parameter is held for the bias and reference waits by bias_wait and cal_wait only
       (``signoff/pending``, logic_wait_parameters).
   * - S10
     - A fifth of the lane's CPU was its 1 us transient operating point, and CPU seconds for
       the same decks differed 2.3 to 2.7 times between machines.
     - moderate
     - The lane starts from the bias block's operating point through a 60 ns transient op,
       with the replica loops' slow nodes held at 0.01 S and released in the first 4 ps, and
       every bench prints its transient timepoints and Newton iterations beside its CPU. The
       smooth phases are not built yet.
     - The settled and 1 us starts compared at every corner on cf23693 (design notes,
       settled start at every corner), and the lane bench prints each held node's start
       against the bias bench; ``scripts/bench_times.py`` sums the counts in every sign-off
       run.
   * - C3
     - The logic benches waited on events with no bound: with termcal not idled by its enable,
       the CTRL bits swapped or the serializer's count not cleared by its reset, an Icarus bench
       waited for ever with nothing printed.
     - moderate
     - Every wait on the logic in the Icarus and Verilated benches has a bound in cycles (176
       cycles for termcal's finished, the time-out) and fails the case with what it waited for.
     - ``tests/test_bench_bounds.py``: planted copies of the three slips end the Icarus logic
       bench, the reset test and the serializer test with the bound's failure, and fail the
       Verilated logic bench where it compiles the slip, each within a limit in cycles, and the two slips that passed every bench (termcal's
       result, a load dropped under a host write) fail the new known-answer cases.
   * - C1
     - The routed d path changed d about 31 ps after the clk2g pin at ff_cold on the kit's
       schematic cells, inside the budget's 40 ps, while the lane simulated a different
       netlist (42 ps) and the flow's fast library reported 50 ps.
     - serious
     - One d path in kit cells in ``rtl/serializer.sv`` for the routed block and the lane's
       netlist: the d registers on the clk2g pin's own net and a BUFx3 on each d port, kept
       by synthesis and the flow, with the routed nets' extracted capacitance held under the
       netlist's wire loads. It keeps 6.0 ps of flow setup slack but changes d 30.7 ps after
       the pin at ff_cold on transistors. Three attempts to delay d past 40 ps (two clock
       branches and a 180 ps late edge) missed flow_setup or loosened the budget (design
       notes, routed d path and the clk500 port).
     - serializer_d_early and serializer_d_late (the serializer bench in mismatch_timing at
       every corner); flow_d_path_load; ``synth/synth.tcl`` and ``flow/post_cts.tcl`` fail on
       any other d path structure. The early edge at tt, ff_cold and ff_hot stands in
       ``signoff/pending`` (routed_d_path, serializer_d_early).
   * - C2
     - The routed digital top had no clock output, so a slice built from it had no clock for
       the calibration comparator or the host.
     - serious
     - A clk500 port driven from the divider through a fixed BUFx4f inside the serializer,
       which also feeds the logic's tree root; comp_out, the host's inputs, words_in and rdata
       are timed against the clock at that port.
     - flow_setup, flow_hold and flow_routing, with comp_out's hold slack at the fast corner
       printed by ``flow/run_flow``; the Icarus reset test requires clk500 known and running
       at the port; the lane and the serializer bench simulate the buffered clk500, which
       clocks the lane's comparator.
