Block benches
=============

These are schematic figures (ngspice, ASAP7 BSIM-CMG, 0.15 fF of wire load a net) from the
block decks in ``benches/``, each run with ``scripts/run_deck benches/NAME.sp CORNER`` while the
blocks were sized, on the netlists of commit 5ce24fd. The circuits have changed in several
commits since then (the bias loops, the split matched devices, the junction geometry, the
predriver replica and the driver's bias chain), so the tables below are a record of that netlist,
not of the present one. The present netlist's figures come from the sign-off benches and are in
the README's results, each with the run that made it.

Driver and predrivers
---------------------

``benches/launch_path.sp``: the phase buffers, the main mux, both predrivers and the driver at code
0 into the reference load, sending a run of eight ones, then 01010101 and 10101010 after long zeros.
It gives the link model its pad step and the mux output's settling; the lane bench runs it at
each corner, and its figures are printed by the lane bench (mux_slow_share, mux_slow_tau_ps).

``benches/driver.sp``: the real predrivers drive the driver into the reference load (termination
at the corner's code, pad, and a matched lossless line into 50 ohm to vdd), eight ones and eight
zeros, code n = 0 (``--param n=0 --param tcode=CODE``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - termination code
     - 71
     - 43
     - 40
     - 99
     - 99
   * - launch swing (Vppd)
     - 0.389
     - 0.380
     - 0.335
     - 0.401
     - 0.389
   * - de-emphasis at n = 20 (dB)
     - 7.90
     - 7.40
     - 6.82
     - 8.21
     - 7.95
   * - driver tail (mA)
     - 7.91
     - 7.70
     - 7.61
     - 8.04
     - 8.13
   * - driver source node, minimum (V)
     - 0.251
     - 0.191
     - 0.198
     - 0.302
     - 0.320
   * - predriver high / low (V)
     - 0.700 / 0.450
     - 0.665 / 0.426
     - 0.661 / 0.421
     - 0.735 / 0.475
     - 0.734 / 0.484
   * - pad 10-90% edge (ps)
     - 15.4
     - 16.0
     - 20.0
     - 12.0
     - 16.4

De-emphasis at tt against the code (dB), monotonic with a largest step of 0.57 dB:

==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
0    1    2    3    4    5    6    7    8    9    10   11   12   13   14   15   16   17   18   19   20
==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
0.08 0.38 0.67 0.97 1.27 1.58 1.91 2.24 2.58 2.93 3.30 3.68 4.07 4.48 4.90 5.34 5.81 6.29 6.80 7.34 7.90
==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====

Predriver peaking
-----------------

``benches/predriver.sp`` and ``benches/predriver_ac.sp``: load impedance of one side at 10 GHz
over DC, with the cross-coupled gates, with Rs shorted, and with Rs alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - \|Z(10 GHz)\|/\|Z(DC)\|: design / Rs shorted / Rs alone
     - 1.037 / 0.992 / 0.929
     - 1.053 / 0.994 / 0.938
     - 1.044 / 0.995 / 0.943
     - 1.014 / 0.986 / 0.921
     - 1.009 / 0.992 / 0.929
   * - predriver 10-90% edge, design (Rs shorted) (ps)
     - 17.6 (23.6)
     - 16.2 (23.5)
     - 19.4 (23.5)
     - 17.5 (25.7)
     - 20.8 (23.7)
   * - low-level undershoot (V)
     - 0.037
     - 0.096
     - 0.023
     - 0.017
     - 0.001

Multiplexer
-----------

``benches/mux8.sp`` loads the mux with the real predriver; ``benches/mux8_phases.sp`` drives it
from real phase buffers and retimers and reads the glitch at each phase handover.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - low level / swing (V)
     - 0.387 / 0.310
     - 0.362 / 0.300
     - 0.371 / 0.290
     - 0.409 / 0.324
     - 0.413 / 0.319
   * - tail drain at mid-UI / its saturation voltage (V)
     - 0.242 / 0.098
     - 0.189 / 0.091
     - 0.158 / 0.128
     - 0.303 / 0.079
     - 0.280 / 0.114
   * - 10-90% edge with real phases (ps)
     - 16.4
     - 16.2
     - 17.8
     - 19.0
     - 19.5
   * - handover glitch with real phases (mV)
     - 25.0
     - 26.7
     - 22.0
     - 27.2
     - 21.5

Clocking
--------

``benches/phase_buffer.sp`` drives two real multiplexers and a retimer from one phase line;
``benches/retimer.sp`` drives the data gates of two real multiplexers.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - phase buffer delay (ps)
     - 30.5
     - 34.9
     - 39.7
     - 24.4
     - 27.8
   * - phase rise / fall (ps)
     - 8.1 / 6.6
     - 8.4 / 6.8
     - 11.5 / 8.9
     - 5.4 / 4.8
     - 8.2 / 6.7
   * - phase high time (ps, 256.5 intended)
     - 256.8
     - 257.7
     - 257.3
     - 256.0
     - 256.2
   * - retimer clock to q (ps)
     - 31.2
     - 37.2
     - 43.0
     - 23.6
     - 27.4
   * - retimer q, qb 10-90% edge (ps)
     - 11.3
     - 12.3
     - 17.2
     - 8.2
     - 10.7

Serializer
----------

``benches/serializer.sp`` clocks the kit-cell netlist at 2 GHz, loads three words and checks
119 bits and phases. With the d registers on the clock pin's own net, clock to d is 38.2 to
40.4 ps at tt, 43.8 to 46.8 ps at ss_cold, 49.0 to 53.2 ps at ss_hot, 30.7 to 32.0 ps at
ff_cold and 34.9 to 36.5 ps at ff_hot (netlist of b73fcac), with no bit wrong at any corner.
The early side lies before the d budget's 40 ps at tt, ff_cold and ff_hot (row
serializer_d_early, an open item).

Termination and supply
----------------------

``benches/termination.sp`` sweeps all 128 codes with the pad at vdd less 0.1 V. A code bit at 1
turns its trim leg off, so the resistance rises with the code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code nearest 50 ohm
     - 71
     - 43
     - 40
     - 99
     - 99
   * - error at that code (%)
     - +0.31
     - +0.12
     - -0.08
     - -0.09
     - +0.17
   * - room to code 0 / 127
     - 71 / 56
     - 43 / 84
     - 40 / 87
     - 99 / 28
     - 99 / 28
   * - change from idle to low level (%)
     - 0.06
     - 0.06
     - 0.29
     - 0.02
     - 0.67
   * - largest step (% of conductance)
     - 0.709
     - 0.594
     - 0.573
     - 0.897
     - 0.873

``benches/supply.sp`` checks the supply network: without the damping resistor it resonates at
649.75 MHz with a Q of 122 (known answer 649.7 MHz). With the decap's 1.5 ohm the impedance
peak is 4.65 ohm at 668 MHz with a Q of 1.6 at tt, and 6.72 ohm at 732 MHz with a Q of 2.2 at
ff, a decay time of about 1 ns.

Calibration loop
----------------

``benches/cal_loop.sp`` closes the termination calibration on transistors. termcal runs in
Icarus inside ngspice through d_cosim and drives the replica's code and the comparator's swap
through bridges with 30 ps edges and 200 ohm. The replica node carries its pad and the 600 ohm
reference, and clk500 is a sine squared by two inverters. cal_enable is low in the operating
point, so the divider starts at vdd and its settling is in the loop. The run stops when finished
rises and fails if termcal has not finished within the sequencer's calibration time-out.
``scripts/mite_bench cal_loop`` then runs the model's calibration on the same corner's replica
table and nominal comparator offset, and reads the leg at the found code at the pad's high and
low data levels. In the transistor runs below, termcal takes its first decision 10 ns after
cal_enable with no settling wait. The first search then ends low on the unsettled reference, so
every corner misses the code row, and tt and the fast corners miss the termination row. The tt
run is of f3c620e and the others of 8d174d5, whose deck differs only in comments and in how the
fail flag is read.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - found code
     - 51
     - 29
     - 27
     - 81
     - 81
   * - model code
     - 70
     - 42
     - 39
     - 100
     - 99
   * - leg at the found code, high / low level (ohm)
     - 43.90 / 43.95
     - 46.19 / 46.25
     - 46.38 / 46.59
     - 43.02 / 43.04
     - 43.18 / 43.38
   * - termination error (%)
     - 12.20
     - 7.62
     - 7.25
     - 13.96
     - 13.64
   * - reference above its settled level at the first decision (mV)
     - 58.1
     - 77.1
     - 74.4
     - 33.0
     - 31.7
   * - loop deck CPU (s)
     - 108.5
     - 109.8
     - 99.7
     - 114.2
     - 108.1
