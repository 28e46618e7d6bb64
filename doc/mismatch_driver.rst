Seeded driver bench
===================

The seeded driver bench (``scripts/mite_bench mismatch_driver``, all corners with
``make mismatch-driver``) holds the de-emphasis range, step and monotonicity, the launch swing
and the termination to the specification's limits under mismatch. Each figure is the nominal
pad transient plus the seed's change in the driver's DC currents, over the fixed seeds 1 to 16
with 10 mV sigma of threshold on every device instance of the driver, the bias block's
reference diode and its cascode, the predrivers, the termination legs and the replica. The rest
of the bias block is nominal. The units copy the reference diode with no stage between, so the
bench also prints the worst seed's total driver current at code 0 from 8 mA
(seed_driver_current_error_pct), which no row gates.

The DC method carries the nominal pad edge, which does not hold for a seed whose predriver
swing collapses: seed 4 at ff_hot read 8.768 dB by it against 8.300 dB in its own pad transient
(netlist of 7bdc422). The bench therefore also runs pad transients at codes 0 and 20 on the
three worst seeds of the DC screen, taken in turn from the seeds ranked by launch swing and by
de-emphasis at code 20, each with its own device draws. The launch swing and the de-emphasis at
code 20 take the worse of the two methods, and the step and reversals are read on the seed's
curve moved onto its own pad values at codes 0 and 20 where that is worse. The bench also prints
the data-state difference of the pad current at code 0 for every seed. The figures below are a
record of the DC method alone on its netlist; the sign-off run holds the present ones.

The nominal pad transients run at codes 0, 16 and 20. The other codes take the difference between pad
and DC de-emphasis interpolated between their neighbours. At codes 17 to 19 the interpolated
difference was within 0.0002 dB of the transient's at tt and ss_hot.

Method
------

The driver's currents at all 21 codes and 4 data states come from one DC sweep of a single
source. The sweep takes the codes in order. At each code it changes one data bit at a time,
in Gray order, so that three changes visit the four states, and it then steps to the next code
in the last state. Even codes go from zero run to one first, one run and zero first, and odd
codes the other way round. A data change takes 10 steps and a code line rises from 0 to vdd in
40 even steps, which is 1431 points a seed.

We keep three rules for the sweep, because breaking each one sent Newton into gmin stepping at
ss_cold, at about 3000 iterations a point, and three times made the sweep stop with trouble at
node ``iref``:

- Every step is small. The steer's inverter switches within about 10 mV of its code line, and
  while both of the steer's switches are off its unit node drops by about 0.2 V. Code steps of
  5% of vdd failed 10 times on one seed, and steps of 2.5% not once. The cubic sweep of d9e7f48,
  in 10 steps a code, failed 3 times in the first 10 codes.
- No step is followed by a much smaller one. One step of 30% of vdd followed by steps of 1.8%
  failed at the second step, while the same second step cut into ten went through.
- Every node that a stimulus reads is a continuous function of the swept source. The block
  index and the step within the block are computed inside each stimulus from the swept source.
  Read from nodes of their own, they lagged by one Newton iteration, and at a block boundary a
  stale data bit flipped the predrivers inside an iteration.

The nominal cells' operating point at the start of the sweep is solved once a corner and given
to every seed's deck as a node set, so that a seed's first operating point takes about 6
iterations instead of about 3000. A node set does not move the solution of these circuits,
which have one operating point. A sweep point that still fails falls back to gmin stepping,
which costs time but not accuracy.

On seed 2 at ss_cold this sweep took 4815 Newton iterations and 18 CPU s without a fallback,
against 303 CPU s for the cubic sweep of d9e7f48. Its currents agreed with that sweep's within
1.7e-5 of their value at every code and state, and its DC de-emphasis within 0.0002 dB.

The seeded replica deck holds ``enable_b`` low through its node set, and its operating points
do not always survive that at ss_cold. On the netlist of 14b48f0 the off-current operating
point was nan on seed 5, and on the netlist of d9e7f48 the first point of the code sweep failed
on seed 14, also with a shunt on every node. A seed's replica run that fails is run again with
``.option klu`` and then with ``.option rshunt=1e12``, and the bench prints a line for each.
KLU solves the same equations as Sparse with another pivoting. On seed 1 at ss_cold its 128
replica levels were within 7 uV of Sparse's against a step of 0.98 mV a code, with the same
nearest code (42). The shunt is 1 pA a node against replica levels of about 1 mV a code, and
the nearest code was the same (42) in the failed and the repeated run of seed 5. A run that
fails every retry fails the bench.

Results
-------

Runs on the netlist of commit d9e7f48 with the sweep above, schematic transistors, each made
with ``scripts/mite_bench mismatch_driver --corner CORNER`` and finished at every corner, two
at a time beside other runs on the machine:

.. csv-table::
   :header: figure, limit, tt, ss_cold, ss_hot, ff_cold, ff_hot

   de-emphasis at code 20 (dB), at least 6, 7.586 (seed 7), 7.606 (seed 7), 7.391 (seed 7), 7.481 (seed 9), 6.137 (seed 3)
   largest step (dB), at most 1, 0.786 (seed 10), 0.803 (seed 16), 0.686 (seed 10), 0.850 (seed 16), 0.790 (seed 10)
   reversals, 0, 0, 0, 0, 0, 0
   launch swing (Vppd), at least 0.30, 0.369 (seed 2), 0.342 (seed 2), 0.344 (seed 2), 0.382 (seed 2), 0.303 (seed 4)
   termination error (%), at most 8, 0.487 (seed 4), 0.628 (seed 2), 1.640 (seed 14), 0.116 (seed 16), 0.529 (seed 3)
   nominal launch swing (Vppd), , 0.399, 0.371, 0.364, 0.420, 0.385
   replica code, , 70, 42, 39, 99, 99
   CPU s of the bench, , 389, 419, 305, 501, 225

Every corner is inside the goal of about 600 CPU s. A seed's driver deck took about 10 CPU s at
tt and 18 CPU s at ss_cold. It fell back to gmin stepping once on seeds 3 and 16 and on the
nominal cells at ss_cold, and once on seeds 2, 3 and 15 at ff_cold, and never at tt, ss_hot
and ff_hot. The replica retries were needed at ss_cold (KLU on seeds 5, 13 and 14) and at
ff_cold (KLU on seeds 8 and 12, and the shunt on seeds 7, 10 and 13).

At ff_hot two figures are close to their limits: 6.137 dB of de-emphasis on seed 3 and
0.303 Vppd of launch swing on seed 4.

On the cells of seeds 7 and 10 at tt the cubic sweep of d9e7f48 and this one gave the same
leg impedances and switched current, currents within 2.1e-5 of their value at every code and
state, and DC de-emphasis within 0.00014 dB at every code. The record for the netlist of
14b48f0 (7.581 dB on seed 7 and 0.786 dB on seed 10 at tt) used the 3.2 ns pad transient, so
the 0.005 dB it differs by at code 20 come from the pad transient.
