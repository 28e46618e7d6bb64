Driver time step
================

The pad transients of the driver bench (``benches/driver.sp``) were run at a maximum step
of 1p and of 0.5p on the same deck, at codes 0, 16 and 20, each at the corner's
termination code nearest 50 ohm. The longer step holds where the de-emphasis is within
0.01 dB, the swing (eighth bit, high less low) within 0.5 mV and the pad current edge within 0.2 ps
of the 0.5p run. We also compare the shift of the pad crossing per volt of supply at
code 0, which the lane's model takes from the same deck, and hold it to no limit.

Made by ``scripts/driver_step.py`` on the netlist of commit 721658b, from schematic
transistors, one run at a time with other runs on the machine. CPU time is ngspice's own
(process rusage).

.. csv-table::
   :header: corner, code, de-emphasis at 0.5p (dB), at 1p, swing at 0.5p (mV), at 1p, current edge at 0.5p (ps), at 1p, CPU s at 0.5p, at 1p, within limits

   tt, 0, 0.0931, 0.0946, 394.38, 394.38, 14.001, 14.056, 38.6, 26.1, yes
   tt, 16, 5.9532, 5.9541, 203.59, 203.59, 6.331, 6.403, 33.9, 22.5, yes
   tt, 20, 8.1867, 8.1876, 156.76, 156.76, 5.105, 5.179, 36.3, 15.3, yes
   ss_cold, 0, 0.0331, 0.0340, 369.57, 369.57, 10.225, 10.259, 41.7, 22.1, yes
   ss_cold, 16, 5.9121, 5.9128, 189.64, 189.64, 4.810, 4.837, 41.8, 28.0, yes
   ss_cold, 20, 8.1977, 8.1985, 145.40, 145.40, 3.892, 3.910, 30.8, 16.4, yes
   ss_hot, 0, 0.1220, 0.1244, 341.46, 341.46, 16.732, 16.761, 36.9, 23.9, yes
   ss_hot, 16, 5.8605, 5.8623, 184.46, 184.46, 8.482, 8.511, 37.8, 22.7, yes
   ss_hot, 20, 7.7205, 7.7219, 147.68, 147.68, 7.303, 7.334, 38.0, 14.4, yes
   ff_cold, 0, 0.0837, 0.0842, 419.90, 419.90, 13.451, 13.473, 38.9, 25.7, yes
   ff_cold, 16, 5.9988, 5.9996, 213.66, 213.66, 5.821, 5.835, 37.8, 25.6, yes
   ff_cold, 20, 8.3468, 8.3476, 162.67, 162.67, 4.470, 4.490, 37.7, 22.0, yes
   ff_hot, 0, -0.2787, -0.2767, 366.41, 366.41, 23.461, 23.476, 35.4, 24.3, yes
   ff_hot, 16, 5.6643, 5.6666, 198.24, 198.24, 9.795, 9.862, 43.5, 24.5, yes
   ff_hot, 20, 7.5343, 7.5362, 159.22, 159.22, 7.957, 8.029, 36.1, 14.9, yes

The 1p runs took 328 CPU s against 565 at 0.5p (42% less), counting the
codes above and not the supply runs.

.. csv-table::
   :header: corner, pad delay at 0.5p (ps/V), at 1p (ps/V)

   tt, 12.136, 11.993
   ss_cold, 8.347, 8.272
   ss_hot, 8.967, 8.908
   ff_cold, 23.803, 23.625
   ff_hot, 21.359, 21.743

Every run is within the limits, so the deck runs at 1p.
