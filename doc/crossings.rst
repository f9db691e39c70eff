Crossings
=========

The locked corners pair slow devices with high resistors at the cold end and fast devices with low resistors at
the hot end, each at its own supply. The specification's ranges also allow the mixed cases, so we ran each
block's benches once at four crossings of devices, resistors, temperature and supply. No block stopped working
and no row was missed.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Resistors and capacitors
     - Temperature
     - VDD
     - VREF
   * - (a) ff_hot_low_supply
     - ff
     - typical
     - 85 C
     - 1.62 V
     - 477.295 mV
   * - (b) ss_hot_high_res
     - ss
     - high
     - 85 C
     - 1.62 V
     - 477.295 mV
   * - (c) ff_hot_high_res
     - ff
     - high
     - 85 C
     - 1.98 V
     - 477.295 mV
   * - (d) ss_cold_low_res
     - ss
     - low
     - -40 C
     - 1.62 V
     - 310.711 mV

VREF follows the PTAT reference, 0.4 V·(T + 273.15)/300.15. In the kit resistors and capacitors move together, so
each crossing sets both. Typical means the kit's nominal pair (res_typical__cap_typical), which is what a corner
gets when it names neither.

The crossings are corners of crossings/denlog_crossings.toml. That configuration includes signoff/denlog.toml, so
it reuses its benches, post scripts and rows, and adds only the four corners. It lies outside signoff/, so CI
never runs it.

How it was run
--------------

``make crossings`` runs ``scripts/crossings.py``, which calls
``signoff sim crossings/denlog_crossings.toml BENCH --corner CROSSING --samples 0`` once for each bench and
crossing, two runs at a time (``--jobs`` sets more), and writes the table to build/crossings/table.md. Each run keeps its own
folder under build/crossings/runs/.

The run below was made on 2026-12-23 with ``scripts/crossings.py --jobs 5``, on the extracted ladder, footer and
tree and the schematic of the decode, output stage and test block, with the wire estimates of the routes outside
the core and no mismatch. It took about 7 minutes. The ladder's guard ring was later redrawn with fewer licons, which moved the locked
corners' figures by less than 0.03 mV and 0.03 ns, and the crossings were not run again after it. The law, wake,
settle, hold, supply and strobe benches ran at
every crossing, and testmode at (b) only. An earlier run of the same benches on the schematic of every block gave
the same law errors within 0.001 mV and met every row too.

Results
-------

Every figure is from the extracted core. The limit is that of the specification's row, or of the project's own row for
hold_pd, hold_en and strobe_idle. ``signoff sim`` applies every row of a figure at the corner that it is given, so
active_current and main_tt, which the specification sets at typical, are printed here for information only.
sleep_current is set at ff and 85 C, which covers (a) and (c).

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - (a)
     - (b)
     - (c)
     - (d)
   * - law_error (law.error_mv)
     - at most 2 mV
     - 0.322
     - 0.388
     - 0.443
     - 0.500
   * - monotonic (law.min_step_mv)
     - at least 0.5 mV
     - 1.392
     - 1.389
     - 1.387
     - 0.935
   * - wake (wake.time_ns)
     - at most 150 ns
     - 10.70
     - 13.19
     - 11.06
     - 7.41
   * - settle_rise (settle.rise_ns)
     - at most 60 ns
     - 3.51
     - 5.15
     - 2.05
     - 2.92
   * - settle_fall (settle.fall_ns)
     - at most 60 ns
     - 1.79
     - 2.34
     - 1.33
     - 2.38
   * - hold_pd (hold.pd_mv)
     - at most 1 mV
     - 0.0019
     - 0.0022
     - 0.0019
     - 0.0013
   * - hold_en (hold.en_mv)
     - at most 1 mV
     - 0.017
     - 0.020
     - 0.024
     - 0.012
   * - active_current (supply.active_ua)
     - at most 22 uA at typical
     - 11.37
     - 10.32
     - 10.00
     - 9.50
   * - sleep_current (supply.sleep_na)
     - at most 100 nA at ff, 85 C
     - 0.799
     - 0.342
     - 0.873
     - 0.115
   * - strobe_idle (strobe.idle_mv)
     - at most 50 mV
     - 5.61
     - 6.95
     - 5.93
     - 4.21
   * - main (testmode.error_mv)
     - at most 2 mV
     -
     - 0.367
     -
     -

Every row was met, the stretch rows for the law error (1 mV) and the wake time (50 ns) included. The figures that
no row reads were:

.. list-table::
   :header-rows: 1

   * - Figure
     - (a)
     - (b)
     - (c)
     - (d)
   * - law.exponent
     - 0.887
     - 1.101
     - 0.882
     - 1.135
   * - law.current_1_fa (per cell)
     - 5.23e6
     - 9.35e4
     - 6.32e6
     - 0.341
   * - wake.worst_code
     - 3
     - 3
     - 3
     - 3
   * - settle.carry_ns
     - 7.91
     - 9.75
     - 8.64
     - 6.93
   * - settle.carry_overshoot_mv
     - 20.6
     - 16.6
     - 28.1
     - 21.1

Notes
-----

- Crossing (c) is the case of the design review's R10. With the test-gate pfet the law error there was 2.19 mV.
  With the nfet alone it read 0.443 mV. A locked corner cannot reach (c) through ``at``, because the resistor
  corner is not a parameter, so no row of our own keeps it.
- Crossing (b) is the test-bus case of R6. Test mode read 0.367 mV against the 2 mV of main, so no row of our own
  keeps it either.
- The law error is largest at (d), 0.50 mV, where the resistor corner and the cold end pull the heads and bodies
  of the ladder furthest apart. This is inside the 1.3 mV that the error budget of the denlog architecture
  (Budgets) allows at the crossings.
- Not run: test mode at (a), (c) and (d), mismatch at any crossing, and the core bench, which lies in the
  core's own configuration.
