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

Review of the built design
--------------------------

The built design was read whole against the specification, with the settle and header benches run at tt, an
independent operating-point check of the law and the cells' current, and the unit tests, layout and planted
patches run in a scratch clone.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The ladder's end rows have no poly neighbour, and the fine strings are stacked in tap order rather than
       interleaved. A 1 % error on the step from code 1 to 2 moves code 2 by 0.157 mV, and extraction, which
       uses drawn widths, cannot see it.
     - silicon risk, layout wording of the specification
     - Full-length dummy rows at both ends and interleaved strings, with the strap list redone.
     - Waits for the drawing of the whole macro, which redraws the ladder with a layout test of its rows.
   * - R17
     - The carry record took only the side above the final value (24.4 mV at tt where the 16 to 15 step dips
       92.7 mV), and every bench switched the five code bits at one instant.
     - wrong record
     - Excursions on both sides, and a settle case with the bits 300 ps apart from either end.
     - The settle bench's recorded carry and skew figures (tt: carry 7.92 ns, excursion 93.3 mV, skew 8.89 ns,
       excursion 196.2 mV) and ``tests/test_measure.py`` (an undershoot alone, a dip against a rising step,
       skewed steps in both orders).
   * - R18
     - model_agreement holds by construction, because the model's taps are copied from the same ladder and
       compared after 199 ns of dwell.
     - verification hole
     - A row on the model's settling against the circuit's, with a planted slip in the model's output equation,
       and EN, PD and TRACK pins in the model.
     - model_dynamics at every corner, with the planted fault ``tests/faults/model_output_resistance.patch``
       (ten times the output resistance), under which model_agreement still holds; model_track_agreement for
       the track-mode levels. model_dynamics is pending after three recorded attempts, because the circuit's
       carries carry the ladder's own kick from the select lines, which the model's ideal taps leave out (see
       the design notes, Model in both modes).
   * - R19
     - The crossings ran before the routed sequencer and the wider header, and some records quoted figures and
       sources that no longer held.
     - records claim more than was run
     - The records were corrected when found. The crossings are run again on the final design.
     - The README's and datasheet's run names. The crossings rerun waits for the drawn macro.
   * - R20
     - The VREF route outside the core was a capacitor only, though it carries the ladder's 10 to 13.3 uA.
     - silicon risk invisible to CI
     - denlog_wires carries 2.7 Ohm on VREF and 2.4 Ohm on the ladder's VSS return, the resistance of the wide
       met2 that the macro will draw.
     - law_error with both in the deck (0.125 mV at tt, 0.220 mV at ss_cold, 0.202 mV at ff_hot in single
       ``signoff sim`` runs of the law bench on the extracted core). The macro's strap list follows with it.
   * - R21
     - Every bench with TEST high held CODE at 0, so a slip in the CODE gates would never fight TCODE.
     - verification hole
     - CODE is held at 21 in the test-mode, strobe and header benches.
     - main, main_tt, strobe_idle and the header rows.
   * - R22
     - The column of 16 cells misses its ideal current by 51.5 % at ss_cold and 28.8 % at ff_hot, because the
       law tracks kT/q but not the cells' slope factor.
     - purpose missed at the corners
     - Track mode.
     - track_prop at every corner (0.75 % at tt, 2.11 % at ss_cold, 0.37 % at ff_hot in CI run J) and the track rows
       below.
   * - R23
     - The decode, output stage, test block and track block are schematics with estimated wires, so signoff
       prints the stretch rows as met on the schematic.
     - specification's extracted rows partly estimated
     - The whole macro drawn.
     - Waits for the drawing of the whole macro.
   * - R29
     - scripts/crossings.py filed a printed figure with no verdict as recorded and ignored the exit status of
       signoff sim.
     - a check that can't run passed
     - Missing verdicts and a non-zero exit fail the run.
     - ``tests/test_crossings.py``: a known answer, rows in both orders, cut output, a failed exit.
   * - R30
     - strobe_idle only asked that STROBE was high at some time before TEST fell.
     - latent verification hole
     - STROBE must be high at the falling edge of TEST.
     - ``tests/test_measure.py``: a strobe high only before the fall fails.

Review of the track-mode plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Replicas of 256 units spread the span by 1.77 mV at code 31, and the 32:1 mirror was left out.
     - misses its own row
     - Replicas sized from the measured unit spread (R34).
     - track_prop_mismatch, pending (R34).
   * - R25
     - TRACK raised with the 10 Ohm reference on VREF: loop B fights the source.
     - mode change breaks the mode
     - A top switch of W 80 from VREF to the ladder, opened by TRACK and solved into the ladder.
     - law_error with the switch in place, and every track row with the bench's source connected.
   * - R26
     - A word-line step draws 13 to 19 fC from ladder ends that only slow loops hold.
     - misses settling
     - A fast buffer on each end inside its slow loop.
     - track_settle_rise, _fall, _carry and _skew at every corner (R31, R36, R37).
   * - R27
     - A discharged replica drain needs microseconds, while HOLD ignored TRACK.
     - mode change drives the cells
     - READY gates ON; wake rows from PD and from TRACK; a start-up bench.
     - track_hold and track_startup, met at every corner; track_wake, pending (R32).
   * - R28
     - Stability rested on the absence of ringing in the settle bench.
     - unshown stability
     - AC loop gain of each slow loop broken at its output, codes 1 and 31, TEST low and high.
     - track_margin, at least 45 degrees (53.6 to 55.1 degrees over the corners in single ``signoff sim`` runs of
       the loop bench).

Review of track mode as first landed
------------------------------------

The figures after each fix come from CI run J, a whole ``.ci/run`` on a fresh clone of a4e2d5b (schematic track
block and decode, extracted core), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The ladder-end buffers are class A, so a kick of the other sign is undone by the ladder's current or the
       slow loops. Track settling read 54.6 to 162.5 ns against 60 ns.
     - own rows missed
     - Push-pull outputs with a floating class-AB control, off and long in normal mode.
     - track_settle_skew met at every corner (34.5, 44.8, 29.9 ns), track_settle_rise and _carry met at tt and
       ff_hot and pending at ss_cold (65.4 and 64.0 ns), with three attempts in the design notes.
   * - R32
     - READY rose 3.2 to 5.3 us after PD, beyond the 1.5 us that the wake bench stayed awake, so the wake rows
       printed no figure.
     - own rows without a figure
     - The wake bench stays awake 10 us and wakes codes 1 and 31, which bound the others. The presets' gates are
       lvt, so that they conduct at VDD/2 at ss_cold. Held integrators with a start-up amplifier on PG were
       tried and dropped.
     - track_hold met (at most 0.17 mV). track_wake pending at 5.1 to 8.1 us with three attempts in the notes.
   * - R33
     - track_startup failed at two corners while the comments and the pending list disagreed on the cause.
     - own row missed, contradictory records
     - The runs showed the bias up and the loops stuck, their integrators lifted by the supply. With the
       integrators on VSS (R39) the start-up holds.
     - track_startup met at every corner (READY at 8.7 to 11.8 us after the ramp starts).
   * - R34
     - One unit spreads 1.52 in ln I at 0.324 V of gate, not 0.87, so 3 of 30 samples missed 10 %.
     - own row missed, cause not shown
     - Replica B at 3600 units, the unit current at 50 pA. The worst sample was split into the DAC's share and
       the cell's, and the mirror's share measured (about 3 % of the span's variance).
     - track_prop_mismatch pending at 13.62 % (sample 24), 29 of 30 samples within 10 %. The split of the worst
       sample of an earlier run put it mostly on the access cell. Three attempts are in the notes.
   * - R35
     - CI took 2365 s against 20 minutes.
     - CI over its time
     - The wake bench wakes two codes, the law bench steps at up to 5 ns, and the loop bench sweeps at 10 points
       a decade over each loop's own band. A table of each bench's CPU time is in the design notes.
     - CI run L took 1537 s (CI run J 1711 s, 2365 s before), still over 20 minutes. The testmode and track test
       benches now run at reltol 1e-3 and the track bench skips the first Newton iteration; the track bench's 30
       samples, each point through gmin stepping, are the largest share (design notes, Bench time in CI run L).
   * - R36
     - The tap-0 pair of the tree conducted together for about 565 ps on every step where C0 falls, and shorted
       T1 to VSS.
     - track settling missed, crowbar in both modes
     - S0 and SB0 both from C0 through skewed inverters, so that the side turning off leads.
     - The settle bench's t1_excursion_mv (5.0 to 5.8 mV at tt on the C0 steps, against 34.4 to 38.8 mV), and
       the normal-mode settle rows (at most 4.15 ns in CI run J).
   * - R37
     - Buffer B's own loop had 24 to 31 degrees of margin, so TOP rang at about 13 MHz.
     - track settling missed, stability row blind
     - Output mirrors of 1:2 and a Miller capacitor with a nulling resistor. Each buffer is broken at its
       feedback gate in the loop bench.
     - track_buffer_margin, at least 60 degrees (66.7 at tt, 76.5 at ss_cold, 66.7 at ff_hot).
   * - R38
     - At ss_cold the step to code 1 onto the 5 pF bus dropped READY, and the bus read 335 mV at code 1.
     - test mode fails in track mode
     - READY latched at lock until the loops are switched off; a short test-mode bench with TRACK high.
     - track_testmode met at tt (1.06 mV) and ff_hot (0.08 mV), pending at ss_cold (12.55 mV).
   * - R39
     - The loop integrators' channel plates sat on VDD, so the word line followed the supply.
     - supply rejection, start-up row missed
     - Both integrators are MIM capacitors to VSS.
     - track_startup met. track_supply pending: ``|WL/VDD|`` at code 31 reads 0.42 at worst up to 10 MHz at tt
       against 1.23 before.
   * - R40
     - The datasheet said READY follows settled loops, though WL reaches 0.5 mV 2 to 3 us later (CI run L). No
       document gave VREF's ladder current or the benches' 10 Ohm source.
     - misleads integrators
     - README and datasheet corrected.
     - track_wake, pending.
