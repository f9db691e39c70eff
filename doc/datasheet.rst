.. Written by scripts/datasheet.py from CI run I (2026-12-24). Edit the generator, not this file.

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
     - top of the ladder, PTAT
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

Results
-------

The figures come from the following runs.

- CI run I, made on 2026-12-24 by ``signoff run``, which ended SIGNOFF PASS. The run simulated denlog_footer, denlog_ladder and denlog_tree as extracted from the layout (capacitance only) and every other block as its schematic, as read from the run's netlists.

"Extracted core" means the ladder, footer and tree extracted from the layout, with the decode,
output stage and test block as schematics and the estimated wires of the routes outside the core.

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
     - 0.09925 (tt)
     - 0.09925
     - 0.2045 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - law_error_stretch
     - at most 1 (stretch)
     - 0.09925 (tt)
     - 0.09925
     - 0.2045 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - law_error_mismatch
     - at most 3
     - 0.3225
     - 
     - 1.384
     - mV
     - tt, 30 samples
     - extracted core
   * - monotonic
     - at least 0.5
     - 0.9234 (ss_cold)
     - 1.181
     - 1.404 (ff_hot)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - monotonic_mismatch
     - at least 0.5
     - 1.079
     - 
     - 1.247
     - mV
     - tt, 30 samples
     - extracted core
   * - wake
     - at most 150
     - 8.185 (ss_cold)
     - 8.845
     - 8.923 (ff_hot)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - wake_stretch
     - at most 50 (stretch)
     - 8.185 (ss_cold)
     - 8.845
     - 8.923 (ff_hot)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - settle_rise
     - at most 60
     - 2.023 (ff_hot)
     - 2.368
     - 2.944 (ss_cold)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - settle_fall
     - at most 60
     - 1.318 (ff_hot)
     - 1.648
     - 2.382 (ss_cold)
     - ns
     - tt, ss_cold, ff_hot
     - extracted core
   * - active_current
     - at most 22
     - 9.995
     - 9.995
     - 9.995
     - uA
     - tt
     - extracted core
   * - sleep_current
     - at most 100
     - 0.8927
     - 
     - 0.8927
     - nA
     - ff_hot
     - extracted core
   * - main_tt
     - at most 2
     - 0.1049
     - 0.1049
     - 0.1049
     - mV
     - tt
     - extracted core
   * - main
     - at most 2
     - 0.1049 (tt)
     - 0.1049
     - 0.2191 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - model_agreement
     - at most 0.5
     - 0.0002561 (tt)
     - 0.0002561
     - 0.0009936 (ff_hot)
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
     - 0.004633 (ss_cold)
     - 0.01436
     - 0.0737 (ff_hot)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - hold_pd
     - at most 1
     - 0.001303 (ss_cold)
     - 0.00163
     - 0.001781 (ff_hot)
     - mV
     - tt, ss_cold, ff_hot
     - extracted core
   * - hold_en
     - at most 1
     - 0.01183 (ss_cold)
     - 0.01479
     - 0.02767 (ff_hot)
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
     - extracted core
   * - header_rail
     - at least 1.44
     - 1.554 (ss_cold)
     - 1.709
     - 1.863 (ff_hot)
     - V
     - tt, ss_cold, ff_hot
     - extracted core
   * - header_sequence_ss_hot
     - at most 0
     - 0
     - 
     - 0
     - 
     - ss_cold
     - extracted core
   * - header_rail_ss_hot
     - at least 1.44
     - 1.549
     - 
     - 1.549
     - V
     - ss_cold
     - extracted core
   * - model_error
     - at most 2
     - 0.09921 (tt)
     - 0.09921
     - 0.2043 (ss_cold)
     - mV
     - tt, ss_cold, ff_hot
     - model

The benches also record figures that no row reads. The access current comes from an operating point
at each code, per cell of the 16, and the exponent is the fitted slope of ln I against ln k over
codes 1 to 31. The carry figures are the worst over the steps 0/1, 7/8, 15/16 and 23/24 in both
directions.

These figures come from the extracted core.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - access-current exponent
     - 0.986
     - 1.132
     - 0.8844
   * - cell current at code 1
     - 25.8 pA
     - 0.345 fA
     - 6.27 nA
   * - cell current at code 31
     - 764 pA
     - 16.8 fA
     - 133 nA
   * - carry settling time
     - 7.223 ns
     - 8.224 ns
     - 6.588 ns
   * - carry overshoot above the final value
     - 24.42 mV
     - 20.83 mV
     - 29.83 mV

The model bench records the model's own law error and the error of the 16-row MAC column over
its random code vectors, once with the model and once with the circuit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - log-law error of the model
     - 0.09921 mV
     - 0.2043 mV
     - 0.1276 mV
   * - MAC column error, worst vector, model
     - 3.966 %
     - 51.45 %
     - 28.8 %
   * - MAC column error, rms over the vectors, model
     - 3.606 %
     - 47.28 %
     - 26.65 %
   * - MAC column error, worst of the first 10 vectors, model
     - 3.721 %
     - not run
     - not run
   * - MAC column error, worst of the first 10 vectors, circuit
     - 3.721 %
     - not run
     - not run
   * - MAC column error, rms of the first 10 vectors, model
     - 3.492 %
     - not run
     - not run
   * - MAC column error, rms of the first 10 vectors, circuit
     - 3.492 %
     - not run
     - not run
   * - model output resistance
     - 32.12 kOhm
     - 34.94 kOhm
     - 28.79 kOhm
   * - model output capacitance
     - 17.28 fF
     - 18.05 fF
     - 16.45 fF

Static transfer
---------------

.. figure:: datasheet/law.png
   :width: 100%

   Word-line voltage and its difference from the law at each code, at tt, ss_cold and ff_hot. From the transient of the law bench, CI run I of 2026-12-24, extracted core.

.. figure:: datasheet/access.png
   :width: 100%

   Access current per cell against code, from an operating point at each code, with the fitted line (exponent 0.986 at tt, 1.132 at ss_cold, 0.884 at ff_hot). CI run I of 2026-12-24, extracted core.

Wake-up and settling
--------------------

Wake-up is counted from the falling edge of PD with EN high until WL stays within 0.5 mV of its final
value. The settling rows use the word-line load with the test gate off.

.. figure:: datasheet/wake.png
   :width: 100%

   Wake-up from power-down. Top, WL at tt for every code. Bottom, the worst code at each corner against its final value, with the 0.5 mV band. CI run I of 2026-12-24, extracted core.

.. figure:: datasheet/settle.png
   :width: 100%

   Settling. Top, the steps from code 0 to 31 and back at tt. Below, the carry steps at tt and at ss_cold, the corner with the slowest carry, against their final values, with the 0.5 mV band. CI run I of 2026-12-24, extracted core.

Test mode
---------

With TEST high, the sequencer holds each code for 16 clocks of TCLK from code 0 and raises STROBE on
the 12th clock after each change. The tester reads TBUS, loaded with 5 pF, at the rising edge of
STROBE.

.. figure:: datasheet/testmode.png
   :width: 100%

   Test mode at tt, with the sequencer in d_cosim and 5 pF on TBUS. Top, TBUS and STROBE. Bottom, TBUS against the law at each strobe, worst 0.105 mV at code 31. CI run I of 2026-12-24, extracted core.

MAC column
----------

.. figure:: datasheet/mac.png
   :width: 100%

   The 16-row MAC column against its ideal current. Top, column current against the ideal one. Bottom, the difference in percent of the ideal current for each random code vector, at tt, ss_cold and ff_hot. From the model bench, CI run I of 2026-12-24. Dots are the model, and crosses, where the bench ran them, the whole circuit with the extracted core.

Layout
------

The drawn core holds the ladder, the tree on its right and the footer below. The picture is made by
``make layout-plot`` from the layout, not by the runs above.

.. image:: denlog_core.png
   :width: 100%
