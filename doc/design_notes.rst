Design notes
============

These notes keep each design failure that we met while building denlog, with its cause and the fix that went in.
Figures marked as CI run A come from the run that the README names, on the schematic. The others come from single
block checks in scratch decks outside the project's benches, run once while the block was designed, or from single
``signoff sim`` runs of the project's benches where a note says so. Each note says whether its figure is from the
schematic or from the extracted core.

Short pfets leak in power-down
------------------------------

An off pfet_01v8 at L 0.15 um leaks 56.7 nA/um at ff_hot with 1.98 V across it, against 0.0029 nA/um at L 0.35 um
(table ioff, ff_hot). A decode of minimum inverters at L 0.15 would have used most of the 100 nA power-down limit
on its own. Every decode and test-block logic device is now L 0.35, the line drivers included. The supply bench at
ff_hot then gave a power-down current of 0.86 nA for the whole macro (CI run A).

The test-gate pfet was first kept at L 0.15 on the argument that it never sees a large drain voltage at zero
gate-source voltage. That holds only while the test bus is low. TBUS is shared, and another macro may hold it at
VDD while TEST is low, which puts 1.6 V across the off pfet and leaks about 48 nA into the word line (Design
review, Findings on the first circuit, R10).

Test gate without a pfet
------------------------

With TBUS at VDD and TEST low, the law bench read 1.41 mV at ff_hot, against 0.13 mV with the bus at 0 V. The
pfet barely conducts below 0.5 V, so we removed it and kept the nfet of W 4 alone. The open nfet sits at a
negative gate-source voltage whenever the bus is above the word line. The law bench now holds TBUS at VDD and
read 0.128 mV at ff_hot. Test mode was unchanged at ss, 85 C, 1.62 V with high resistors (0.3664 mV against
0.3665 mV with the pfet) and read 0.219 mV at ss_cold. These are single ``signoff sim`` runs on the schematic.

Header too weak at the crossing
-------------------------------

The first header, a pfet of W 8 um and L 0.35 um, let VDDT droop by 57 mV under 50 uA pulses at ss, 85 C, 1.62 V,
about 1.1 kOhm. We doubled it to W 16 um in 8 fingers, which gives 28 mV of droop with leakage still in the
picoampere range. The pulse load stands in for the sequencer until its routed netlist sits on VDDT.

Header start-up read as 0 ns
----------------------------

The first header check reported that VDDT reached VDD in 0 ns. VDDT had no load, so the operating point had
already charged it through the off header's leakage. A 10 MOhm leak on VDDT in that check fixed the reading, and
the rail then took 3.5 ns to come within 50 mV of VDD at the crossing.

Final value taken on the next edge
----------------------------------

The law bench first failed with the word line "still moving by 0.49 mV" at the end of code 1. The measurement
took each code's final value at the last sample before the decoded code changed, which already lies on the next
input edge, since the 200 ps edges cross VDD/2 100 ps after they start. Every window now ends 1 ns ahead of the
next input edge.

Parameters in a control-section transient
-----------------------------------------

A ``tran`` command in the control section does not evaluate braces, so ``{32*dwell}`` aborted the run. The
benches put ``.tran`` in the netlist and call ``run`` from the control section.

Access current at ss_cold
-------------------------

At ss_cold the access transistors carry femtoamperes at the word-line voltages of the law, below the current that
the transient resolves (about 10 pA with 16 gates at 0.81 V of drain bias). The exponent that the law bench took
from the transient therefore meant nothing at that corner (0.09 at ss_cold, against 0.98 at tt and 0.88 at
ff_hot, CI run A). Lowering abstol to 1e-16 and gmin to 1e-15 did not help.

The law bench now takes an operating point at each code after the transient, with abstol 1e-18, and records the
channel current of the 16 cells from the devices themselves. The drain current at the source is of no use here,
because gmin across each drain junction adds 0.81 pA per cell at the default 1e-12, and a gmin of 1e-15 or less
made the operating point fail and fall back to a transient one. Every point is checked against the transient's
level at its code. The exponent then read 0.986 at tt, 1.132 at ss_cold and 0.884 at ff_hot, with 0.345 fA per
cell at code 1 at ss_cold (single runs of the law bench on the schematic). No row reads these figures.

One Icarus run per process
--------------------------

The first version of these operating points voided the law run with d_cosim messages. Icarus's engine runs once
per ngspice process, so the first operating point after the transient could not start the sequencer again. The
law bench no longer carries the sequencer. TEST is low throughout, so the sequencer's rail is off and its outputs
are held at ground through 500 Ohm in its place.

Comments at the end of a netlist line
-------------------------------------

ngspice takes a ``*`` only at the start of a line as a comment, so a size comment at the end of a device line
became part of the instance and broke the parse. Size comments now sit on their own line above the device.

Ladder slip hidden by the drawn ladder
--------------------------------------

The ladder was first drawn with the lengths that the solver returns. Once the whole-circuit benches simulated the
extracted ladder, a slip in the ladder netlist reached no simulation any more, and LVS does not compare resistor
bodies, so the planted transposed length of the bottom segment would have passed. The layout script now reads
every length from the ladder netlist, which ``tests/test_ladder.py`` holds to the solver, and the fault rebuilds
the layout before law_error is run.

Microvolts read as a unit slip
------------------------------

The hold rows first came back unmeasured, because signoff took figures of a few thousandths of a millivolt for a
missing unit prefix. The hold bench lists pd_mv and en_mv under ``as_printed``, since a held word line really does
sit at microvolts.

Unknown outputs reported on a known sequencer
---------------------------------------------

The first run of the self-checking testbench on the RTL counted 5760 failures, every one an "unknown output" on
outputs that printed as plain 0 and 1. Icarus 13 returned 1 from ``$isunknown`` on the concatenation
``{tcode, strobe}`` even though no bit was x or z. The testbench now tests the reduction XOR of the outputs against
x, the reset test counts unknown bits one at a time, and neither uses ``$isunknown``. The same testbench then
counted no failure on the RTL or on the routed netlist (``make seq``).

Slack of one corner out of a two-corner session
------------------------------------------------

The stock flow loads the slow and fast Liberty in one session, and its finish report gives the worst slack over
both, so the report alone cannot tell which corner a slack belongs to. ``report_worst_slack -corner`` is refused by
the OpenROAD installed here (STA-0562). The flow now sources flow/corner_slack.tcl after its final report, which
lists ``report_checks -corner`` for each corner and each of setup and hold into 6_corner_slack.rpt.

Cut slack report read as whole
------------------------------

In a unit test, a per-corner slack report cut after the fast corner's asynchronous hold group still parsed, and
gave a hold slack of 19.6 ns in place of the worst one. The report now ends with its own closing line, and the figure script fails
on a report without it.

Model output resistance without the ladder
------------------------------------------

The model's output resistance was first taken from the tree, decode, output stage and test block alone, with
every tap held by an ideal source. That gave 6.4 to 7.5 kOhm over the codes at tt, while the ladder itself puts
up to 25.4 kOhm behind a tap (code 3). A model built on it would have settled about four times faster than the
circuit at the low codes. The model bench now also drives an AC current into each tap of the ladder and footer
block and adds that tap's source resistance to the tree's. The output resistance and capacitance are taken at the
code with the longest time constant, which is code 3 (32.1 kOhm and 17.3 fF at tt, single ``signoff sim`` run of
the model bench on the extracted core). The static figures did not move, because the word line carries no DC
current.

Whole-circuit MAC column too slow to expand
-------------------------------------------

The first MAC column of 16 whole macros spent 61 s of a 78 s model bench at tt, almost all of it in ngspice's
subcircuit and parameter expansion. That step grows with the square of the deck's size (0.7 s for one macro,
4.2 s for four, 21.6 s for eight and 64 s for sixteen), while the eleven operating points took about 1.5 s each.
The bench now runs the column as four decks of four macros. The bit line is an ideal source at VDD/2, so the
column current is the sum over the four decks, and the figures were unchanged to the printed digits. The model
bench then took 30 s at tt and about 18 s at ss_cold and ff_hot on one core. These are single ``signoff sim``
runs of the model bench on the extracted core.

Model agreement read as a unit slip
-----------------------------------

The model_agreement row first came back unmeasured, because the model and the whole circuit agree to a fraction of
a microvolt (0.26 uV at tt) and signoff took that for a missing unit prefix. The model bench lists agreement_mv
under ``as_printed``, in the same way as the hold bench.

VDDT dips at the routed sequencer's clock edges
-----------------------------------------------

The header was first sized at W 16 for the sequencer's average current, with the RTL and a 1 pF rail standing in
for the cells. Once the routed netlist sat on VDDT at transistor level, each clock edge pulled VDDT down for a few
hundred picoseconds, because the clock buffers and flip-flops draw milliamperes at the edge and nothing but the
cells' own capacitance holds the rail. The header bench gave dips of 208 mV at tt, 176 mV at ss, 85 C, 1.62 V and
270 mV at ff_hot, which took VDDT to 1.44 V at ss, below the 1.60 V Liberty that the flow then timed the slow
corner with. The sequence itself was still right. We widened the header to W 48 (the dips fell to 91 mV at tt,
71 mV at ss, 85 C, 1.62 V and 117 mV at ff_hot) and time the flow's slow corner with the 1.44 V Liberty, so the
lowest VDDT of the header bench (1.549 V at ss, 85 C, 1.62 V) stays above the voltage at which the timing is signed.
The rows header_rail and header_rail_ss_hot hold that. The wider header adds about 0.02 nA to the power-down
current at ff_hot (0.893 nA). These are single ``signoff sim`` runs of the header and supply benches, with the
ladder, footer and tree extracted.

Header polarity fault no longer seen by the power-down current
--------------------------------------------------------------

The planted fault that drives the header's gate from TEST instead of its complement used to fail sleep_current,
while the sequencer's rail carried the RTL's port cells. With the routed netlist at transistor level on VDDT, the
powered sequencer at ff_hot costs 8.14 nA in power-down against 0.893 nA with the header off (single ``signoff
sim`` runs of the supply bench), so the slip passes the 100 nA row. The hand estimate of about 7 nA per flip-flop
was pessimistic, and the 43 routed cells leak about 7.3 nA in all. The header still stays off outside test mode,
because it costs nothing. The same slip cuts the rail in test mode, where the header bench counts 2 sequence errors
and VDDT sits at 0.56 V at tt, so the fault now names header_sequence.

Temperature given to make reached iverilog
------------------------------------------

``make sim CORNER=ss TEMP=-40`` stopped in iverilog with "Error opening temporary file -40/...". GNU make exports
a variable given on the command line to every recipe, and iverilog, like Python's tempfile, takes TEMP from the
environment as its scratch folder. The Makefile now unexports TEMP, so the temperature only reaches signoff as
``--at temp``. On the same fresh clone ``make sim``, ``make wake`` and ``make testmode`` stopped because they
simulate the drawn core without building it, so each now depends on ``layout``. ``tests/test_make.py`` dry-runs
every command of the specification from an empty build folder and checks that TEMP never reaches a recipe.

Top switch in series with the ladder
------------------------------------

Track mode must isolate the ladder's top from the VREF pin, so an nfet switch of W 80 um now sits in series with
the whole ladder in normal mode. At 10 uA its 13.6 Ohm (tt) would pull every upper tap down by up to 0.14 mV, and
tap 31 by more than tap 24. The solver now treats the switch as it treats the footer: the top coarse segment and
the last fine segment are shortened so that the taps land on the law with the switch's drop taken out, and
``tests/test_ladder.py`` holds the solver's switch resistance to an ngspice point. The drift of the switch over
the corners (13.6 to 15.4 Ohm) moves a tap by under 0.02 mV. The law bench read 0.099 mV at tt with the switch
in place, against 0.099 mV before it (single ``signoff sim`` runs on the extracted core).

Replica mismatch larger than planned
------------------------------------

The track-mode plan took one W 0.42 L 0.15 unit to spread 0.87 in ln I. At tt with the kit's mismatch switch on, as signoff's samples run
it, at 0.324 V of gate voltage and 0.9 V of drain, 24 seeds gave 1.52 for one unit and 0.110 for an instance with
``m=100 mult=100`` (about 1.1 per unit), in a scratch deck outside the project. Replica B's 1200 units then spread
the span by about 1.2 mV alone, and 30 samples of the track bench at tt gave a span sigma of about 1.9 mV, with a
worst proportionality error of 16.6 % (single ``signoff sim signoff/denlog.toml track --corner tt --samples 30``
run on the block's first attempt). The samples also show the single access cell's own spread: in the worst ones
its code-1 current is 4 to 13 times nominal, so at code 31 it leaves weak inversion.

Replica mismatch after the resize
---------------------------------

With replica B at 3600 units, replica A at 6400 and a unit current of 50 pA, 30 samples of the track bench at tt
gave a worst proportionality error of 10.65 % (sample 12), with 29 of the 30 samples within 10 % (single ``signoff
sim signoff/denlog.toml track --corner tt --samples 30`` run on the schematic track block with the extracted
core, before the bench's gmin was lowered). Each sample was then rerun in a scratch deck under the same seed with
the cell's gate on its own source, which leaves every draw in place. That gives three things per sample.

- The mirror. The 18:1 ratio of xpb to xpa spread 0.58 % sigma over the 30 samples, and xpa against the master
  0.72 %. Only the first moves the span, by about 0.2 mV of the 1.29 mV span sigma, so the mirror's share of the
  span's variance is about 3 %. The rest comes from the two replicas.
- The DAC alone. The word-line levels of each sample, turned into current with a nominal cell swept at tt, gave
  at most 10.1 % (sample 14, span 2.8 mV wide) and 3.0 % in sample 12.
- The cell alone. The nominal levels applied to each sample's cell gave at most 6.4 %, in sample 12.

Sample 12 fails because of its access cell. The cell's code-1 current is 13.6 times nominal, so its threshold is
about 95 mV low. Its slope at equal current matches the nominal cell's (n*kT/q of 36.65 against 36.66 mV from
50 pA to 1.6 nA). Over the currents it carries in the sample (0.68 to 21 nA), the kit model's slope is 2.7 %
shallower (37.63 mV), so its code-31 current falls 6.4 % short. A nominal cell lifted to the same code-1 current
gives -6.6 %, the same figure. The cell carries 18.6 nA at code 31, an inversion coefficient of about 0.02, but
the kit model's slope already moves by 0.4 mV per e-fold of current there. The DAC adds -3.0 % to the sample
through a span 1.8 mV narrow.

Lowering the unit current keeps such a cell lower on its curve. With ideal replicas a cell at 13.6 times nominal
misses code 31 by 11.2 % at 100 pA, 8.3 % at 50 pA and 6.0 % at 25 pA (nominal cell swept at tt).

Attempts on track_prop_mismatch:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - replica B at 3600 units, replica A at 6400, unit current 50 pA
     - worst 10.65 % (sample 12), 29 of 30 within 10 %. With the bench's gmin lowered (see below) the same design
       gives 12.17 % (sample 12) and 29 of 30 within 10 %, with 9.95 % and 9.28 % next (samples 28 and 19), and
       track_prop 0.76 % at tt, 2.26 % at ss_cold and 0.51 % at ff_hot.
   * - 2
     - unit current 25 pA at the same replica currents (replica A 12800 units, B 7200)
     - track_prop 0.55 % at tt, 0.30 % at ff_hot and 5.41 % at ss_cold, so track_prop is missed and the mismatch
       run was not made. At ss_cold xpa gives 232.2 nA and replica A draws only 220.3 nA of channel current, a
       deficit of about 0.9 pA a unit that weighs twice as much at 17 pA. The design was put back.

These are single ``signoff sim`` runs of the track bench on the schematic track block with the extracted core;
the samples are the bench's 30 fixed seeds at tt. Only two attempts were made, so the row stays on the pending
list. A third would try a unit current between the two, which can trade the ss_cold loss against the cell's
share.

gmin in the replicas
--------------------

ngspice puts gmin across each drain junction and multiplies it by m. At the default 1e-12 S every replica unit
leaks 0.9 pA at VDD/2 outside the device's channel current, and the loops count it as unit current, while the
bench reads the cell's channel current. At 50 pA that made the cell 1.8 % short at code 1 and every higher code
look 1.8 % too strong. The track bench now sets gmin to 1e-15. track_prop at tt fell from 2.03 % to 0.76 %, and
at ss_cold from 3.67 % to 2.26 %. The worst mismatch sample, whose error is negative, grew from 10.65 % to
12.17 %, because the artefact had been covering part of it. An operating point at tt with a single cell checked
the leak: drain current minus channel current was 0.90 pA at any gate voltage with a drain at 0.9 V, 0.10 pA
at 0.1 V, and 1.5 fA with gmin at 1e-15.

Unit current at tt from the block
---------------------------------

track_unit used to divide the code-1 cell current by a value typed in from one tt run, so it read 1.000 at tt by
construction, and it went stale when the unit current was halved. The measurement now reads the track block's
netlist and works out the unit current from its law: VREF/RU through the master, shared over the master's units,
times replica A's mirror units, shared over replica A's count, with RU summed from the kit's res_high_po
expressions at tt and 27 C. That gives 50.03 pA for the present block. The tt figure now shows the real error of
the mirror, the VREF amplifier's offset and the replica loop. It was 1.006 at tt, 0.727 at ss_cold and 1.322 at
ff_hot (single ``signoff sim signoff/denlog.toml track`` runs with the lowered gmin).

Sharing the replicas and loops in a bank
----------------------------------------

Each word line of a bank keeps its two buffers and its top switch. The replicas, the unit current, the VREF
amplifier, the bias lines, the drain reference, the slow loops, the presets and READY could be shared. The
figures below come from one operating point of the track bench's deck at tt, code 31, TRACK high, on the
schematic track block (branch currents from VDD).

.. list-table::
   :header-rows: 1

   * - part
     - current (uA)
     - shared in a bank
   * - replica B (xpb)
     - 5.76
     - yes
   * - unit current master
     - 0.64
     - yes
   * - VREF amplifier
     - 0.78
     - yes
   * - bias lines NB and PB
     - 0.52
     - yes
   * - drain reference
     - 0.18
     - yes
   * - replica A (xpa)
     - 0.32
     - yes
   * - loops A and B
     - 0.23
     - yes
   * - READY windows
     - 0.78
     - yes
   * - buffers A and B, bias and first stages
     - 1.08
     - no
   * - ladder, through buffer B's output
     - 10.22
     - no
   * - total from VDD
     - 20.51
     -

A bank would save 9.21 uA for every word line after the first. The area estimate takes a replica unit at
0.45 um2 in shared-diffusion rows, any other transistor at twice its gate area (1 um2 at least for each unit), MOS
capacitors at their gate area, MIM capacitors at their plate and res_high_po at its length with heads times a
0.83 um pitch. On that basis the shared part is about 8800 um2: 4500 um2 of replica units, 1350 um2 of poly
resistor, 800 um2 of MOS capacitor, 700 um2 of MIM capacitor and 1470 um2 of other transistors. A word line keeps
about 150 um2 of it (buffers and top switch). None of this is drawn yet.
