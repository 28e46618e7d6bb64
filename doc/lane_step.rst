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

   ss_hot, 132.93, 134.47, 0.8080, 0.8000, 3.64, not recorded, yes
   ss_cold, 138.91, 140.26, 0.8320, 0.8240, 3.87, not recorded, yes
   ff_hot, 135.03, 136.58, 0.7760, 0.7680, 3.83, not recorded, yes
   ff_cold, stopped at 5.6575 ns, , , , , , no

Outside the limits or stopped at ff_cold. The lane bench repeats a run that stops at 2p at 1p.

Not in this record: tt.

The runs at ss_hot, ss_cold and ff_hot used the netlist before the bias block was rebuilt and the matched devices of the mux, predriver and driver were split into parallel instances; the run at ff_cold used the final netlist, as did the sign-off lane at ff_cold, which stopped at the same time point and was repeated at 1 ps. With the earlier netlist the ff_cold run stopped at 3.6575 ns. At tt, runs of the earlier netlist on one stimulus (lead-in 5.2 ns, 213 bits) gave 152.1 mV and 0.84 UI at 2 ps against 153.5 mV and 0.84 UI at 1 ps, for 3.64 against 5.92 CPU s a bit.
