Wire loads
==========

The mux outputs and the predriver nodes carry 0.15 fF of estimated wire load on each net.
Here both are doubled to 0.30fF in the whole transistor lane, once sending PRBS7 at the
code that the logic chose on the model (the lane bench) and once at the lowest code reaching
6 dB at the pad (the ripple bench). The codes come from the nominal block benches, so only
the lane deck changes. The report gates nothing.

Made by ``scripts/wire_loads.py`` (``make wire-loads``), run on 2026-12-21, from schematic
transistors, 127 counted bits a run. The nominal runs are the lane and ripple benches of the sign-off run of commit 28dcedd (the doubled runs were made on the tree of 6ad3372, whose circuits and lane and ripple decks are the same, both with junction geometry).

.. csv-table::
   :header: corner, eye height (mV), doubled, change, eye width (UI), doubled, change, ripple (mVpp), doubled, change, lane errors nominal / doubled

   tt, 142.3, 142.1, -0.2, 0.800, 0.792, -0.008, 4.37, 4.38, +0.01, 0 / 0
   ss_cold, 137.5, 137.4, -0.1, 0.824, 0.824, +0.000, 4.25, 4.26, +0.01, 0 / 0
   ss_hot, 128.1, 127.7, -0.5, 0.800, 0.792, -0.008, 3.52, 3.51, -0.01, 0 / 0
   ff_cold, 150.2, 150.0, -0.2, 0.768, 0.768, +0.000, 4.39, 4.47, +0.08, 0 / 0
   ff_hot, 128.8, 128.4, -0.4, 0.760, 0.768, +0.008, 4.58, 4.59, +0.01, 0 / 0

.. image:: wire_loads.png
