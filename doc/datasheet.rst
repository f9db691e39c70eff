.. Written by scripts/datasheet.py from CI run L (2026-12-25). Edit the generator, not this file.

denlog datasheet
================

denlog is a 5-bit logarithmic word-line DAC for the in-memory-compute macro of a SKY130 microcontroller.
It drives the gates of 16 nfet_01v8 access transistors in subthreshold with the law below, so that each
cell conducts a current proportional to its code.

::

    V(k) = VREF * (0.6875 + 0.3125 * ln k / ln 32)   for k = 1 to 31,   V(0) = 0

VREF is a PTAT reference of 400 mV at 27 C, so the 125 mV log span tracks kT/q. The converter is a
two-layer res_high_po ladder read through an nfet_01v8 pass-gate tree. It has no amplifier and no bias
current, and resistor ratios alone set its accuracy. A footer stops the ladder current in power-down,
and a test mode steps all 32 codes onto a 5 pF test bus for the production tester.

The law tracks kT/q but not the cells' slope factor, so a cell's current is proportional to its code
only at tt. With TRACK high, a track block drives both ends of the ladder instead: replicas of the
access transistor, each many units of it at a set unit current, hold the code-1 tap (T1) and the top
of the ladder (TOP) at the gate voltages that carry one and 32 unit currents, through slow loops and
fast buffers. Every tap between them is then one unit current times its code, at every corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - decode, output stage and header; VSS is also the ladder bottom
   * - VREF
     - input
     - 311 to 477 mV
     - top of the ladder, PTAT. In normal mode it carries the ladder current, 10.0 uA at tt and 13.3 uA at ff_hot, and in track mode it drives only a gate
   * - CODE[4:0]
     - input
     - VDD logic
     - code in normal operation
   * - EN
     - input
     - VDD logic
     - low holds WL at ground with the ladder biased
   * - PD
     - input
     - VDD logic
     - high opens the footer and holds WL at ground
   * - TRACK
     - input
     - VDD logic
     - high selects track mode, in which the track block drives the ladder's ends and WL is held at ground until its loops are ready
   * - TEST
     - input
     - VDD logic
     - selects the sequencer's code, closes the test gate, powers the sequencer
   * - TCLK
     - input
     - VDD logic
     - tester clock, 10 MHz, test mode only
   * - RST_N
     - input
     - VDD logic
     - sequencer reset, asynchronous, active low, held low while TEST rises
   * - STROBE
     - output
     - VDD logic
     - high while TBUS is valid in test mode, low whenever TEST is low
   * - WL
     - output
     - 0 to VREF
     - word line to 16 access gates
   * - TBUS
     - inout
     - 0 to VREF in test mode
     - shared test bus, 5 pF, which may sit anywhere from 0 V to VDD while TEST is low

Operating conditions
--------------------

The supply range is 1.62 to 1.98 V and the temperature range -40 to 85 C. VREF is PTAT, which puts it between 310.7 and 477.3 mV over that range. There is no trim, so every figure below is untrimmed. We characterize the IP at three corners.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - VDD (V)
     - temperature (C)
     - VREF (mV)
     - resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - 400.000
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - 310.711
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - 477.295
     - low

Every bench that holds the circuit drives VREF from an ideal source through 10 Ohm, and the law is taken against the source's open-circuit voltage. The ladder current flows through that resistance and lowers every tap in proportion, so a source of higher resistance adds to the law error. The ladder currents in the pin table come from operating points of the law bench's circuit at code 0 on the schematic, made on 2026-12-25.

Results
-------

The figures come from the following runs.

- CI run L, made on 2026-12-25 by ``signoff run``, which ended SIGNOFF OPEN. The run simulated denlog_footer, denlog_ladder and denlog_tree as extracted from the layout (capacitance only) and every other block as its schematic, as read from the run's netlists.

"Extracted core" means the ladder, footer and tree extracted from the layout, with the decode,
output stage and test block as schematics and the estimated wires of the routes outside the core.

The header, strobe and supply benches also hold the routed sequencer, at transistor level
in the kit's cells, on VDDT behind the header.

Each row is given at the corners that its limit names, and min and max carry the corner where they
occur. The limits are the specification's.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - min
     - typ (tt)
     - max
     - unit
     - corners
     - from
   * - law_error
     - at most 2
     - 0.1253 (tt)
     - 0.1253
     - 0.2201 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - law_error_stretch
     - at most 1 (stretch)
     - 0.1253 (tt)
     - 0.1253
     - 0.2201 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - law_error_mismatch
     - at most 3
     - 0.1637
     - 
     - 1.111
     - mV
     - tt, 30 samples
     - extracted core
   * - monotonic
     - at least 0.5
     - 0.9238 (ss_cold)
     - 1.182
     - 1.405 (ff_hot)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - monotonic_mismatch
     - at least 0.5
     - 1.084
     - 
     - 1.247
     - mV
     - tt, 30 samples
     - extracted core
   * - wake
     - at most 150
     - 26.3 (ff_hot)
     - 31.7
     - 35.61 (ss_cold)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - wake_stretch
     - at most 50 (stretch)
     - 26.3 (ff_hot)
     - 31.7
     - 35.61 (ss_cold)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - settle_rise
     - at most 60
     - 2.064 (ff_hot)
     - 2.572
     - 3.574 (ss_cold)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - settle_fall
     - at most 60
     - 1.913 (ff_hot)
     - 2.567
     - 4.155 (ss_cold)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - active_current
     - at most 22
     - 9.991
     - 9.991
     - 9.991
     - uA
     - tt
     - extracted core with the routed sequencer on VDDT
   * - sleep_current
     - at most 100
     - 6.845
     - 
     - 6.845
     - nA
     - ff_hot
     - extracted core with the routed sequencer on VDDT
   * - main_tt
     - at most 2
     - 0.1312
     - 0.1312
     - 0.1312
     - mV
     - tt
     - extracted core
   * - main
     - at most 2
     - 0.1312 (tt)
     - 0.1312
     - 0.2327 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - model_agreement
     - at most 0.5
     - 0.01913 (ss_cold)
     - 0.02671
     - 0.03601 (ff_hot)
     - mV
     - tt, ss_cold, ff_hot
     - model against the extracted core
   * - seq_failures
     - at most 0
     - 0
     - 0
     - 0
     - 
     - logic levels
     - RTL and routed netlist in Icarus
   * - seq_unknowns
     - at most 0
     - 0
     - 0
     - 0
     - 
     - logic levels
     - RTL and routed netlist in Icarus
   * - flow_violations
     - at most 0
     - 0
     - 0
     - 0
     - 
     - slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty
     - routed sequencer, stock flow
   * - setup_slack_slow
     - at least 0
     - 75.59
     - 75.59
     - 75.59
     - ns
     - slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty
     - routed sequencer, stock flow
   * - hold_slack_slow
     - at least 0
     - 1.601
     - 1.601
     - 1.601
     - ns
     - slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty
     - routed sequencer, stock flow
   * - setup_slack_fast
     - at least 0
     - 78.88
     - 78.88
     - 78.88
     - ns
     - slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty
     - routed sequencer, stock flow
   * - hold_slack_fast
     - at least 0
     - 0.1318
     - 0.1318
     - 0.1318
     - ns
     - slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty
     - routed sequencer, stock flow
   * - strobe_idle
     - at most 50
     - 0.00463 (ss_cold)
     - 0.01436
     - 0.07368 (ff_hot)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core with the routed sequencer on VDDT
   * - hold_pd
     - at most 1
     - 0.001467 (ss_cold)
     - 0.001772
     - 0.001901 (ff_hot)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - hold_en
     - at most 1
     - 0.01152 (ss_cold)
     - 0.01428
     - 0.01736 (ff_hot)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - header_sequence
     - at most 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - tt, ss_cold, ff_hot
     - extracted core with the routed sequencer on VDDT
   * - header_rail
     - at least 1.44
     - 1.554 (ss_cold)
     - 1.709
     - 1.863 (ff_hot)
     - V
     - tt, ss_cold, ff_hot
     - extracted core with the routed sequencer on VDDT
   * - header_sequence_ss_hot
     - at most 0
     - 0
     - 
     - 0
     - 
     - ss, 85 C, 1.62 V, high resistors
     - extracted core with the routed sequencer on VDDT
   * - header_rail_ss_hot
     - at least 1.44
     - 1.549
     - 
     - 1.549
     - V
     - ss, 85 C, 1.62 V, high resistors
     - extracted core with the routed sequencer on VDDT
   * - model_error
     - at most 2
     - 0.09862 (tt)
     - 0.09862
     - 0.2065 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - model
   * - model_dynamics
     - at most 25
     - 47.74 (ff_hot)
     - 48.61
     - 51.29 (ss_cold)
     - %
     - tt, ss_cold, ff_hot
     - extracted core
   * - model_track_agreement
     - at most 0.5
     - 0.003852 (ff_hot)
     - 0.005533
     - 0.01946 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - model
   * - track_prop
     - at most 5
     - 0.4613 (ff_hot)
     - 0.7475
     - 2.127 (ss_cold)
     - %
     - tt, ss_cold, ff_hot
     - extracted core
   * - track_prop_mismatch
     - at most 10
     - 0.5779
     - 
     - 10.2
     - %
     - tt, 30 samples
     - extracted core
   * - track_unit
     - at least 0.5, at most 2
     - 0.7282 (ss_cold)
     - 1.006
     - 1.326 (ff_hot)
     - 
     - tt, ss_cold, ff_hot
     - extracted core
   * - track_active
     - at most 22
     - 21.25
     - 
     - 21.25
     - uA
     - tt, 27 C, 1.8 V, typical resistors
     - extracted core with the routed sequencer on VDDT
   * - track_sleep
     - at most 100
     - 7.061
     - 
     - 7.061
     - nA
     - ff, 85 C, 1.98 V, low resistors
     - extracted core with the routed sequencer on VDDT
   * - track_settle_rise
     - at most 60
     - 20.95 (ff_hot track=1)
     - 
     - 66 (ss_cold track=1)
     - ns
     - tt, 27 C, 1.8 V, typical resistors; ss, -40 C, 1.62 V, high resistors; ff, 85 C, 1.98 V, low resistors
     - extracted core
   * - track_settle_fall
     - at most 60
     - 1.92 (ff_hot track=1)
     - 
     - 4.15 (ss_cold track=1)
     - ns
     - tt, 27 C, 1.8 V, typical resistors; ss, -40 C, 1.62 V, high resistors; ff, 85 C, 1.98 V, low resistors
     - extracted core
   * - track_settle_carry
     - at most 60
     - 34.64 (ff_hot track=1)
     - 
     - 65.85 (ss_cold track=1)
     - ns
     - tt, 27 C, 1.8 V, typical resistors; ss, -40 C, 1.62 V, high resistors; ff, 85 C, 1.98 V, low resistors
     - extracted core
   * - track_settle_skew
     - at most 60
     - 30.29 (ff_hot track=1)
     - 
     - 45.82 (ss_cold track=1)
     - ns
     - tt, 27 C, 1.8 V, typical resistors; ss, -40 C, 1.62 V, high resistors; ff, 85 C, 1.98 V, low resistors
     - extracted core
   * - track_wake
     - at most 1000
     - 5406 (ff_hot)
     - 6982
     - 8012 (ss_cold)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - track_hold
     - at most 1
     - 0.07844 (ff_hot)
     - 0.1165
     - 0.1505 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - track_startup
     - at most 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - tt, ss_cold, ff_hot
     - extracted core
   * - track_testmode
     - at most 2
     - 0.08019 (ff_hot)
     - 1.031
     - 3.386 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - track_margin
     - at least 45
     - 53.51 (ss_cold)
     - 54.99
     - 54.99 (tt)
     - deg
     - tt, ss_cold, ff_hot
     - extracted core
   * - track_buffer_margin
     - at least 60
     - 65.73 (ff_hot)
     - 68.43
     - 76.48 (ss_cold)
     - deg
     - tt, ss_cold, ff_hot
     - extracted core
   * - track_supply
     - at most 0.03
     - 0.3706 (ff_hot)
     - 0.4212
     - 0.5339 (ss_cold)
     - 
     - tt, ss_cold, ff_hot
     - extracted core
   * - mac_track
     - at most 5
     - 0.2543 (ff_hot)
     - 0.5678
     - 1.488 (ss_cold)
     - %
     - tt, ss_cold, ff_hot
     - extracted core

The benches also record figures that no row reads. The access current comes from an operating point
at each code, per cell of the 16, and the exponent is the fitted slope of ln I against ln k over
codes 1 to 31. The carry figures are the worst over the steps 0/1, 7/8, 15/16 and 23/24 in both
directions. An excursion is how far WL strays beyond the old level or the final value. On the skewed
bus the bits cross 300 ps apart, from bit 0 and from bit 4, on the steps 7/8, 15/16 and 23/24 both
ways, and the settling time counts from the first bit.

These figures come from the extracted core.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - access-current exponent
     - 0.9859
     - 1.132
     - 0.8843
   * - cell current at code 1
     - 25.8 pA
     - 0.345 fA
     - 6.26 nA
   * - cell current at code 31
     - 764 pA
     - 16.8 fA
     - 133 nA
   * - carry settling time
     - 7.921 ns
     - 9.948 ns
     - 6.713 ns
   * - carry excursion beyond the step
     - 93.3 mV
     - 60.11 mV
     - 109.9 mV
   * - settling time on the skewed bus
     - 8.882 ns
     - 10.84 ns
     - 7.72 ns
   * - excursion on the skewed bus
     - 196.2 mV
     - 112.2 mV
     - 280.5 mV

The model bench records the model's own law error and its parameters, and the MAC bench the error
of the 16-row MAC column over its random code vectors in both modes, with the model and, for the
first vectors at tt, with the circuit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - log-law error of the model
     - 0.09862 mV
     - 0.2065 mV
     - 0.1664 mV
   * - MAC column error, worst vector, model
     - 3.961 %
     - 51.47 %
     - 28.81 %
   * - MAC column error, rms over the vectors, model
     - 3.606 %
     - 47.29 %
     - 26.66 %
   * - MAC column error, worst of the first 10 vectors, model
     - 3.721 %
     - not run
     - not run
   * - MAC column error, worst of the first 10 vectors, circuit
     - 3.757 %
     - not run
     - not run
   * - MAC column error, rms of the first 10 vectors, model
     - 3.493 %
     - not run
     - not run
   * - MAC column error, rms of the first 10 vectors, circuit
     - 3.527 %
     - not run
     - not run
   * - MAC column error in track mode, worst vector, model
     - 0.5678 %
     - 1.488 %
     - 0.2543 %
   * - MAC column error in track mode, rms over the vectors, model
     - 0.4149 %
     - 1.02 %
     - 0.1276 %
   * - MAC column error in track mode, worst of the first 10 vectors, circuit
     - 0.5442 %
     - not run
     - not run
   * - MAC column error in track mode, rms of the first 10 vectors, circuit
     - 0.4356 %
     - not run
     - not run
   * - model output resistance
     - 32.12 kOhm
     - 34.94 kOhm
     - 28.79 kOhm
   * - model output capacitance
     - 17.12 fF
     - 17.9 fF
     - 16.29 fF

Static transfer
---------------

.. figure:: datasheet/law.png
   :width: 100%

   Word-line voltage and its difference from the law at each code, at tt, ss_cold and ff_hot. From the transient of the law bench, CI run L of 2026-12-25, extracted core.

.. figure:: datasheet/access.png
   :width: 100%

   Access current per cell against code, from an operating point at each code, with the fitted line (exponent 0.986 at tt, 1.132 at ss_cold, 0.884 at ff_hot). CI run L of 2026-12-25, extracted core.

Wake-up and settling
--------------------

Wake-up is counted from the falling edge of PD with EN high until WL stays within 0.5 mV of its final
value. The settling rows use the word-line load with the test gate off.

.. figure:: datasheet/wake.png
   :width: 100%

   Wake-up from power-down. Top, WL at tt for every code. Bottom, the worst code at each corner against its final value, with the 0.5 mV band. CI run L of 2026-12-25, extracted core.

.. figure:: datasheet/settle.png
   :width: 100%

   Settling. Top, the steps from code 0 to 31 and back at tt. Below, the carry steps at tt and at ss_cold, the corner with the slowest carry, against their final values, with the 0.5 mV band. CI run L of 2026-12-25, extracted core.

Test mode
---------

With TEST high, the sequencer holds each code for 16 clocks of TCLK from code 0 and raises STROBE on
the 12th clock after each change. The tester reads TBUS, loaded with 5 pF, at the rising edge of
STROBE.

.. figure:: datasheet/testmode.png
   :width: 100%

   Test mode at tt, with the sequencer in d_cosim and 5 pF on TBUS. Top, TBUS and STROBE. Bottom, TBUS against the law at each strobe, worst 0.131 mV at code 31. CI run L of 2026-12-25, extracted core.

Track mode
----------

In track mode the ladder's ends follow the replicas, so VREF sets only the unit current. The word line
stays at ground until READY, which the track block raises once both loops have held their window for
about 300 ns at tt, after PD falls or TRACK rises. WL still settles after READY, and comes within 0.5 mV
of its final value only at the track_wake figure, 5.4 to 8.0 us after the edge, where the row allows at most 1000 ns.
The test mode works in track mode too, with TBUS read against the tap between the T1 and TOP that the
loops hold.

.. figure:: datasheet/proportion.png
   :width: 100%

   Cell current against code times the current at code 1, at tt, ss_cold and ff_hot. Top, the normal mode (dashed, 16 cells on the law bench's operating points) and track mode (solid, one cell on the track bench's). Bottom, track mode's error, worst 0.75 % at tt, 2.13 % at ss_cold, 0.46 % at ff_hot, with the 5 % limit. CI run L of 2026-12-25, extracted core.

.. figure:: datasheet/track_settle.png
   :width: 100%

   Settling in track mode. Top, the steps from code 0 to 31 and back at tt. Below, the carry steps at tt and at ss_cold, the corner with the slowest carry, against their final values, with the 0.5 mV band. From the settle bench with TRACK high, CI run L of 2026-12-25.

.. figure:: datasheet/track_wake.png
   :width: 100%

   Wake in track mode from PD falling with TRACK high at code 31. Top, WL. Bottom, READY, which releases the word line. CI run L of 2026-12-25, extracted core.

.. figure:: datasheet/loop.png
   :width: 100%

   Loop gain at tt, code 31, TEST low, by Tian's method, each loop broken on its own with the others closed. The slow loops are broken at their force outputs and the buffers at their feedback gates. Phase margins 55.1 deg for slow loop A (T1), 70.8 deg for slow loop B (TOP), 68.7 deg for buffer A, 75.9 deg for buffer B. CI run L of 2026-12-25, extracted core.

The track benches also record the following figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - cell current at code 1 against its value at tt
     - 1.006
     - 0.7282
     - 1.326
   * - READY after PD falls or TRACK rises, latest of codes 1 and 31
     - 3933 ns
     - 5034 ns
     - 3504 ns
   * - slow loops' lowest unity-gain frequency
     - 0.3523 MHz
     - 0.2743 MHz
     - 0.4048 MHz
   * - buffers' lowest unity-gain frequency
     - 5.955 MHz
     - 4.422 MHz
     - 5.84 MHz
   * - abs(WL/VDD) at 100 kHz, code 31
     - 0.01995
     - 0.01676
     - 0.02401
   * - abs(WL/VDD) at 1 MHz, code 31
     - 0.08079
     - 0.1576
     - 0.05885
   * - abs(WL/VDD) at 10 MHz, code 31
     - 0.4212
     - 0.5339
     - 0.3706

MAC column
----------

.. figure:: datasheet/mac.png
   :width: 100%

   Error of the 16-row MAC column against the ideal dot product, in percent of the ideal current, for each random code vector, in the normal mode (top) and in track mode (bottom), at tt, ss_cold and ff_hot. From the MAC bench, CI run L of 2026-12-25. Dots are the model, and crosses, where the bench ran them, the whole circuit with the extracted core.

Layout
------

The drawn core holds the ladder, the tree on its right and the footer below. The picture is made by
``make layout-plot`` from the layout, not by the runs above.

.. image:: denlog_core.png
   :width: 100%
