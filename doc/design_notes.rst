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

Loop integrators on the supply
------------------------------

The slow loops' integrators were pfet MOS capacitors whose channel plate was VDD, so VAZ and VBZ followed the
supply and the word line with them. On the start-up ramp this lifted both ends: at the end of a 10 us ramp at tt
TOP sat at 601 mV and T1 at 386 mV against 426 and 299 mV once locked (730 and 448 mV at ff_hot), with both
replica drains pulled to ground, and the loops took 8 to 10 us to slew back. Both integrators are now MIM
capacitors to VSS, 2.3 pF for loop A and 3.8 pF for loop B at tt, close to the MOS capacitors' 2.28 and 3.80 pF
at their bias. The loop bench gave a worst phase margin of 55.2 degrees at tt (54.8 before), 53.6 at ss_cold and
54.5 at ff_hot. The MIM capacitors take about 3000 um2 against 800 um2 for the MOS capacitors. Stacking the
second MIM layer over them would halve that, which was not tried. These are single ``signoff sim`` runs of the
loop bench on the schematic track block with the extracted core.

Start-up resting state
----------------------

In the failing start-up runs (tt and ff_hot, before the integrators moved to VSS) the bias was up at the end of
the ramp: PG at 831 mV with VIX at VREF at tt, 1.063 V with VIX at 478 mV at ff_hot. So the VREF amplifier does
not rest at VDD, as its comment says, and the reason then on the pending list (a bias without a start-up path)
was wrong. What rested was the pair of loops, with their integrators lifted by the supply (above) and the replica
drains at ground. With the integrators on VSS, READY rose 9.8 us (tt), 11.8 us (ss_cold) and 8.7 us (ff_hot)
after the start of the ramp and the word line was on its tap by the end, so track_startup is met at the three
corners (single ``signoff sim ... startup`` runs, schematic track block, extracted core). The node voltages come
from a scratch copy of the start-up bench that saved the block's nodes.

READY latched at lock
---------------------

READY was the two drain windows, unlatched. In test mode with TRACK high at ss_cold the step from code 0 to 1
draws about 2.6 pC from T1 through the 5 pF bus, T1 falls, DA leaves its window and READY drops, so HOLD grounds
the word line. READY is now a latch. It is set once both windows have held for an RC time (372 kOhm and 1.17 pF,
330 ns at ss_cold in a scratch wake) and cleared only when LOOP falls. Because LOOP is low during PRESET, the
same clear takes care of a latch that powers up set on the supply ramp, which a first version without that clear
did (READY followed VDD from 3 us on the ramp). The latch is set in every operating point with the loops locked,
so the track and loop benches still find READY high.

The new track test-mode row runs the sequencer on the tester's timing (10 MHz, strobe 12 clocks after each code
change, 5 pF bus) through codes 0 to 3 with TRACK high, and takes its target from the T1 and TOP held before
TEST rises. READY now stays high through the run at every corner, and at ss_cold the bus reads 475 mV at code 1
against the 335 mV of the unlatched READY. The row still misses at tt (2.34 mV, code 1) and ss_cold (24.9 mV,
code 1) and is met at ff_hot (0.08 mV). The cause is T1's buffer, which can only sink, so the bus draw is paid
back by the ladder current and the slow loop: at tt T1 falls by 12 mV in the 300 ns after the step and is still
1.3 mV low at the strobe, where the bus reads 2.3 mV low. A buffer that can also source T1 is needed. These are single ``signoff sim ... track_test`` runs on
the schematic track block with the extracted core; the bench takes 85 s at tt.

Track wake
----------

The track wake bench woke the 32 codes twice with 1.5 us awake, while READY first rose 3.2 to 5.3 us after the
edge, so track_wake and track_hold printed no value. The bench now wakes codes 1 and 31 only, from PD and from
TRACK, with 10 us awake. A tap's error is a weighted mean of the errors at T1 and TOP, so code 1 and code 31
bound every other code, and code 31 also has the largest word-line step. The four dwells take about 41 us of
simulated time against 115 us before, and the bench took 74 s of CPU time at tt against about 260 s.

The wake is a chain of slow steps: PG slews from VDD over 1 to 2 us with about 4 pF of mirror gates, PRESET is
timed from PB, which exists only once PG is down, and the loops then settle from presets that miss. Three
attempts were recorded.

- As first landed: READY 3.2 to 5.3 us after PD falls, so the old bench found no READY within its 1.5 us and
  gave no figure.
- Integrators kept across power-down, RC-timed presets and a start-up amplifier on PG (scratch copies of the
  wake and start-up benches). The integrators were switched off, not discharged, and came back within 1.5 mV.
  PRESET ran for an RC time, a 10 uA symmetric amplifier held VIX at VREF during it, the replica drains and VMID
  were preset at VDD/2, and the tails and windows ran off PG, so the PB and NB lines went. READY then came 0.95 us
  after PD at tt and 0.6 us at ff_hot, but T1 settled only 1.5 to 2 us after the edge, because the end buffers
  start about 50 ns after PG settles and overshoot by up to 50 mV (TOP at 637 mV against 590 mV at ss_cold). The
  overshoot pulls the replica drains out of their windows and winds up the integrators, and at ss_cold the wake
  took more than 3.5 us. A cold start then slews both integrators from zero at 30 to 55 mV/us, so READY came
  after 20 us and track_startup failed. It was not kept. A cold-start preset that does not disturb a kept charge,
  and end buffers that settle without overshoot, are both needed before it can be.
- The first landing's sequencing with the READY latch above and lvt preset gates, which is what the block now
  holds. The gates put DA at 806 mV at the end of PRESET at ss_cold against VP at 801 mV (1.07 V with the
  standard-threshold gates). READY came up to 3.93 us after the edge at tt, 4.71 us at ss_cold and 3.63 us at
  ff_hot, and the word line was within 0.5 mV of its tap after 6935 ns (tt), 7851 ns (ss_cold) and 5030 ns
  (ff_hot), worst at code 1 in every case. The word line stayed within 0.16 mV of ground until READY, so
  track_hold is met. The lock time adds about 0.3 us to each wake.

The supply bench with TRACK high gave 20.50 uA at tt, as before the change, and 7.51 nA in power-down at ff_hot
against 5.66 nA before. The 1.9 nA come from the lvt preset gates, which pass the leakage of the divider's
L 0.15 pfet into the grounded replica drain. With TRACK low the power-down current at ff_hot rose from 5.03 to
6.91 nA for the same reason. These are single ``signoff sim`` runs of the track wake and supply benches on the
schematic track block with the extracted core.

Tap-0 pair crowbar
------------------

The tap-0 pair of the tree shares P00 between xtap00 (VSS, gate SB0) and xtap01 (T1, gate S0). SB0 was one
inverter after C0 and S0 two, so on every step where C0 falls (31 to 0, 1 to 0, 7 to 8, 15 to 16, 23 to 24) both
switches conducted for about 565 ps and shorted T1 to VSS. In track mode T1 dipped by 34 to 39 mV on those steps at
tt and took the word line 85 to 125 ns to settle. The normal mode had the same overlap on its stiffer ladder.

The tree is drawn, so the fix is in the decode and uses inverters only. S0 and SB0 now both come from C0. SB0 is
driven by one inverter with a strong nfet and a weak pfet, so its threshold is low and it rises slowly. S0 is
driven through an inverter with a strong pfet (high threshold) and then one with a strong nfet, so it falls early.
Both lines therefore leave early and arrive late. In scratch decks cut from the settle bench (TRACK high) the gap
between S0 falling through T1 plus a threshold and SB0 rising through a threshold was +611 ps at tt (0.45 V),
+1549 ps at ss_cold (0.6 V) and +246 ps at ff_hot (0.3 V), against -600 ps before. The gap on the other edge is
+560 ps or more at every corner.

T1's excursion on the C0 steps fell to 5.0 mV (31 to 0), 5.8 mV (1 to 0), 5.6 mV (7 to 8), 5.2 mV (15 to 16) and
5.7 mV (23 to 24) at tt, against 35.1, 34.4, 38.8, 38.1 and 38.8 mV before, from single ``signoff sim
signoff/denlog.toml settle --corner tt --at track=1`` runs on the schematic track block and decode with the
extracted core, before and after. What remains is the charge of the switches themselves.

Ladder-end buffers: push-pull and their own loop
------------------------------------------------

Each buffer's own loop is now measured in the loop bench, broken at its feedback gate with both slow loops closed.
The block has a port for each feedback gate (T1F, TOPF), tied to its ladder end in denlog. The slow loop takes the
buffer's DC away, so this loop gain rises through unity near the slow loop's crossover and falls through it again
near 10 MHz, and the margin is read at every falling crossing. On the block as first landed, buffer A read 50.5
degrees at 7.8 MHz and buffer B 29.1 degrees at 10.3 MHz (code 31, TEST low, tt). The second stage drives the
ladder's 12.5 kOhm and 1.3 to 2.3 pF of replica gate, so its gain is only about 1.5 and its pole sits near 15 MHz,
close to the first stage's unity-gain frequency.

The buffers now have:

- output mirrors of 1:2 with W1 L0.5 units, which double the first stage's transconductance for one more branch
  current and keep the mirror poles above 50 MHz;
- a 4.5 x 4.5 um Miller capacitor with a 300 um res_high_po_0p35 nulling resistor (about 280 kOhm), whose zero
  cancels most of the output pole;
- push-pull outputs with a floating class-AB control (one nfet and one pfet between the two output gates, each
  biased from a two-diode stack to its own rail, about 0.06 uA a stack). Buffer A gains a pfet pull-up of W1,
  which rests at 0.016 uA at tt, and buffer B an lvt nfet pull-down of W2, which rests at 0.10 uA (operating
  point of the loop bench at code 31). The device that carries the ladder's
  current keeps a least current set by the other stack while the small one drives hard.

Every added device is off with TRACK low, and every added pfet is regular Vt at L 0.35 (see the next note).

We recorded three attempts on the track settle rows, each as single ``signoff sim signoff/denlog.toml settle
--at track=1`` runs on the schematic track block with the extracted core (rise, carry and skew in ns):

- the tap-0 fix alone: 97.8, 96.8 and 86.0 at tt, 134.4, 134.0 and 69.9 at ss_cold, 57.2, 76.3 and 110.3 at
  ff_hot;
- with the buffers above, a 5 x 5 um capacitor and 300 um resistor in A, 4 x 4 um and 350 um in B, and regular-Vt
  pull-ups and pull-downs: 38.0, 40.5 and 34.0 at tt, 63.8, 62.6 and 45.9 at ss_cold, 21.7, 35.3 and 35.1 at
  ff_hot. Buffer B's margin was 56 degrees at ff_hot;
- with lvt pull-ups and pull-downs, so that the small output device's gate stays above or below the large one's at
  ss_cold, and 4 x 4 um and 350 um in both: 61.3, 60.6 and 47.1 at ss_cold (a scratch copy of the settle bench),
  but buffer A's margin fell to 58.9 degrees at tt.

The netlist now has 4.5 x 4.5 um and 300 um in both buffers, an lvt pull-down in B and a regular-Vt pull-up in A.
It reads 39.0, 42.1 and 34.5 at tt, 65.5, 64.0 and 44.9 at ss_cold and 21.0, 34.7 and 29.9 at ff_hot, with buffer
margins of 66.7, 76.6 and 66.7 degrees. With TEST low the buffers cross over at 9.7 to 10.8 MHz at tt, 5.4 to
6.9 MHz at ss_cold and 11.7 to 13.4 MHz at ff_hot (single ``signoff sim signoff/denlog.toml loop`` runs).

At ss_cold the steps from code 0 still miss by a few nanoseconds. There the PTAT unit current puts 84 nA on each
input device against 135 nA at tt, the buffers cross over at 5.4 to 6.9 MHz with 77 to 87 degrees, and T1 dips by
22 mV when the word line charges from it on the step from 0 to 1. More first-stage current would fit the
bandwidth, but the active current allows only about 1 uA more for both buffers.

Leaky lvt pfets in the buffers' off state
-----------------------------------------

The first push-pull cut used lvt pfets for the class-AB control and for buffer A's pull-up, so that their stacks
fit under 1.62 V at ss_cold. With TRACK low the control pfets sit between an output gate pulled to VDD and one
pulled to VSS, and the pull-up between VDD and T1, all at zero gate voltage. At ff_hot each leaked about 0.33
uA/um: the supply bench read 1110 nA in power-down against the 100 nA row, and the law bench 3.04 mV against 2 mV,
from the pull-up's 0.39 uA into the code-1 node. These pfets are now regular Vt at L 0.35, which brought the law
bench back to 0.202 mV and power-down to 4.95 nA at ff_hot, against 0.206 mV and 5.06 nA on the block before
this change (single ``signoff sim`` runs and scratch copies of them on the schematic track block with the
extracted core). The lvt nfets (B's pull-down and its control) leak under 0.1 nA. With regular
pfets the p-side stacks cannot fit at ss_cold, so there the pull-up's gate rests close to its clamp and buffer A
behaves nearly as class A.

Loop bench: buffer breaks and supply run
----------------------------------------

The loop bench now takes one operating point for each code and TEST level and breaks four loops at it: the two
slow loops at their force ports (10 Hz to 100 MHz) and the two buffers at their feedback gates (10 kHz to 1 GHz),
each by Tian's method at 10 points a decade. It then runs VDD as the AC source at code 31 with TEST low. Each AC
run repeats the circuit's operating point, which costs about 2.1 s at tt against well under a second for the
sweep itself, so the bench took 101 s of CPU at tt against 62 s for the old eight cases at 20 points a decade
to 10 GHz.

The word line follows the supply while the loop integrators' channel plates sit on VDD. ``|WL/VDD|`` at code 31
read 0.108 at 100 kHz, 0.732 at 1 MHz and 1.174 at 10 MHz at tt, with a worst of 1.227 over 10 Hz to 10 MHz
(1.323 at ss_cold and 1.222 at ff_hot), from single ``signoff sim signoff/denlog.toml loop`` runs on the schematic track block with the extracted core. The row track_supply holds the worst to 0.03, so that 10 mV of ripple moves the word line by
0.3 mV and a cell's current by about 1 % at n kT/q of 37 mV. It stays pending until the integrators are referred
to VSS.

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
   * - 3
     - unit current 33 pA at the same replica counts: RU of 12 segments instead of 8, and the VREF amplifier's
       tail, the bias lines and both buffer tails at three mirror units instead of two, so that every bias
       current stays as it was and replica B draws 3.8 uA
     - track_prop 0.62 % at tt, 1.35 % at ss_cold and 0.49 % at ff_hot, track_unit 1.009, 0.736 and 1.331. In the
       30 samples 29 were measured, all within 7.95 % (samples 30 and 25 worst). In sample 13 the operating point
       at code 19 landed on a second state with T1 and TOP both at 0.63 V and READY low. Taking such a point
       again from gmin stepping cleared code 19, but code 21 then landed on the same state, and rerun alone in a
       fresh process code 21 converged to the locked state at once. The state depends on the path of the
       solution, not on the code. The row therefore reads unmeasured, and the design was put back.

These are single ``signoff sim`` runs of the track bench on the schematic track block with the extracted core;
the samples are the bench's 30 fixed seeds at tt. After three attempts the row stays on the pending list at its
measured best, 12.17 % on the landed design. The third attempt is the better design. It needs a track bench
whose operating points cannot fall onto the second state, for example one solution per code started from the
locked state of the one before, and a check that the state cannot be reached from a wake or a start-up, before
it can be taken.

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
resistor, 800 um2 of MOS capacitor, 700 um2 of MIM capacitor and 1470 um2 of other transistors. That estimate was made
before the loop integrators became MIM capacitors to VSS, which take about 3000 um2 in place of the 800 um2 of
MOS capacitor, so the shared part is now about 11000 um2. A word line keeps
about 150 um2 of it (buffers and top switch). None of this is drawn yet.

Normal-mode wake slower after the buffer change
-----------------------------------------------

With the push-pull buffers in place the normal-mode wake read 31.7 ns at tt, 35.6 ns at ss_cold and 26.3 ns at
ff_hot, worst at code 1, against 8.3 ns at tt before (single ``signoff sim signoff/denlog.toml wake`` runs on the
schematic track block with the extracted core). Both wake rows still hold (150 ns, and the 50 ns stretch). At
code 1 the word line comes within 5 mV of its level 2 ns after PD falls and creeps over the last 5 mV with a time
constant of about 11 ns. That matches buffer A's Miller network, about 280 kOhm of nulling resistor in series
with 41 fF, which hangs from T1 to XA while XA is held at VSS in normal mode and must follow T1 from VREF down
to its level. We have not yet confirmed it with a run without the network. Opening the network with TRACK low
would restore the old figure.

Simulator settings tried for CI time
------------------------------------

The benches run with reltol 1e-5, which sets most of their time. We tried three settings and kept one.

- The law bench's time step limited to 5 ns instead of 1 ns halved its run (43 to 23 s of CPU at tt). Against
  the 1 ns run the error moved by 0.02 uV at tt and the smallest step by 0.13 uV at ss_cold. Kept.
- Device bypass (``bypass=1`` for every bench) cut the law bench by 35 % and the header bench by 45 %, but with
  TRACK high the operating points of the track and loop benches landed with READY low at tt, and the hold
  figures moved by 15 %. Dropped.
- Gear integration in the test-mode bench took 745 s of CPU at tt against about 400 s with the trapezoidal rule.
  The header bench with a 5 ns step limit took as long as with 1 ns, because its steps are set by the clock edges.
  Both dropped.

The time cuts under bypass come from scratch copies of the law and header decks run by ngspice outside signoff.
The READY and hold figures under bypass, the gear run, the header run with a 5 ns limit and the law runs are
single ``signoff sim`` runs at tt (and ss_cold for the law bench) on the extracted core.

Operating points with TRACK high
--------------------------------

Every operating point of the whole circuit with TRACK high needs gmin stepping. In CI run J none of the 1023
points of the track bench (31 codes at three corners and in 30 samples) converged from the initial guess, and none
reached a result by source stepping. Dynamic gmin stepping failed at most points and true gmin stepping converged
at tt and ff_hot in about 2.2 s a point, while every ss_cold point ended in the transient operating point after
source stepping had failed as well, at 11.7 s a point. Skipping the initial iteration and source stepping
(``optran 0 1 0 100n 10u 0``) took the track bench's ss_cold run from 362 s to 142 to 162 s of CPU with tt
unchanged at 66 s, and track_prop at ss_cold from 2.11 to 2.25 %, because the transient operating point is not
exact and lands a little differently from another start. In CI run K, though, the replica-size fault's ss_cold run
failed at code 29: its transient, started from gmin stepping's end, stopped with too small a time step, while
started from source stepping's end it converged (scratch copies of that run's deck). The bench now skips the
initial iteration alone (``optran 0 1 1 100n 10u 0``), so ss_cold costs about as much as before.

We looked for the cause in scratch copies of the track bench's deck at code 5 (ngspice outside signoff, with the
kit's compatibility mode). These did not let Newton converge.

- A DC sweep over the codes, each code's bits driven from one swept source, so that every point starts from the
  last. Every point still needed gmin stepping, even a point that repeats the same code.
- itl1 and itl2 up to 5000, abstol from 1e-18 to 1e-9, reltol 1e-2, vntol 1e-3, gmin 1e-12, rshunt 1e13 to
  1e15, gshunt 1e-12 and 1e-14, gminfactor 2 to 100, and every node that only leakage defines tied to a rail
  through 1 MOhm.
- ``nodedamping``, which limits a Newton step that moves a node by more than 10 V, let dynamic gmin stepping
  finish at tt (1.8 s a point against 4.5 s) with the cell current unchanged to 6e-9, but at ss_cold every method
  then failed. On the whole track bench at tt it saved nothing, because half of the points still went on to true
  gmin stepping.

With the track block replaced by ideal sources on T1, TOP and READY the point converges directly, and closing loop
A alone, even around an ideal amplifier and buffer, brings gmin stepping back. So the Newton iteration takes steps
of volts somewhere in the replica loops, whose integrators give them an unbounded gain at DC. We have not found
the node.

Transient benches at a looser reltol
------------------------------------

Each transient bench was run at tt with ``option reltol`` set to 1e-4 and to 1e-3 in its deck (single
``signoff sim`` runs on main at ecf56c5, schematic track block, extracted core) and compared with CI run J at the
configuration's 1e-5.

- The testmode bench simulates 52 us and took 101,670 time points at 1e-5, one every 0.5 ns on average against its
  5 ns step limit, so the truncation error around the 1040 clock edges and the code steps sets its time, and the
  saved nodes and the step limit do not. At 1e-3 it took 34,153 points.
- The testmode and track test benches read the test bus at the strobes, long after each step has settled. At 1e-3
  the testmode error moved from 0.1311 to 0.1312 mV at tt, 0.2326 to 0.2327 mV at ss_cold and 0.2112 to 0.2110 mV
  at ff_hot, and the 32 strobe levels at tt agreed to 0.19 uV, in 218 s of CPU against 548 s. The track test error
  moved by 4 uV at tt and 15 uV at ss_cold, in 39 s against 87 s. Both benches now run at 1e-3.
- The benches that time an edge or catch a glitch moved. The strobe bench's idle level read 4.72 mV at 1e-3 and
  0.080 mV at 1e-4 against 0.014 mV, the header's droop 86.2 and 86.5 mV against 90.6 mV, the settle bench's rise
  2.93 and 2.54 ns against 2.57 ns, and the wake 31.29 and 31.69 ns against 31.70 ns. They stay at 1e-5.
- A shorter dwell on the wake bench (400 instead of 600 ns a code) gave the same wake times at every corner but
  no saving, because the steps around each edge set the run's time, not the idle dwell.

CPU time of the benches
-----------------------

Each bench below was run once at tt with ``signoff sim signoff/denlog.toml BENCH --corner tt --samples 0 -j 1``
on main at 3835b16 (schematic track block, extracted core), all fourteen started together on 8 cores. The CPU
time is ngspice's and the measurement's user time. Where a row of the configuration sets another condition, the
bench runs once for each, and the figure covers both. The runs in CI count every corner, the 30 samples and the
planted faults' reruns at three corners.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU at tt (s)
     - runs in CI
     - CPU in CI (s, estimate)
   * - testmode
     - 562
     - 3
     - 1690
   * - header (tt, and 85 C with high resistors)
     - 298
     - 7
     - 1040
   * - wake
     - 171
     - 3
     - 510
   * - strobe
     - 171
     - 3
     - 510
   * - settle (TRACK low and high)
     - 162
     - 6
     - 490
   * - model
     - 138
     - 6
     - 830
   * - supply (TRACK low and high)
     - 114
     - 4
     - 230
   * - track_wake
     - 110
     - 3
     - 330
   * - loop
     - 109
     - 3
     - 330
   * - track_test
     - 102
     - 3
     - 310
   * - track
     - 95
     - 36
     - 3420
   * - law
     - 34
     - 36
     - 1220
   * - startup
     - 27
     - 3
     - 80
   * - hold
     - 20
     - 6
     - 120

The whole comes to about 11000 CPU seconds, so the denlog configuration alone needs 23 minutes on 8 cores however
well its runs are packed. The track bench's 30 samples are the largest share. Each of its 31 operating points
takes about 3 s, almost all of it in gmin stepping, because the loops' integrators leave the block with a very
high gain at DC. An abstol of 1e-15 in place of 1e-18 took 461 s of CPU for the three corners and moved
track_prop at ss_cold by 0.008 points, so it saves nothing and was not kept. signoff also notes that one of the
track bench's points converged only through ngspice's fallback to a transient operating point. A sweep of the code on one DC analysis, where each point starts from the one before, took as
long as the separate points in a scratch copy of the deck. The track wake bench was cut from about 260 s to 110 s by waking two codes, and the
law bench's transient was halved by its step limit. The test-mode bench at 562 s is the longest single run and sets the
tail of CI.

Supply rejection of the ladder-end buffers
------------------------------------------

The landed block reads a worst ``|WL/VDD|`` of 0.418 at tt, 0.526 at ss_cold and 0.370 at ff_hot, each at 10 MHz
(single ``signoff sim signoff/denlog.toml loop`` runs on the schematic track block with the extracted core). At
code 31 the word line is within 1 % of TOP, so the figure is buffer B and loop B. We looked for the paths in
scratch copies of the loop bench's deck, run by ngspice outside signoff with the same corner headers. They take
the bench's operating point at code 31, TEST low, and its AC run of VDD, and they reproduce the bench's figures
exactly. In one set of runs the VDD terminals of a chosen group of devices moved to a second supply with no AC.
In another set, nodes were added to the block.

- Buffer B's Miller network hangs from the pull-up's gate XB to TOP. To hold TOP while VDD moves, XB must follow
  VDD, and the current that the network then carries, s·Cm·VDD, must come from the first stage. The error is
  about s·Cm/gm1, roughly 0.03 at 1 MHz and 0.3 at 10 MHz for 41 fF and the 135 nA input devices. With only xob's
  source and body on the moving supply, the scratch deck read 0.44 at 10 MHz.
- The drain reference VMID is VDD/2 at every frequency, but the cells' drains are quiet in the bench. Both loops
  pull their replica drains after VMID, and the replica gates move to do it. A 20 pF capacitor from VMID to VSS
  (scratch only) took the figure at 100 kHz from 0.020 to 0.0012 at tt, and at 1 MHz from 0.081 to 0.051. The
  worst figure stays at 0.404 (tt), 0.509 (ss_cold) and 0.352 (ff_hot) because the buffer sets it.
- At ss_cold buffer B's class-AB pair has no headroom. The pull-up needs 1.14 V of gate drive for 6.6 uA, so XB
  sits at 0.477 V, while XBN must stay near 0.466 V for the pull-down's resting current. The control devices
  between the two gates run in triode, so the gates move together. The p-side bias stacks of both buffers have
  collapsed there as well (AVP and BVP below 1 mV).

The third recorded attempt moved buffer B's Miller capacitor from XB to the pull-down's gate XBN. That node is
referred to VSS, and the class-AB nfet xbcn passes the capacitor's current on to XB as a common-gate stage. The
capacitor grew to 5.5 x 5.5 um and the nulling resistor fell to 20 um (about 19 kOhm), which was the best of 12
sizes tried at tt for margin and crossover. In the scratch decks:

MAC column in both modes
------------------------

The model bench runs the 16-row MAC column in the normal mode and in track mode from its own module,
scripts/mac_column.py, which the bench calls with the model card and its taps. Each row is a model driving one
access transistor on a bit line held at VDD/2, and the column goes through the same 200 fixed-seed code vectors in
both modes at every corner. In track mode the model is given the track-mode taps as its v0 to v31. They are read
from one operating point of the whole circuit with TRACK high at code 1, where READY must be high and WL must sit
on tap 1. The ideal current of a vector is the sum of its codes times the unit current I(1) of the same column at
the same corner. Each mode writes its vectors to its own file (mac.csv and mac_track.csv, with the same columns).

The whole circuit runs the first 10 vectors at tt in both modes. One macro with one access transistor is solved
at every code that those vectors use (31 codes, all but 29), and each vector's column current is the sum of its
rows' currents. This gives the 16-row column exactly, because the rows share only ideal sources and no mismatch is
drawn. The normal-mode figures of the four decks of four macros were unchanged to the printed digits (3.7574 %
worst and 3.5274 % rms over the first 10 vectors).

Single ``signoff sim signoff/denlog.toml model --corner CORNER --samples 0 -j 1`` runs at 5fcd559 on branch mac
(schematic track block, extracted core) gave the figures below. The column figures are the model's, with taps
measured on the circuit, except the whole-circuit line.

.. list-table::
   :header-rows: 1

   * - corner
     - worst ``|WL/VDD|``, landed
     - Miller on XBN
     - Miller on XBN, VMID filtered
     - buffer B margin and crossover, Miller on XBN
   * - tt
     - 0.418
     - 0.088
     - 0.044
     - 73.2 to 78.5 deg, 8.2 to 10.1 MHz
   * - ss_cold
     - 0.526
     - 0.541
     - 0.528
     - 74.4 to 75.2 deg, 3.3 to 3.8 MHz
   * - ff_hot
     - 0.370
     - 0.091
     - 0.037
     - 67.2 to 69.6 deg, 11.0 to 14.6 MHz

Buffer A kept 68 to 80 degrees at the three corners. At ss_cold the change does not help, because XB and XBN are
tied by the triode pair, and it lowers buffer B's crossover from 4.4 to 5.4 MHz to 3.3 to 3.8 MHz. That would
lengthen the ss_cold settling, which already misses 60 ns. With the move in place, a pull-up of W 16 or W 24 in place of W 8 read
0.438 and 0.336 at ss_cold, and W 24 lifted XB by only 53 mV there. A capacitor from XB to VDD of 50 to 200 fF, on top of
the move, gave 0.15 to 0.17 at tt and lowered buffer B's crossover to 2.5 to 7.4 MHz. Moving BVP's stack to lvt
diodes made BVP follow VDD (0.95 at 10 MHz against 0.33) but left the figure at 0.086. None of these went into
the netlist, so the block is as landed. We did not run the signoff benches on any variant.

The row therefore needs three things at once. The first is a Miller network that is not referred to the
pull-up's gate. The second is a class-AB output that fits under 1.62 V at ss_cold, for example an lvt pull-up
behind a regular-Vt switch that is opened with TRACK low. The third is a drain reference that does not carry
VDD above the slow loops' crossover, which lies outside the buffers.

Resting current of buffer A's pull-up
-------------------------------------

The class-AB loop of the p side is VDD through xavp1 and xavp2 to AVP, then back up through xacp and the
pull-up xoap. Every node sits below VDD by one or two regular pfet gate drives, so the loop fits only while
Vsg(xoap) + Vsg(xacp) stays under VDD less the sink's headroom. At ss_cold xacp needs 1.12 V for its share of
the branch current, so the pull-up is left with 0.50 V. The operating points of the scratch loop deck at code
31 give:

.. list-table::
   :header-rows: 1

   * - corner
     - AVP (V)
     - XAP (V)
     - pull-up current
   * - tt
     - 0.090
     - 1.112
     - 16.4 nA
   * - ss_cold
     - 0.0009
     - 1.119
     - 0.6 pA
   * - ff_hot
     - 0.527
     - 1.407
     - 34.9 nA

An lvt diode in the stack does not help. With one lvt diode in the loop, the regular-Vt pull-up rests at about
exp(-ΔVth/(n·UT)) of the ratio current, where ΔVth is the gap between the two thresholds, which comes to a few
picoamperes at ss_cold. An lvt xacp or an lvt pull-up would leak in power-down (see the note on leaky lvt pfets).
A resting current that holds at every corner needs the lvt pull-up behind a regular-Vt switch, as above. It has
not been built or run, so track_testmode and the ss_cold settle rows are as in CI run J.

   * - worst column error (%)
     - tt
     - ss_cold
     - ff_hot
   * - normal mode, model, 200 vectors
     - 3.96
     - 51.47
     - 28.81
   * - track mode, model, 200 vectors (mac_track)
     - 0.58
     - 1.65
     - 0.20
   * - track mode, model, first 10 vectors
     - 0.554
     -
     -
   * - track mode, whole circuit, first 10 vectors
     - 0.554
     -
     -

The rms errors in track mode are 0.43, 1.19 and 0.06 %. At tt the whole circuit and the model differ by 2e-6
points over the first 10 vectors in track mode and by 0.036 points in the normal mode. The track-mode agreement
is close by construction, since the model's static output is its tap and the taps come from the same circuit, so
it shows only that WL sits on the tap set of code 1 at every code. At ss_cold the track-mode operating point
converged only through ngspice's transient operating point, as on the track bench.

The model bench took 114.1 s at tt against 112.3 s before, measured by the bench itself. The normal-mode
whole-circuit column fell from 81 s to 6 s, and the track-mode one takes 70 s, about 2.3 s for each of its 31
operating points in gmin stepping. At ss_cold and ff_hot the track mode adds 5 to 8 s.

Whole macros in track mode too slow in decks of four
----------------------------------------------------

A scratch deck of four whole macros with TRACK high, stepped through the first 10 vectors as the normal-mode
column was, failed dynamic gmin stepping at every operating point and spent more than 14 minutes of CPU on its
first nine points, so it was stopped. Nodesets on every node of each macro, taken from one macro's solution at code
1, did not help in the deck of four. One macro alone converges in about 2.4 s a point with the track bench's
settings. The column is therefore taken from one macro at each code, as described above. Nodesets on the loop and
ladder nodes brought one macro to about 1.3 s a point in a scratch deck, but one point in eight still fell back to
gmin stepping, and they were not kept because the plain deck is within the bench's time.

Class-AB outputs at ss_cold and the supply path
-----------------------------------------------

We built the repair that the two notes above call for and ran it through signoff. Figures named c1 and c2 come
from single ``signoff sim signoff/denlog.toml BENCH --corner C --samples 0`` runs, with ``--at track=1`` where a
row asks for it. They ran on the schematic track block and decode with the extracted core. Operating points and
the buffers' resting currents come from scratch copies of the loop bench's deck at code 31, and the variants
below also ran only in scratch copies of the loop, settle, test-mode and start-up decks.

The full repair (c1) changed three things. Both class-AB loops got an lvt p side (control pfet and bias
diodes), with a regular nfet switch in series with the control pfet to open its path from VDD to VSS while
TRACK is low. Both pull-ups became lvt behind a regular-Vt pfet switch (buffer B's at W 4 behind W 8). Buffer
B's Miller network moved to the pull-down's gate XBN (6.5 x 6.5 um, 20 um nulling resistor), and VMID got 5 pF
of MIM to VSS. At ss_cold buffer B's gates then sit at 0.99 V and 0.51 V, so the class-AB pair is out of
triode. At code 31 buffer A's pull-up rests at 166 nA at tt, 37 nA at ss_cold and 1.06 uA at ff_hot.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - track_supply, CI run J
     - 0.418
     - 0.526
     - 0.370
   * - track_supply, c1
     - 0.0261
     - 0.0208
     - 0.0258
   * - track_buffer_margin, c1 (deg)
     - 70.4
     - 79.6
     - 68.1
   * - track_testmode, c1 (mV)
     - 1.06
     - 3.24
     - 0.08
   * - track_settle_rise, c1 (ns)
     - 72.5
     - 69.5
     - 31.5
   * - track_settle_carry, c1 (ns)
     - 41.2
     - 61.6
     - 28.4

c1 was not kept, for two reasons:

- With the Miller network on XBN alone, the pull-up's gate has no compensation of its own. Buffer B's loop gain
  flattens at 0.6 to 0.8 from 7 to 20 MHz, and in the large-signal step from code 0 to 31 TOP rings at about 22
  MHz. track_settle_rise went from met at tt to 72.5 ns. A second Miller capacitor on the pull-up's gate (2.5 x
  2.5 um) settled the ss_cold step in 52 ns but brought the supply figure back to 0.21 at tt. A capacitor from
  XB to the pull-up's source made the step take 369 ns. An RC from XB to that source gave 80 ns at ss_cold.
  Nulling resistors of 20 to 150 um and capacitors of 4 to 8 um traded the supply figure (0.019 to 0.036 at
  tt) against margin, and none settled the ss_cold rise under 69 ns. With the Miller network back on XB, a
  cancelling capacitor from VDD to the mirror input BBN1 read 0.093 at tt.
- The 5 pF on VMID failed track_startup at tt. PRESET ends before the 10 us supply ramp does, so the two
  diodes must carry the rest of the ramp into 5 pF. VMID was 89 mV low at the end of the ramp and recovered
  with a time constant of about 6 us, so the word line still drifted by more than 0.05 mV in the last 500 ns.
  At ss_cold the diodes carry 13 nA against 93 nA at tt, so a capacitor that settles there (about 0.2 pF)
  would filter nothing. Without the capacitor the supply figure is 0.077 at tt and 0.079 at ff_hot, so
  track_supply needs a VDD/2 reference that follows a supply ramp and still holds still above about 0.1 MHz.

The block keeps only buffer A's part (c2). That part is the lvt p side with its nfet switch (xacp, xacs,
xavp1, xavp2) and the lvt pull-up xoap behind the W 2 switch xoas.

.. list-table::
   :header-rows: 1

   * - row (c2)
     - tt
     - ss_cold
     - ff_hot
   * - track_testmode (mV)
     - 1.03
     - 3.39
     - 0.080
   * - track_settle_rise, fall (ns)
     - 39.3, 2.57
     - 66.0, 4.15
     - 21.0, 1.92
   * - track_settle_carry, skew (ns)
     - 44.0, 35.1
     - 65.9, 45.8
     - 34.6, 30.3
   * - track_supply
     - 0.421
     - 0.534
     - 0.371
   * - track_margin, track_buffer_margin (deg)
     - 55.0, 68.4
     - 53.5, 76.5
     - 54.7, 65.7

With c2, track_active reads 21.25 uA at tt. Power-down reads 2.78 nA at tt with TRACK high, and 7.06 nA
(TRACK high) and 6.84 nA (TRACK low) at ff_hot. The law bench at ff_hot with TRACK low reads 0.202 mV, and
settle_rise and settle_fall with TRACK low read 2.57 ns at tt. track_startup holds at tt, and track_hold reads
0.116 mV at tt (track_wake 6982 ns). track_prop reads 0.75 % at tt, 2.24 % at ss_cold and 0.46 % at ff_hot.

At ss_cold the test-mode error is now set by loop A rather than by the buffer. The bus draw on the step to code
1 pulls T1 down by 170 mV for about 50 ns. Replica A's gate follows T1, so loop A winds up. T1 then overshoots
by 26 mV, falls to 6 mV under its level and is still 3 mV low at the strobe 1.6 us later. A pull-up of W 2
behind a W 8 switch changed the figure by 0.3 mV. The ss_cold carry row (65.9 ns, T1 dipping by 22 mV) also
waits on the same recovery.

Bench time in CI run L
----------------------

CI run L (``.ci/run`` on a fresh clone of 009276c, 8 cores) took 1537 s, against 1711 s for CI run J. Its spec
stage took 998 s and its planted faults 427 s, the longest being the model's and the replica-size fault's reruns
at three corners one after another. The run time of each bench, summed over its runs from the first to the last
file that each run wrote, so with the machine shared by the others:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - time (s)
   * - track (three corners and 30 samples)
     - 33
     - 2631
   * - law
     - 33
     - 806
   * - header
     - 4
     - 686
   * - testmode
     - 3
     - 567
   * - strobe
     - 3
     - 476
   * - wake
     - 3
     - 467
   * - settle (TRACK low and high)
     - 6
     - 455
   * - loop
     - 3
     - 246
   * - track_wake
     - 3
     - 241
   * - model
     - 3
     - 237
   * - model_settle
     - 3
     - 226
   * - supply (TRACK low and high)
     - 4
     - 210
   * - mac
     - 3
     - 119
   * - track_test
     - 3
     - 101
   * - startup
     - 3
     - 70
   * - hold
     - 3
     - 39

The track bench's samples are the largest share, each operating point through gmin stepping (see Operating
points with TRACK high). 20 minutes is still not reached.

Model in both modes
-------------------

The model now has the EN, PD and TRACK pins, in the order code0 to code4, en, pd, track, wl, vss. Each select
line of the tree (S0 to S4) and its complement (SB0 to SB4) follows its pin through a node of its own, with the
decode's delay for each edge, and each code's weight is the product of its five line levels, as the tree
selects it. The weights need not sum to one. While the tap-0 pair breaks before it makes, no code is selected
and WL floats, and while a pair overlaps two codes are. The normal and track-mode taps (v0 to v31, t0 to t31)
and the output resistance of every code in both modes (r0 to r31, rt0 to rt31) are separate tables, with code 0
through the tree alone. One capacitance serves each mode, because it moves by a few percent over the codes.
HOLD is a delay node of its own, driven from the pins' zero detect and from EN, PD and READY, and the pull-down
(r_pull) holds WL while it is asserted. Every delay is a node charged through a time constant, since OpenVAF
compiles no event function correctly. A complement's node follows the pin with the complement's delays
swapped, so that the first guess of an operating point selects code 0, and a 1 TOhm leak on WL keeps the law
bench's operating points solvable where Newton passes through a state with no path closed (13 nV at most).

- In power-down the ladder floats to VREF (v_asleep), and after PD falls the normal taps come back from there on
  tau_wake. The bench sets tau_wake so that code 1, the slowest wake, comes within 0.5 mV in the circuit's wake
  time, so the model's wake is fitted, not predicted.
- In track mode READY rises t_ready after PD falls or TRACK rises, with both taken from the circuit. The taps'
  remaining error then decays on the same time constant from ready_error. That single time constant gives a
  wake within 0.5 mV of 4.90 us against the circuit's 7.24 us at tt, and 6.49 us against 8.12 us at ss_cold, so
  the model wakes early by 1.6 to 2.3 us. A fit to the circuit's band time left the model's tail moving by
  0.072 mV over the last 500 ns, which the settling measurement refuses, because the circuit's tail decays
  faster than its READY delay suggests.

The bench measures everything the card holds at each corner. The normal taps, their source resistance and the
tree's resistance come from the blocks as before. The track taps come from one operating point of the whole
circuit with TRACK high, which must have READY high, and their source resistance from the ladder with T1 and
TOP held by ideal sources. With the track block in place each AC point redid the loops' operating point, 1.2 s
each and 38 s for the ladder at tt. The decode delays come from a transient of the output-stage deck that
steps every pin up and down once, each line's rise and fall and HOLD's on their own. Code 0's resistance
through the tree alone comes from one more point of that deck with the pull-down's gate on ground, and the
pull-down's from the difference of that point and code 0 with HOLD asserted. The wake comes from a short whole-circuit run at code 1, and READY from a
whole-circuit run with TRACK high that visits every code for 200 ns and then wakes code 1 from PD. That run
also gives the circuit's 31 track-mode levels, against which model_track_agreement holds the model's.

model_dynamics compares the rise, fall and worst carry settling times of the model and the circuit on the settle
bench's own deck with TRACK low, measured with the settle bench's measurement. Track mode is left out of that
figure and printed as model.track_dynamics_pct. With TRACK high the circuit settles in 39 to 65 ns (tt to
ss_cold), because a step's charge dips the ladder ends until the buffers recover, and the model holds its
track taps stiff, so it settles in 2 to 8 ns (93 to 95 %). The track settle rows judge that recovery on the
circuit itself, and it is being changed in the buffers.

The attempts on model_dynamics were single ``signoff sim signoff/denlog.toml model`` runs on the schematic track
block with the extracted core.

- Per-code output resistance, no decode delay: 94.0 % at tt. Rise 1.80 ns against 2.57 ns, fall 0.15 ns against
  2.57 ns and carry 2.95 ns against 7.92 ns, since the model switched the instant a pin crossed VDD/2.
- Decode delays of 0.58 to 0.74 ns per bit at tt, measured from each pin to its select line: 62.6 % at tt and
  66.4 % at ss_cold and 60.2 % at ff_hot. The rise now agrees within 4 % (2.46 ns against 2.57 ns at tt), but the fall reads 0.96 ns
  against 2.57 ns and the carry 3.63 ns against 7.92 ns. The model's code 0 has the pull-down and the tree to
  ground in parallel (0.7 kOhm) from the moment the bits change, while the circuit discharges through the tree
  first and the pull-down only once the zero detect has asserted HOLD. The carries' glitches come from the
  bits reaching the tree at different times through the tree levels, which a blend of five delayed bits only
  partly gives.
- Each select line and its complement with their own rise and fall delays, code 0 through the tree alone
  (5.05 kOhm at tt) and the pull-down (0.81 kOhm) joining on a HOLD node 2.15 ns after the pins reach code 0:
  49.3 % at tt, 51.3 % at ss_cold and 48.0 % at ff_hot (single ``signoff sim signoff/denlog.toml
  model_settle`` runs at each corner, schematic track block, extracted core). At tt the rise reads 2.82 ns
  against 2.57 ns and the fall 2.22 ns against 2.57 ns, so both are within 14 %, but the worst carry reads
  4.02 ns against 7.92 ns. SB0 rises 1.56 ns and S0 1.01 ns after their pins, so the tap-0 pair leaves WL
  floating for 0.7 to 1.1 ns on every change of bit 0, and the model now has that gap. A single ``signoff
  sim signoff/denlog.toml model`` run at tt with this model read model_agreement 0.0267 mV, model_error
  0.099 mV, model_track_agreement 0.0055 mV and mac_track 0.57 %, all met.

The circuit's carries are slow for a reason that the model does not hold. In the same run at tt T1 dips by
14 to 26 mV on every change of bit 0, at codes where T1 is not selected (for example 8 to 7), as S0 or SB0
falls, rises 5 to 9 mV above its level as the other rises, and then relaxes over about 1.5 ns. The 16 tap switches on
each of S0 and SB0 couple the lines' edges into every tap of the ladder, and the ladder recovers on its own
RC time constant. The selected tap carries that disturbance onto WL, so the carry from 8 to 7 overshoots by
12 mV 2.5 ns after the step and is within 0.5 mV only after 7.9 ns, while the model settles on the output
pole alone. The model's taps are ideal sources, so no change to its output stage will give that tail. A
ladder node per tap with the select lines' feedthrough into it, and the ladder's capacitance measured from
the tap deck, is what the next attempt needs.

The planted fault multiplies the output resistance by ten in the output equation. In a single ``signoff sim``
run of the model bench at tt on a patched copy, model_agreement still read 0.0267 mV, the same as without the
fault, while model_dynamics read 630 % (rise 18.8 ns and carry 30.7 ns against the circuit's 2.57 ns and
7.92 ns), so only the new row sees it. With the third attempt's model the fault divides the tree's current,
and a single ``model_settle`` run at tt on a patched copy read 645 % (rise 19.2 ns, carry 31.1 ns).

Model bench CPU time
--------------------

The model bench took 133 s at tt before these changes (its own count, MAC column included). Single runs after
them took 331 s at tt, 240 s at ss_cold and 208 s at ff_hot, so about 180 to 210 s more per corner against the
150 s aimed for. The circuit on the settle deck takes 72 to 82 s in each mode, the track-mode staircase and
wake 34 s, the normal wake 4 s and the decode transient 6 s. The settle deck is the settle bench's own, with its
1 ns step limit, so it was not cut.

A planted fault reruns its row's bench at the three corners one after another, after every other bench of the
run, so the model's faults would have added about 780 s to the end of CI. The comparison on the settle stimulus
and the MAC column therefore run as benches of their own (model_settle and mac), each on a normal-mode card that
it measures itself (taps, source and tree resistance, decode delays, 15 to 20 s a corner). The track-mode run on
the settle stimulus, which no row read, was dropped. Single ``signoff sim`` runs after the split took 93 s for
the model bench, 105 s for model_settle and 122 s for mac at tt, and 111, 114 and 19 s at ss_cold, by the
benches' own count, five of them side by side (schematic track block, extracted core). CI run K gives the
planted faults' own times.

Model settle deck waiting on Icarus
-----------------------------------

In the first CI run after the split, the circuit's deck of model_settle at tt sat for more than 15 minutes at
0.1 % CPU, blocked in d_cosim, while the same deck had run in 75 s outside CI. The settle bench's decks run the
unpowered sequencer in d_cosim through a link that signoff makes in each run folder, but the model bench's decks
named the compiled RTL by its own path, and three of them ran at once. We did not find why the Icarus side
stopped answering. The sequencer is unpowered on the settle stimulus, so the model bench's settle decks now leave
it out and tie its outputs low through 500 Ohm, as the law bench does, and that run of CI was stopped and started
again.

Model time step stalled at code 0
---------------------------------

The first model with both modes stalled the law stimulus at code 0: 35 time points in 100 s of CPU, with
about 40 Newton iterations a point. The output capacitance was written as a blend of the two modes' values
times ddt(V(wl)), which OpenVAF turns into an implicit equation. Written as ddt of the charge, the same deck
took 41 points and 80 iterations over 30 ns, as the old model did. The wake and READY nodes hang on a fixed
capacitance and switch their conductance for the same reason. These are scratch decks of the model alone with
the word-line load at tt.
