Wire loads
==========

The mux outputs and the predriver nodes carry 0.15 fF of estimated wire load on each net.
Here both are doubled to 0.30fF in the whole transistor lane, once sending PRBS7 at the
code that the logic chose on the model (the lane bench) and once at the lowest code reaching
6 dB at the pad (the ripple bench). The codes come from the nominal block benches, so only
the lane deck changes. The report gates nothing.

Made by ``scripts/wire_loads.py`` (``make wire-loads``), run on 2026-12-21, from schematic
transistors, 127 counted bits a run. The nominal runs are the lane and ripple benches of the sign-off run of commit e0eec3c (the doubled runs were made on the tree of d9e7f48, whose circuits and lane and ripple decks are the same).

.. csv-table::
   :header: corner, eye height (mV), doubled, change, eye width (UI), doubled, change, ripple (mVpp), doubled, change, lane errors nominal / doubled

   tt, 146.2, 146.1, -0.2, 0.808, 0.808, +0.000, 3.87, 3.87, +0.00, 0 / 0
   ss_cold, 138.9, 138.8, -0.1, 0.832, 0.824, -0.008, 4.25, 4.26, +0.01, 0 / 0
   ss_hot, 133.0, 132.5, -0.4, 0.808, 0.800, -0.008, 3.57, 3.53, -0.04, 0 / 0
   ff_cold, 153.2, 153.0, -0.2, 0.784, 0.776, -0.008, 4.32, 4.28, -0.04, 0 / 0
   ff_hot, 135.1, 134.7, -0.4, 0.776, 0.776, +0.000, 4.43, 4.41, -0.02, 0 / 0

.. image:: wire_loads.png
