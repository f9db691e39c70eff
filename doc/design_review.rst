Design review
=============

The plan was read by reviewers who had only the specification and the plan, and each finding below is a case that
they worked through by hand. We keep the findings here with the fix and with the test or run that covers each one.
Where that run belongs to a part that is not built yet, the row says so, and the part is on the pending list.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ladder solved from 325 Ohm/sq on the drawn length and width comes out about 117 Ohm short per device,
       because the kit's body uses leff = l + 0.247 um and weff = w - 0.001 um. Code 1 then lands about 2.5 mV
       low at tt.
     - misses law_error
     - The solver uses the kit's own body and head expressions.
     - ``tests/test_ladder.py`` holds the solver's resistance of one device to an ngspice operating point at tt;
       law_error at tt.
   * - R2
     - In power-down at ff, 85 C, 1.98 V the sequencer's flip-flops on VDD and about ten minimum pfets of 1 um in
       the decode leak more than the 100 nA limit before the footer is counted.
     - misses sleep_current
     - The sequencer sits on VDDT behind a pfet header that conducts only with TEST high. The code multiplexer is
       made of transmission gates in the decode. Decode devices are of minimum width and long L.
     - sleep_current at ff_hot, with the routed sequencer at transistor level on VDDT behind the header in the
       supply bench (0.893 nA in CI run I), and the off-current table of ``make tables``.
   * - R3
     - The plan put the mismatch of code 1 on the bottom segment, but 70 % of its variance comes from the heads of
       the four upper coarse segments. Splitting segments into units would raise the sigma from 0.54 to 0.67 mV.
     - wrong rule
     - One device per segment. More margin is bought by a wider ladder, not a longer one.
     - law_error_mismatch and monotonic_mismatch, 30 samples at tt.
   * - R4
     - Extraction is capacitance only, so strap resistance never reaches a simulation. Single-contact li1 joints
       would move code 1 by 0.7 to 0.9 mV unseen.
     - silicon risk
     - Straps on met1 with two or more contacts at each end, VREF and the footer on wide metal, and a strap list
       written by the layout script with its error held to 0.3 mV.
     - The strap list that ``make layout`` writes, and ``tests/test_layout.py``, which holds its worst tap error
       to 0.3 mV (0.121 mV at code 1, tt) and keeps it in step with the drawn met1 and contacts.
   * - R5
     - Settling measured against the run's own final value reports 0 ns for a word line stuck at 0 V, and a test
       mode stuck at code 0 would read 0 mV at every strobe.
     - verification hole
     - The final value must lie within 2 mV of the law for the commanded code and be steady over its last 20 ns.
       The time is the last exit from the 0.5 mV band. Test mode needs exactly 32 strobes, compared by index.
     - ``tests/test_measure.py`` and ``tests/test_testmode.py``: flat line, slow tail, both code orders, truncated
       raw file.
   * - R6
     - On the test bus at ss, 85 C, 1.62 V with high resistors, tree switches of W 0.42 um give 40 to 44 kOhm on
       5 pF and leave 0.8 to 1.4 mV on the step from code 0 to 1 at the strobe.
     - risk to main
     - Tree switches of W 0.84 um and a test-gate nfet of W 4 um, from the on-resistance table at that crossing.
     - testmode at the crossing of ss, 85 C, 1.62 V with high resistors, 0.367 mV on the extracted core in the
       crossings run of 2026-12-23 (Crossings). It does not bind, so no row of our own keeps it.
   * - R7
     - At ff_hot the ladder draws 13.3 uA, so the 10 Ohm reference source drops 0.14 mV, above its 0.1 mV line.
     - budget line
     - Line raised to 0.15 mV. The error stays measured against the open-circuit VREF.
     - law_error at ff_hot.
   * - R8
     - Several open switches sit at zero gate-source voltage with up to VREF across them: tap 0, the bit-3 and
       bit-4 switches opposite a grounded string 0, the pull-down and the test-gate nfet.
     - wrong argument
     - Argument corrected. These switches cost under 0.1 mV at ff_hot. The finding also took a grounded test bus
       as the worst case, which R10 showed to be wrong: the open test gate leaks most with TBUS at VDD, so the
       law bench holds TBUS at VDD.
     - law_error at ff_hot.
   * - R9
     - The model fault costs about 3 minutes and the layout fault about 5 minutes at three corners, not one.
     - budget line
     - CPU table restated.
     - CI wall time, recorded in the README for each landing.

Findings on the first circuit
-----------------------------

The landed netlists, benches and measurement scripts were then read against the specification, with single bench
runs at one corner each and an independent operating-point check of the law and the access current. The figures
in the failing cases come from those runs. The figures after each fix are from the schematic, in runs of
``signoff sim`` on the project's benches with no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - TEST low, with the shared test bus held at VDD by another macro. The test-gate pfet (W 2, L 0.15) sat at
       zero gate-source voltage with 1.6 V across it and leaked about 48 nA into the word line. The law error
       was 1.41 mV at ff_hot (0.13 mV with the bus at 0 V).
     - misses law_error at a crossing, silicon risk
     - The pfet is removed and the test gate is the nfet of W 4 alone, which is held off by a negative
       gate-source voltage while the bus is above the word line. Test mode read the same without it (0.3664 mV
       at ss, 85 C, 1.62 V with high resistors, against 0.3665 mV with it, and 0.219 mV at ss_cold).
     - law_error at every corner, with the law bench holding TBUS at VDD (0.128 mV at ff_hot). The crossing of
       ff devices with high resistors at 85 C and 1.98 V, which read 0.443 mV (Crossings).
   * - R11
     - A pull-down whose gate is tied to VSS passed every row. Code 0 still reaches ground through tap 0, while the
       word line floats at the last tap voltage through power-down, and no bench drove EN low.
     - verification hole
     - The hold bench holds code 31, raises PD and later lowers EN. Two rows of the project's own, hold_pd and
       hold_en, hold the highest word-line voltage to 1 mV from 20 ns after each assertion.
     - hold_pd and hold_en at every corner (at most 0.028 mV, ff_hot, in CI run I). The planted fault
       ``tests/faults/pulldown_gate.patch`` makes hold_pd read 368 mV at tt.
   * - R12
     - The access-current exponent came from the transient, where the current of ss_cold (a fraction of a
       femtoampere per cell at code 1) is numerical noise. The record read 0.09 there.
     - wrong record
     - After the transient the law bench takes an operating point at each code with abstol 1e-18 and records
       the channel current of the 16 cells. The exponent is fitted to it over codes 1 to 31.
     - The recorded law.exponent, 0.986 at tt, 1.132 at ss_cold and 0.884 at ff_hot. No row reads it.
   * - R13
     - The major carry from 16 to 15 dips and then kicks above VREF before it settles, and the settle rows
       stepped only between codes 0 and 31.
     - unrecorded behaviour
     - The settle bench also steps 0/1, 7/8, 15/16 and 23/24 in both directions and records the worst settling
       time and the worst excursion over those steps, above or below the final value, beyond the step itself.
     - The recorded settle.carry_ns and settle.carry_excursion_mv, 7.22 ns (7 to 8) and 92.3 mV below the final
       value (16 to 15) in a single ``signoff sim`` run of the settle bench at tt on the extracted core. No row
       reads them.

Second reading
--------------

A second reading of the plan added two cases.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The RTL in d_cosim drives its outputs to fixed bridge levels whatever VDDT does, so a header of the wrong
       polarity, or one too weak at ss and 1.62 V, leaves test mode dead while every row passes.
     - silicon risk
     - In the benches that run the RTL in d_cosim, every sequencer pin, the clock and reset included, passes
       through buffers sized as the kit's buf_2 and powered from VDDT, so the sequencer only steps when the
       header conducts. The supply, strobe and header benches hold the routed sequencer at transistor level on
       VDDT instead.
     - header_sequence and header_rail at every corner, and header_sequence_ss_hot and header_rail_ss_hot at ss,
       85 C, 1.62 V with high resistors, all on the routed sequencer (in CI run I no sequence error, and VDDT
       at least 1.549 V at ss, 85 C). testmode at every corner. The planted header-polarity fault is caught by
       header_sequence, not by sleep_current, because a powered routed sequencer costs only 8.1 nA in
       power-down at ff_hot.
   * - R15
     - When TEST falls while the strobe is high, VDDT decays through leakage over microseconds to seconds, and a
       STROBE pin taken straight from the sequencer drifts through the receiving gate's threshold.
     - static current outside the IP
     - STROBE is a NAND of TEST and the sequencer's strobe followed by an inverter, both on VDD, so it is driven
       low whenever TEST is low.
     - strobe_idle, a row of the project's own configuration: the strobe bench lowers TEST in the middle of a
       strobe, with the routed sequencer on VDDT, and holds the pin under 50 mV from 20 ns later. In CI run I it
       read 0.074 mV at worst (ff_hot) and 0.014 mV at tt. A single ``signoff sim`` run of the strobe bench at
       tt on the extracted core left VDDT at 0.51 V 4 us after TEST fell.
