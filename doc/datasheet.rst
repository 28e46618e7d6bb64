MITE transmitter slice
======================

MITE is a 16 GBd NRZ transmitter slice for chiplets on an organic package. It takes a 32-bit
word at 500 MHz, serializes it on eight phases of 2 GHz and launches it, with two-tap
de-emphasis by current steering, from an open-drain driver with a calibrated 50 ohm termination
to the rail at each pad into a 30 mm package line. The logic brings the lane up, calibrates the
termination against a quarter-conductance replica and generates PRBS7. The design is on the
ASAP7 LVT FinFET models at 0.7 V and has no layout yet, so every figure comes from schematic
transistors or from the project's link model, as each row says.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - tt
     - 0.700
     - 25
     - nominal
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 20% high
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 20% high
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 20% low
   * - ff_hot
     - ff
     - 0.735
     - 125
     - 20% low

The far end of the line is 50 ohm per side to 0.7 V with 150 fF of pad capacitance. The bias
takes a reference current of 100 uA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - w0 to w31
     - in
     - data word, captured on clk500
   * - phase0 to phase7
     - in
     - eight phases of 2 GHz, phase k rising k UI after phase 0
   * - rst_n
     - in
     - synchronous reset of the logic, active low
   * - iref
     - in
     - bias reference current, 100 uA
   * - rref
     - out
     - replica node, to a 600 ohm resistor to ground off the die
   * - padp, padn
     - out
     - differential line output
   * - clk500
     - out
     - word clock, clk2g divided by four
   * - vdd, vss
     - supply
     - 0.7 V

The logic reaches its registers through a synchronous port (addr[3:0], wdata[7:0], we and
rdata[7:0]) on clk500.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - fields
   * - 0
     - CTRL
     - [0] enable, [1] prbs_select, [2] start_cal (clears itself)
   * - 1
     - DEEMPH
     - [4:0] n, post tap n of 64 units; a write above 20 stores 20
   * - 2
     - TERM
     - [6:0] termination code (reset 71), [7] override
   * - 3
     - STATUS
     - [2:0] state (0 reset, 1 bias wait, 2 calibration, 3 driver on, 4 data), [3] cal_done,
       [4] cal_fail, [5] timeout

With CTRL.enable set the sequencer waits 512 ns for the bias, calibrates the termination in
two binary searches (the second with the comparator inputs swapped), turns the driver on and
enters data. The link model chooses DEEMPH by sweeping every code over the same bits.

Results
-------

The tables below are written by ``scripts/results_table.py`` from a sign-off run's values and
lane logs, and the run is named in their first line.

.. results:begin
.. results:end

Plots
-----

Each plot is a small PNG made by a committed script, named beside it.

.. image:: channel_loss.png

Loss of the 30 mm line, the analytic model against its SPICE ladder (``make -C channel test``).

.. image:: eye_tt.png

Far-end eye at tt, schematic transistors, 127 compared bits of the lane run of the sign-off run
named in the results, drawn by ``scripts/plot_eye.py``.

.. image:: eye_ss_hot.png

Far-end eye at ss_hot, the slow corner, from the same run and script.

.. image:: bathtub.png

Bathtub of the link model's statistical eye at ss_hot, from the lane run at ss_hot of the same
sign-off run, drawn by ``scripts/plot_bathtub.py``. It is a model estimate with 0.5 ps rms of
random jitter, 20 mVpp of supply ripple through the launch path's delay against vdd, the
run's deterministic data edges and no voltage noise.

.. image:: training_trace.png

The logic's calibration searches and the model's de-emphasis sweep (``make -C model plot``, on
the typed-in development figures of ``tests/cases/model/params_tt.txt``).

.. image:: wire_loads.png

Eye height and width with the wire load on the mux outputs and predriver nodes doubled
(``doc/wire_loads.rst``).
