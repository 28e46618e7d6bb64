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

   tt, 142.34, 143.93, 0.8000, 0.7920, 2.37, 3.71, yes
   ss_cold, 137.52, 138.63, 0.8240, 0.8240, 2.43, 3.60, yes
   ss_hot, 128.13, 129.66, 0.8000, 0.7920, 2.25, 3.59, yes
   ff_cold, stopped at 0.9115 ns, , , , , , no
   ff_hot, 128.80, 130.41, 0.7600, 0.7600, 2.35, 3.70, yes

Outside the limits or stopped at ff_cold. The lane bench repeats a run that stops at 2p at 1p.

Every run used the netlist of commit 6ad3372, with junction geometry on every device. The 2p figures are the lane benches of the sign-off run of 6ad3372, and the 1p runs were made on their stimulus with scripts/step_check.py --reference-from, three at a time beside the sign-off run of 28dcedd. The ff_cold lane of that run stopped at 2p at the reset release and was repeated at 1p by the bench, giving 150.15 mV and 0.768 UI with 0 errors in 127 bits. On the netlist of 828dd81, without junctions, the 2p step was within the limits at the other four corners too, and the ff_cold run stopped at 5.6575 ns.
