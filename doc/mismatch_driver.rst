Seeded driver bench
===================

The seeded driver bench (``scripts/mite_bench mismatch_driver``, all corners with
``make mismatch-driver``) holds the de-emphasis range, step and monotonicity, the launch swing
and the termination to the specification's limits under mismatch. Each figure is the nominal
pad transient (codes 0 and 16 to 20) plus the seed's change in the driver's DC currents, over
the fixed seeds 1 to 16 with 10 mV sigma of threshold on every device instance of the driver,
the predrivers, the termination legs and the replica. The bias block is nominal.

The bench takes 25 to 48 minutes a corner with other runs on the machine, because some seeds'
DC sweeps (21 codes and 4 data states) converge slowly. It ran past its 40-minute limit in the
sign-off run of commit c50c24f, so it is a recorded sweep and not part of the sign-off
configuration, and its rows stand in ``signoff/pending``.

Runs on the netlist of commit c50c24f, schematic transistors, 2026-12-21, each made alone with
``scripts/mite_bench mismatch_driver --corner CORNER`` beside about ten other runs:

.. csv-table::
   :header: figure, limit, tt, ss_hot, ff_hot

   de-emphasis at code 20 (dB), at least 6, 7.584 (seed 7), 7.391 (seed 7), 6.136 (seed 3)
   largest step (dB), at most 1, 0.785 (seed 10), 0.684 (seed 10), 0.790 (seed 10)
   reversals, 0, 0, 0, 0
   launch swing (Vppd), at least 0.30, 0.369 (seed 2), 0.344 (seed 2), 0.303 (seed 4)
   termination error (%), at most 8, 0.487 (seed 4), 1.640 (seed 14), 0.529 (seed 3)
   nominal launch swing (Vppd), , 0.399, 0.364, 0.385
   CPU s of the bench, , 1454, 2775, 2502

Every figure run is within its limit. The launch swing at ff_hot is 1% above the limit on
seed 4. The bench was not run to the end at ss_cold and ff_cold. In the sign-off run of
c50c24f the seeded replica's run at ss_cold failed on seed 5 (its off-current operating point
came out as nan), so the replica deck also needs a more robust start under mismatch. In
that run tt and ff_hot finished (1616 s and 2267 s) with the same figures as the table, and
ss_hot and ff_cold ran past the 40-minute limit.
