Seeded driver bench
===================

The seeded driver bench (``scripts/mite_bench mismatch_driver``, all corners with
``make mismatch-driver``) holds the de-emphasis range, step and monotonicity, the launch swing
and the termination to the specification's limits under mismatch. Each figure is the nominal
pad transient plus the seed's change in the driver's DC currents, over the fixed seeds 1 to 16
with 10 mV sigma of threshold on every device instance of the driver, the predrivers, the
termination legs and the replica. The bias block is nominal.

The pad transients run at codes 0, 16 and 20. The other codes take the difference between pad
and DC de-emphasis interpolated between their neighbours. At codes 17 to 19 the interpolated
difference was within 0.0002 dB of the transient's at tt and ss_hot.

Method
------

The driver's currents at all 21 codes and 4 data states come from one DC sweep that walks
every code at one data state, changes one data bit, and walks the codes back. Each code takes
10 steps, with the code line rising along a cubic so that most steps fall where the steer's
inverter switches, and each data change takes 10 steps. With whole steps, and with the data
state as the inner sweep, Newton failed at most points and fell back to gmin stepping from the
start, at about 3000 iterations a point.

The nominal cells' operating point at the start of the sweep is solved once a corner and given
to every seed's deck as a node set, so that a seed's first operating point takes about 6
iterations instead of about 3000. A node set does not move the solution of these circuits,
which have one operating point. An operating point that still fails falls back to gmin stepping, which
costs time but not accuracy (twice on each of 4 of the 16 seeds at tt).

The seeded replica deck holds ``enable_b`` low through its node set, which its off-current
operating point with enable low does not always survive. On the committed netlist of
14b48f0 that operating point is nan at ss_cold on seed 5. A seed's replica run that fails is
run again with ``.option rshunt=1e12``, and the bench prints a line saying so. The shunt is
1 pA a node against replica levels of about 1 mV a code, and the nearest code was the same
(42) in the failed and the repeated run. A run that fails again fails the bench.

Results
-------

Runs on the netlist of commit 14b48f0 with junction geometry being added to the circuits at
the same time, which moves no DC figure but may have given the pad transients either of two
junction estimates, schematic transistors, each made alone with
``scripts/mite_bench mismatch_driver --corner CORNER`` beside about ten other runs:

.. csv-table::
   :header: figure, limit, tt

   de-emphasis at code 20 (dB), at least 6, 7.581 (seed 7)
   largest step (dB), at most 1, 0.786 (seed 10)
   reversals, 0, 0
   launch swing (Vppd), at least 0.30, 0.369 (seed 2)
   termination error (%), at most 8, 0.487 (seed 4)
   nominal launch swing (Vppd), , 0.399
   CPU s of the bench, , 878

Against the earlier sweep of commit c50c24f (tt 7.584, 0.785, 0, 0.369 and 0.487 on the same
seeds) the figures at tt agree within 0.003 dB, and the bench took 878 CPU s instead of 1454.
The goal of about 600 CPU s a corner is not met. The three pad transients take about 60 to 80
CPU s each, and each seed's driver deck about 25 CPU s.

At ss_cold the bench was stopped on seed 2 and not run to the end. The nominal figures there
are 8.226 dB of DC de-emphasis at code 20, 0.371 Vppd of launch swing, replica code 42 and
0.515% of termination error, and seed 1 gave 8.222 dB, a largest step of 0.659 dB, no
reversal, 0.398 Vppd and 0.567%. Seed 1's driver deck fell back to gmin stepping 9 times, and
seed 2's had run for 320 CPU s without finishing, so the steps of the sweep are still too
coarse where the steer's inverters switch at the cold corner. The bench was not run at ss_hot,
ff_cold and ff_hot in this form.
