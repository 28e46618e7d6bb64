Lane time step
==============

This file is written by ``scripts/step_check.py`` (``make step-check``), run on 2026-12-21.

The lane deck runs at a maximum step of 2p. Each corner's lane bench is run at that step,
and the same deck and stimulus are then run at 1p. The step holds where the far-end
eye height is within 2 mV and its width within 0.01 UI of the
1p run. Figures are from schematic transistors, and CPU time is ngspice's own
(process rusage), taken with other runs on the machine.

.. csv-table::
   :header: corner, height at 2p (mV), at 1p (mV), width at 2p (UI), at 1p (UI), CPU s a bit at 2p, at 1p, within limits

   tt, 146.25, 147.65, 0.8080, 0.8000, 2.15, 3.52, yes
   ss_cold, 138.93, 140.29, 0.8320, 0.8240, 2.19, 3.58, yes
   ss_hot, 132.97, 134.50, 0.8080, 0.8000, 2.12, 3.50, yes
   ff_cold, stopped at 5.6575 ns, , , , , , no
   ff_hot, 135.09, 136.64, 0.7760, 0.7680, 2.21, 3.56, yes

Outside the limits or stopped at ff_cold. The lane bench repeats a run that stops at 2p at 1p.

Every run used the netlist of commit 828dd81 (the circuits and lane deck of d9e7f48). The runs at tt, ss_cold, ss_hot and ff_hot were made by this script, two corners at a time beside two other lane runs. The ff_cold record is the lane bench's own run at ff_cold on the netlist of d9e7f48, whose 2p run stopped at 5.6575 ns and whose 1p repeat gave 153.22 mV and 0.784 UI with 0 errors in 127 bits, at 7.63 CPU s a simulated bit for both runs together.
