Design review findings
======================

The architecture was reviewed before design work (R1 to R11), and a second reading of the
architecture and the specification added two cases (S1, S2). This table holds every finding,
our fix, and the run or test that covers it. Where the covering part is not built yet the row says so, and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The old 6-bit trim over 0.75 to 1.35 left one swapped calibration search
       about 11 mV of room at ff_cold, so a comparator offset of 7 to 10 mV
       saturated it on most seeds and the reset code was loaded.
     - serious
     - 7-bit trim over 0.60 to 1.50 of nominal conductance, at least 25 mV of
       room at every corner, comparator offset under 5 mV sigma, mean code rounded.
     - Trim range: ``benches/termination.sp`` prints the code nearest 50 ohm and
       its room to either end at each corner. Comparator, replica and the
       16-seed calibration runs are pending (not built).
   * - R2
     - A comparator stuck at one level gave a mid-range mean code with no flag.
     - serious
     - cal_fail when a search ends at 0 or 127 or the searches differ by more than
       the disagreement limit; the typical code is the reset code.
     - Pending: the logic and its bench are not built.
   * - R3
     - A diode-type predriver load rested a threshold below the rail and left the
       driver too little gate drive at ss_cold.
     - serious
     - Load gate returned through Rs to pbias_pre from a replica loop; the off side
       rests at the rail.
     - ``benches/driver.sp`` at ss_cold, n = 0 (0.380 Vppd, driver source node 0.191 V,
       7.70 mA) and ``benches/predriver_ac.sp``; the blocks bench at every corner.
   * - R4
     - Triode mux loads with a mirrored tail did not track corners; at ss_hot the
       low level pushed the tail out of saturation.
     - serious
     - pbias_mux from a replica half-cell loop holds the swing at 0.3 V.
     - ``benches/mux8.sp`` at ss_hot and ff_cold (tail drain 0.158 and 0.303 V at mid-UI,
       swing 0.290 and 0.324 V).
   * - R5
     - Extracted cell netlists and repeated seeds put the lane runs out of CI's
       time.
     - serious
     - Serializer from the kit's schematic cell netlists with 0.15 fF a net; lane
       runs use nominal block benches only; the model-row fault aims at a blocks
       figure.
     - The timed lane runs at tt and ss_cold in the design notes (5.3 CPU seconds a
       bit against the aim of 1.5, unmet and listed); CI prints each bench's time.
   * - R6
     - The package resonance was put at 205 MHz; it is at 650 MHz with a Q of 122.
     - minor
     - 1.5 ohm in series with the decap, lead-in of at least 5 ns.
     - ``benches/supply.sp`` (650 MHz known answer, then the damped network).
   * - R7
     - Calibrating the replica at a vdd/2 drop while the pad works near vdd cost
       about 4% of the termination row.
     - minor
     - 600 ohm reference and a 3/4 vdd comparison; switches at most 15% of a leg.
     - Pad leg across the swing: ``benches/termination.sp``. The replica is
       pending (not built).
   * - R8
     - The lossy line does not present a flat 25 ohm, so swing and de-emphasis read
       through the channel are wrong.
     - minor
     - Launch swing and de-emphasis read into the reference load through a matched
       lossless line on an 8-on 8-off pattern.
     - ``meas`` tests on the 8-on 8-off pattern; ``benches/driver.sp``.
   * - R9
     - A 20 ps pad edge cannot follow a 25 ps current edge into 250 fF at ss.
     - minor
     - Pad edge budgeted as a root sum square, about 30 ps; the far-end eye holds
       instead.
     - ``benches/driver.sp`` prints the pad edge at each corner it runs.
   * - R10
     - The calibration path's current was missing from the energy budget.
     - minor
     - Replica and divider switched off after calibration.
     - The lane prints energy with its supply branches. The calibration path is
       pending (not built).
   * - R11
     - A floored mean of floored searches lost up to one code at ff.
     - minor
     - As R1, mean rounded.
     - Pending with R1.
   * - S1
     - A PMOS load whose gate returns through Rs alone has an impedance that falls
       with frequency: above 1/(Rs Cgg) Cgd pulls the gate along with the drain
       and the load turns on harder.
     - serious
     - Each load gate is coupled to the opposite output through a capacitor larger
       than Cgd, so the gate moves against its drain.
     - The project's row predriver_load_rises in ``signoff/mite.toml``: the blocks
       bench runs ``benches/predriver_ac.sp`` at every corner and holds the load
       impedance at 10 GHz at or above its DC value. The same deck prints the ratio
       with Rs shorted and with Rs alone (0.92 to 0.94, the failing case).
   * - S2
     - A 40-code disagreement limit trips at about 15 mV of comparator offset at ss,
       about 3 sigma, and loads the reset code on good parts.
     - serious
     - The disagreement limit is 80 codes (five sigma at ss is about 68 codes; a
       stuck comparator still gives 127).
     - Pending: the logic is not built; its bench must hold a 20 mV offset case
       at ss.
