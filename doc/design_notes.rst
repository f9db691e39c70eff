Design notes
============

These notes keep each design failure that we met while building the first cut of denlog, with its cause and the
fix that went in. Every figure is from the schematic. Figures marked as CI run A come from the run that the README
names. The others come from single block checks in scratch decks outside the project's benches, run once while the
block was designed.

Short pfets leak in power-down
------------------------------

An off pfet_01v8 at L 0.15 um leaks 56.7 nA/um at ff_hot with 1.98 V across it, against 0.0029 nA/um at L 0.35 um
(table ioff, ff_hot). A decode of minimum inverters at L 0.15 would have used most of the 100 nA power-down limit
on its own. Every decode and test-block logic device is now L 0.35, the line drivers included. The test-gate pfet
stays at L 0.15, because its gate sits at VDD while it is off and it never sees a large drain voltage at zero
gate-source voltage. The supply bench at ff_hot then gave a power-down current of 0.86 nA for the whole macro (CI run A).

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
the transient resolves (about 10 pA with 16 gates at 0.81 V of drain bias). The recorded exponent of the law bench
is therefore not meaningful at that corner (0.09 at ss_cold, against 0.98 at tt and 0.88 at ff_hot, CI run A).
Lowering abstol to 1e-16 and gmin to 1e-15 did not bring the current out of the numerical noise, so the bench keeps
the default tolerances and the figure is recorded as it comes. No row reads it.

Comments at the end of a netlist line
-------------------------------------

ngspice takes a ``*`` only at the start of a line as a comment, so a size comment at the end of a device line
became part of the instance and broke the parse. Size comments now sit on their own line above the device.
