Design notes
============

Each note is a failure met while building the lane: what failed, its cause and the fix.
Figures are from schematic simulation (ngspice, ASAP7 BSIM-CMG) of the named bench at the
named corner, unless a note says otherwise.

Lane
----

- **Behavioural lane first.** The lane was closed first with stand-ins for every analog
  block (``benches/behavioural/``) around the synthesised serializer, then the blocks were
  swapped for transistors. Runs at tt, ``scripts/mite_bench lane --n 8``:

  .. list-table::
     :header-rows: 1

     * - Blocks on transistors
       - Errors / bits
       - Eye height
       - Eye width
       - CPU s
     * - serializer only
       - 0 / 127
       - 161 mV
       - 0.90 UI
       - 689 (271 bits simulated)
     * - plus termination, pad, decap
       - 0 / 127
       - 159 mV
       - 0.90 UI
       - 730 (213 bits)
     * - every block, first phase buffer and retimer
       - 0 / 127
       - 144 mV
       - 0.82 UI
       - 1156 (213 bits)
     * - every block, final (sign-off run, code 11)
       - 0 / 127
       - 150 mV
       - 0.83 UI
       - 1126 (213 bits)

- **Stand-in retimer stopped the operating point.** With the real bias and current-mode
  blocks but the stand-in retimer, whose ideal switches have hysteresis, gmin and source
  stepping and the transient operating point all failed at tt. The stand-in was dropped
  and the real retimer taken in the same step.
- **Start from zero left the bias loops unsettled.** A run from zero (``uic``, supply ramped
  over 0.5 ns) gave 38 to 60 errors at tt, ss_cold and ff_cold, and at ss_cold the lane drew
  0.01 mA. The pbias loops have 1 pF and 2 pF dominant capacitors to vdd slewed by a one-fin
  sink, so they were still far from their point at the end of the 13 ns run.
- **The lane's operating point failed at ss_cold and ff_cold.** With the final phase buffer,
  dynamic and true gmin stepping, source stepping and the transient operating point all
  failed (singular matrix at a kit flop's and a phase buffer device's internal node). Fix: the
  lane starts from zero with the supply and the six bias nets set to the bias block's own
  operating point at the run's corner (``benches/bias_op.sp``, which converges at every
  corner). The other nodes settle within the 5.2 ns lead-in, and the kit flops are cleared
  by the reset. Power-up settling of the loops is left to the sequencer's bias wait.
- **CPU time of the lane is about 5.3 CPU seconds a bit, against an aim of 1.5.** The lane deck
  holds 2082 transistors and 6520 circuit equations. In the sign-off run of commit 5ce24fd the
  lane took 1126 CPU seconds at tt and 1119 at ss_cold for 213 simulated bits (5.29 and 5.25
  CPU seconds a bit); we timed these whole runs rather than a separate 20-bit lane. The
  serializer's 1298 kit-cell transistors alone cost about 1.8 CPU seconds a UI at a 1 ps step,
  and the time goes into BSIM-CMG evaluation. The serializer is already 38 flops. The lane
  bench's limit is set from these runs (75 minutes, against about 22 minutes of wall time per
  corner with ten runs side by side on eight cores), and the aim stays unmet.

Serializer
----------

- **Kit schematic flops are faster than their Liberty.** Clock to output was about 30 ps at
  tt without clock buffers against 51 to 57 ps in the Liberty tables, under the 40 ps floor
  of the retimer window. Fix: three clock buffers (``clkbufmap``) in the serializer's clock
  path. Clock to d is now 47 to 80 ps over the five corners (``benches/serializer.sp``).

- **Serializer bench lost its operating point at ss_cold and ff_cold.** The kit flops are
  bistable and ngspice found no DC solution for the netlist alone. Fix: the serializer bench
  runs from zero (``uic``) and its reset cycles clear the state. The lane meets the same problem
  and starts from the bias point (see Lane).

Channel
-------

- **Two skin branches missed the S21 limit.** A ladder with two parallel R-L skin branches
  was 0.69 dB off the analytic line; three branches give 0.245 dB (four give 0.20 dB), so the
  ladder uses three. Without correcting the series target for the pi section, an exact ladder
  of 60 sections was already 0.3 dB off at 20 GHz; the fit includes that correction
  (``make -C channel test``).

Current-mode path
-----------------

- **Predriver load impedance fell with frequency.** With Rs to pbias_pre alone, Cgd pulls the
  load gate along with its drain above 1/(Rs Cgg): ``benches/predriver_ac.sp`` gave
  \|Z(10 GHz)\|/\|Z(DC)\| of 0.92 to 0.94 over corners. Fix: each load gate is coupled to
  the opposite output through 5 fF, more than Cgd, so the gate moves against its drain.
  The ratio is now 1.01 to 1.05, and the predriver edge is 16 to 21 ps against 23 to 26 ps
  with Rs shorted.
- **Large cross capacitors latched the low side.** 10 fF with Rs of 5 kohm undershot the low
  level by 0.31 V and took several UI to recover, because the capacitors form positive
  feedback and the on-side load is near saturation at the low level. 4 fF with 3 kohm fixed
  that but fell below Cgd at ff, where cscale is 0.8. 5 fF with 2 kohm keeps the impedance
  rising at every corner at the cost of about 0.1 V of undershoot at ss_cold.
- **Error amplifier could not reach the load gate level.** At ss_hot the PMOS loads need
  pbias near 0.1 V, below the output range of a one-stage NMOS-input amplifier. Fix: two
  stages, with the dominant pole on pbias.
- **Mux and predriver tails short at ss_cold.** The PMOS copies feeding the tail diodes ran in
  triode. Fix: a low-density PMOS mirror and a diode whose drain sits where the tail's does.
- **Replica scale error.** A replica at 1/12 of the tail but 1/12.8 of the other devices left
  the mux low level 21 mV off at ss_hot. Fix: every mux size a multiple of 16 and the
  replica at exactly 1/16.
- **Mux tail in triode at ss_hot.** The data device is a source follower from vdd, so its
  gate-source voltage and two switch drops left the tail drain at 54 to 64 mV. Fix: data
  devices of 128 fins, switches of 160 and a tail of 256 fins at 2.9 uA a fin; the tail
  drain is 0.155 V at ss_hot (``benches/bias.sp``).
- **Mux loop overshoot at ff_cold.** 15% with 1 pF; the dominant capacitor is now 2 pF.
- **Driver bench stopped with "timestep too small"** at n = 16 with the real termination.
  Fix: Gear integration and source resistance on the static code lines in the deck.
- **Off-side leakage of the driver at ss_hot** lowers the launch swing to 0.335 Vppd and reads
  0.28 dB of de-emphasis at code 0. Not fixed: the row holds with 12% margin.
- **Driver total current moves with the code** by up to 4% (7.70 to 8.04 mA at ss_cold),
  because a steered unit's drain sits at the post source node. Not fixed.

Clocking
--------

- **First phase buffer far too weak for the real phase line.** It was sized for 2.5 fF, but
  each phase line carries four 160-fin mux switch gates and a retimer clock, 16 to 18 fF of
  gate charge. Its edges were 52 to 58 ps at ss_cold, and with the first retimer the mux
  handover glitch was 91 mV at tt and 119 mV at ss_cold. Fix: four stages (2+3, 2+4, 20+28,
  72+120 fins). These runs were exploration runs outside the project's benches and are not
  kept; the final figures are in ``benches/phase_buffer.sp`` and ``benches/mux8_phases.sp``.
- **A symmetric phase leaves a gap at every handover.** The outgoing lower switch and the
  incoming upper switch each need 0.45 to 0.5 V on the gate, so near the phase crossing
  neither branch conducts and the mux tail node falls (0.19 to 0.12 V at ss_cold). With a
  balanced buffer (high time 247.5 ps) the mux low output rose 67 mV at tt and 113 mV at
  ss_cold. Fix: the second stage pulls up with twice the fins it pulls down with, so every
  phase rises early and falls late and stays high 6.5 ps longer than its input. Swept high
  times gave a glitch (tt / ss_cold) of 14 / 41 mV at 253.6 ps, 25 / 27 mV at 256.9 ps and
  29 / 35 mV at 260.6 ps, where the data edge slows to 20 ps; 256.9 ps has the smallest worst
  case. About 22 to 27 mV remains at every corner from the charge on the idle branches'
  top nodes, which the phases cannot reach.
- **Rising phase edge of 13 ps at ss_hot.** The switch channels form near 0.45 V and stall the
  rising edge there. Fix: 120 PMOS against 72 NMOS fins in the output stage; 11.5 ps at ss_hot.
- **First retimer output stage could not drive two 128-fin data gates.** Its edges were 74 ps at
  ss_cold, and the mux switches kicked q and qb by 244 mV, so four setup cases failed in
  ``benches/retimer.sp``. Fix: two inverters on each latch node (3+3 then 16+16 fins); now
  12.3 ps edges, 37 ps clock to q at ss_cold and kicks of 36 to 45 mV.
- **q and qb crossing moved with the inverter ratios** from 32% to 78% of vdd at tt. Equal
  sides in both stages cross at 49 to 51% of vdd at every corner.
- **Retimer bench set its data against a fixed clock delay.** The new buffer's delay spreads
  from 21 to 36 ps over corners, so the setup check failed at ss_hot and the hold check at
  ff_cold with a 5 ps margin. Fix: the bench places data against the middle of the spread
  with a 10 ps margin.
- **Block benches with retimers lost their operating point at ss_cold**, because the slave
  latches are bistable with every clock low. The block benches set a ``.nodeset`` on each
  retimer's latch node. The lane starts from the bias point instead (see Lane).
