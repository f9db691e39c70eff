# denlog

denlog is a 5-bit logarithmic word-line DAC for the in-memory-compute macro of a SKY130 microcontroller. It drives
the gates of 16 nfet_01v8 access transistors in subthreshold with

    V(k) = VREF * (0.6875 + 0.3125 * ln k / ln 32)   for k = 1 to 31,   V(0) = 0

so that each cell's current is proportional to its code. VREF is a PTAT reference of 400 mV at 27 C, so the 125 mV
log span tracks kT/q. The converter is a two-layer res_high_po ladder read through an nfet_01v8 pass-gate tree. In
its normal mode it has no amplifier and no bias current, and its accuracy is set by resistor ratios alone. A
power-down footer stops the ladder current between inference bursts, and a test mode steps all 32 codes onto a
5 pF test bus for the production tester.

The law tracks kT/q but not the cells' slope factor, so in the normal mode a column of 16 cells misses its ideal
current by up to 51.5 % at ss_cold. Track mode (TRACK high) fixes that. The footer and a top switch open, and two
replicas of the access transistor, biased at 1 and 32 unit currents, drive the ladder's code-1 node T1 and its top
through slow loops and push-pull buffers. The ladder's ratios then put tap k where one cell conducts k unit
currents, at every corner. The block raises READY once both loops have held their window for about 300 ns, and the
word line stays at ground until then. WL comes within 0.5 mV of its final value only at track_wake, about 2 to 3 us
after READY in CI run L (extracted core), and that row is unmet.

## Block diagram

```
 VREF ─┬─ coarse string: 5 res_high_po segments, nodes at codes 32, 24, 16, 8, 1
       │    ├─ fine string 3 (8 seg.) across 24..32 ─ taps 24..31 ─┐
       │    ├─ fine string 2 (8 seg.) across 16..24 ─ taps 16..23 ─┤  denlog_tree      ┌─ denlog_out pull-down (HOLD)
       │    ├─ fine string 1 (8 seg.) across  8..16 ─ taps  8..15 ─┼─ 3 tap levels ───┼─ WL ── 16 access gates
       │    └─ fine string 0 (7 seg.) across  1..8  ─ taps 1..7 ───┤  2 string levels │
       │                                   VSS as tap 0 ──────────┘                  └─ test gate ── TBUS (5 pF)
       └─ bottom segment ─ BOT ─ denlog_footer (FOOT) ─ VSS
 TRACK, PD, VREF ── denlog_track ── replica A ─ buffer A ── T1 (code-1 node);  replica B ─ buffer B ── ladder top;
                                     top switch from VREF to the ladder top (open in track mode), READY
 CODE[4:0], TCODE[4:0], TEST, EN, PD, TRACK, READY ── denlog_decode ── S/SB[3:0], S4·ON, SB4·ON, FOOT, HOLD
 TEST ── denlog_test ── test gate WL to TBUS, header VDD to VDDT, STROBE = TEST · SEQSTROBE
 TCLK, RST_N ── denlog_seq (SystemVerilog, on VDDT) ── TCODE[4:0], SEQSTROBE
```

| block | file | contents |
|---|---|---|
| denlog_ladder | spice/denlog_ladder.sp | coarse string and four fine strings, res_high_po W 0.69 um, 40 kOhm, solved by scripts/ladder_solve.py; drawn |
| denlog_footer | spice/denlog_footer.sp | nfet_01v8 W 40 um as 8 fingers of W 5 um, 19 Ohm at tt; drawn |
| denlog_tree | spice/denlog_tree.sp | 62 nfet_01v8 pass switches, W 0.84 um; drawn |
| denlog_decode | spice/denlog_decode.sp | CODE/TCODE transmission-gate multiplexer, line drivers, ON, FOOT, HOLD with the zero detect |
| denlog_out | spice/denlog_out.sp | word-line pull-down |
| denlog_test | spice/denlog_test.sp | test gate (nfet W 4 um), sequencer header (pfet W 48 um, L 0.35 um), STROBE gating |
| denlog_track | spice/denlog_track.sp | track mode: unit current from VREF, replica A (6400 units of W 0.42 L 0.15) and replica B (3600 units), a PI loop and a push-pull buffer for each ladder end, READY latched at lock, and the W 80 top switch from VREF to the ladder |
| denlog_wires | spice/denlog_wires.sp | estimated wire capacitance of the routes outside the drawn core |
| denlog_core, denlog | spice/ | the core (ladder, footer, tree) and the macro |
| denlog_seq | rtl/denlog_seq.sv | test sequencer, placed and routed on sky130hd by the stock flow (flow/) |
| model | model/denlog.va | Verilog-A model of the macro, with its parameters measured at each corner |
| core layout | layout/denlog_core.py | gdstk script of the ladder, footer and tree cells, the placed core and the ladder's strap list |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | decode, output stage, header; VSS is also the ladder bottom |
| VREF | input | 311 to 477 mV | top of the ladder, PTAT. In normal mode it carries the ladder current, 10.0 uA at tt and 13.3 uA at ff_hot (operating points of the law bench's circuit on the schematic, 2026-12-25), and in track mode it drives only a gate. Every figure here is taken with VREF driven through 10 Ohm, and the law against the source's open-circuit voltage |
| CODE[4:0] | input | VDD logic | code in normal operation |
| EN | input | VDD logic | low holds WL at ground with the ladder biased |
| PD | input | VDD logic | high opens the footer and holds WL at ground |
| TRACK | input | VDD logic | track mode: opens the footer and the top switch, runs the replica loops, and holds WL at ground until the block's internal READY rises |
| TEST | input | VDD logic | selects the sequencer's code, closes the test gate, powers the sequencer |
| TCLK | input | VDD logic | tester clock, 10 MHz, test mode only |
| RST_N | input | VDD logic | sequencer reset, asynchronous, active low, held low while TEST rises |
| STROBE | output | VDD logic | high while TBUS is valid in test mode, driven low whenever TEST is low |
| WL | output | 0 to VREF | word line |
| TBUS | inout | 0 to VREF in test mode | shared test bus, 5 pF; may sit anywhere from 0 V to VDD while TEST is low |

In test mode the sequencer holds each code for 16 clocks from code 0, raises SEQSTROBE on the 12th clock after each
change and wraps from 31 to 0. The tester reads TBUS at the rising edge of STROBE.

## Layout

The core (ladder, footer and tree) is drawn by one gdstk script, layout/denlog_core.py, as three leaf cells that
abut. The ladder's tap pins meet the tree's drains on met1 at a 1.2 um pitch, and its BOT pin meets the footer, so
every wire of the core lies inside a leaf cell. denlog_core only places the three cells and labels the core's
ports on the leaves' metal. VSS comes in three labelled pieces, one on each leaf's guard ring, which the macro must
join in metal. `make layout` writes build/gds/. signoff/denlog_core.toml checks the three leaves and the placed
core for DRC and LVS.

| cell | size (um) | arrangement |
|---|---|---|
| denlog_ladder | 83.1 x 40.9 | one res_high_po of W 0.69 um per segment, lengths read from the ladder netlist, in 31 rows at the tap pitch with a dummy at each end of every row and a p-tap guard ring; the upper coarse segments sit on the bottom segment's centroid (0.002 um off in x, 0.013 um in y) |
| denlog_footer | 9.1 x 9.1 | eight fingers of W 5 um with shared diffusion in their own ring |
| denlog_tree | 17.4 x 41.3 | five levels from the ladder to WL, each switch pair on one diffusion strip, select lines on met2 with pins at the bottom edge |

Extraction is capacitance only, so the resistance of the ladder's straps never reaches a simulation. The layout
script therefore writes build/gds/denlog_ladder.straps.csv, with the resistance of every strap that carries ladder
current from its drawn squares and contacts and the kit's sheet and contact resistances, and the tap error that
the straps cause at tt. The worst is 0.121 mV at code 1, against the 0.3 mV that tests/test_layout.py holds, and
the same test keeps the list in step with the drawing.

![The drawn core: ladder, tree on its right, footer below](doc/denlog_core.png)

doc/denlog_core.png is generated from build/gds/denlog_core.gds by `make layout-plot` (scripts/plot_layout.py).

## Model

model/denlog.va is a Verilog-A model of the macro in both modes, for records too long for transistors, with the
pins code0 to code4, en, pd, track, wl and vss. Each code pin passes a tanh threshold at VDD/2, each select line of
the tree follows its pin with the decode's own rise and fall delay, and a code's weight is the product of its five
line levels, so that WL floats while the tap-0 pair breaks and two codes conduct while a pair overlaps. WL is
driven from the selected tap through that code's own output resistance onto c_out. Code 0 goes through the tree
alone until a delayed HOLD adds the pull-down, which also holds WL while EN is low or PD high. After PD falls the
taps come back on a time constant fitted to the circuit's wake. With TRACK high the model takes its track-mode
taps and resistances, and holds WL at ground until READY, whose delay is the circuit's. Every delay is a node
charged through a time constant, because OpenVAF compiles no event function correctly. `make model` compiles it.

Three benches measure what the model needs at each corner from the circuit in the same run
(scripts/model_bench.py, with its decks in scripts/model_decks.py):

- model: the taps of both modes (the track-mode taps from one operating point of the whole circuit with TRACK
  high), every code's output resistance in both modes, the decode delays and both wakes, then the model and the
  circuit on the law bench's stimulus (model_agreement, model_error) and on a staircase of every code with TRACK
  high (model_track_agreement).
- model_settle: a normal-mode card, then the model and the circuit on the settle bench's stimulus with TRACK low
  (model_dynamics). It is a bench of its own so that the model's planted fault reruns only this comparison.
- mac: the multiply-accumulate column in both modes. Each of 16 rows is a model driving one access transistor
  (nfet_01v8, W 0.42 um, L 0.15 um) on a bit line held at VDD/2, over 200 random code vectors from a fixed seed,
  with the circuit's track-mode taps in place of the normal ones for the track column. The ideal column current
  is the sum of the codes times that column's code-1 cell current. At tt the first 10 vectors also run on the
  whole circuit, one macro at each code they use, since the rows share only ideal sources.

| row (CI run L, schematic track block, extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_agreement, at most 0.5 mV | 0.027 mV | 0.019 mV | 0.036 mV |
| model_error, at most 2 mV | 0.099 mV | 0.206 mV | 0.166 mV |
| model_track_agreement, at most 0.5 mV | 0.0055 mV | 0.020 mV | 0.0039 mV |
| model_dynamics, at most 25 % (pending) | 48.6 % | 51.3 % | 47.7 % |
| mac_track, at most 5 % | 0.57 % | 1.49 % | 0.25 % |
| MAC column, normal mode, worst of 200 vectors | 3.96 % | 51.5 % | 28.8 % |

The normal-mode column error comes from the access-current exponent (1.13 at ss_cold and 0.88 at ff_hot), not
from the model, and track mode takes it from 51.5 % to 1.5 % at ss_cold. model_dynamics is open: the model's rise
and fall come within 14 % of the circuit's, but its worst carry is half the circuit's, because the select lines'
edges kick every ladder tap and the ladder's recovery is left out of the model's ideal taps. The model's track-mode
wake to 0.5 mV comes 1.6 to 2.3 us early, and it holds its track taps stiff on a code step, where the circuit's
ladder ends dip until the buffers answer, so it is no guide to track-mode settling (design notes, Model in both
modes).

## Sequencer

denlog_seq is checked by a self-checking testbench around an independent reference model (tests/seq/), with 12
resets at random times from a fixed seed and two full passes of the 32 codes after the last one. It checks the
code, the dwell of 16 clocks, the strobe from the 12th clock and the wrap on every clock, on the RTL and on the
routed netlist with the kit's cell models in Icarus. A reset test on both fails on any unknown or floating output
after reset (`make seq`).

`make flow` runs the stock OpenROAD flow on sky130hd (flow/config.mk) with a 10 MHz clock, a 5 % derate and the
slow and fast corners. The slow corner is timed with the ss Liberty at -40 C and 1.44 V, and the fast one with
ff at -40 C and 1.95 V. The routed netlist (43 cells) is turned into a transistor-level netlist of the kit's cell
SPICE by scripts/routed_spice.py, which adds junction areas that the kit's cell netlists leave out. That netlist
sits on VDDT behind the header in the supply, strobe and header benches, so the power-down current counts the
real cells' leakage. The header bench starts the sequencer with TEST high and holds the first strobe, the first
code change and the lowest VDDT in rows of our own. The clock edges pull VDDT down by up to 117 mV (ff_hot), and
the 1.44 V Liberty covers the lowest VDDT seen, 1.549 V at ss, 85 C, 1.62 V (CI run L, extracted core).

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its minimum, typical and maximum over the
corners, the recorded figures and the main curves. `make datasheet` writes it with scripts/datasheet.py from the
run folder of `signoff run signoff/denlog.toml`, and it names that run and its date.

Every figure below comes from CI run L, `.ci/run` on a fresh clone of commit 009276c on 2026-12-25, with CI=true
and an empty HOME, unless it names another run. It exited 0 in 1537 s on 8 cores, against 1711 s for CI run J,
2365 s for the run before track mode's repairs and 20 minutes aimed at. `signoff run signoff/denlog.toml` ended
SIGNOFF OPEN with 39 of 46 items met, the seven open items being the pending rows below, and six of its seven
planted faults caught. The seventh, a slip in the model's output resistance, is pending because the row that
guards it, model_dynamics, misses without it; on a patched copy it read 645 % at tt. `signoff run
signoff/denlog_core.toml` ended SIGNOFF PASS. "Extracted core" means the ladder, footer and tree extracted from
the layout (capacitance only), with the decode, output stage, test block and track block on the schematic with the
estimated wires of the routes outside the core, so signoff prints these rows as met on the schematic. The worst
corner of each row is given.

| row | limit | value | corner | from |
|---|---|---|---|---|
| law_error | at most 2 mV | 0.220 mV | ss_cold (tt 0.125, ff_hot 0.202) | extracted core |
| law_error_stretch | at most 1 mV (stretch) | 0.220 mV | ss_cold | extracted core |
| law_error_mismatch | at most 3 mV, 30 samples | 1.112 mV | tt, sample 4 | extracted core |
| monotonic | at least 0.5 mV | 0.924 mV | ss_cold | extracted core |
| monotonic_mismatch | at least 0.5 mV, 30 samples | 1.084 mV | tt, sample 11 | extracted core |
| wake | at most 150 ns | 35.6 ns | ss_cold | extracted core |
| wake_stretch | at most 50 ns (stretch) | 35.6 ns | ss_cold | extracted core |
| settle_rise | at most 60 ns | 3.57 ns | ss_cold | extracted core |
| settle_fall | at most 60 ns | 4.15 ns | ss_cold | extracted core |
| active_current | at most 22 uA | 9.991 uA | tt | extracted core |
| sleep_current | at most 100 nA | 6.84 nA | ff_hot | extracted core, routed sequencer on VDDT |
| main_tt | at most 2 mV | 0.131 mV | tt | extracted core |
| main | at most 2 mV | 0.233 mV | ss_cold | extracted core |
| model_agreement | at most 0.5 mV | 0.036 mV | ff_hot | model against the extracted core |
| model_track_agreement (own row) | at most 0.5 mV | 0.020 mV | ss_cold | model against the extracted core |
| model_dynamics (own row, pending) | at most 25 % | 51.3 % | ss_cold (tt 48.6, ff_hot 47.7) | model against the extracted core |
| mac_track (own row) | at most 5 % | 1.49 % | ss_cold (tt 0.57, ff_hot 0.25) | model with the circuit's track taps |
| model_error (own row) | at most 2 mV | 0.206 mV | ss_cold | model |
| seq_failures, seq_unknowns | 0 | 0 | | RTL and routed netlist in Icarus |
| flow_violations | 0 | 0 | | routed sequencer |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 75.59 ns, 1.601 ns | ss, -40 C, 1.44 V | routed sequencer |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 78.88 ns, 0.132 ns | ff, -40 C, 1.95 V | routed sequencer |
| strobe_idle (own row) | at most 50 mV | 0.074 mV | ff_hot | extracted core, routed sequencer on VDDT |
| hold_pd (own row) | at most 1 mV | 0.0019 mV | ff_hot | extracted core |
| hold_en (own row) | at most 1 mV | 0.017 mV | ff_hot | extracted core |
| header_sequence (own row) | 0 | 0 | every corner | extracted core, routed sequencer on VDDT |
| header_rail (own row) | at least 1.44 V | 1.554 V | ss_cold | extracted core, routed sequencer on VDDT |
| header_sequence_ss_hot (own row) | 0 | 0 | ss, 85 C, 1.62 V, high resistors | extracted core, routed sequencer on VDDT |
| header_rail_ss_hot (own row) | at least 1.44 V | 1.549 V | ss, 85 C, 1.62 V, high resistors | extracted core, routed sequencer on VDDT |
| core_law_error | at most 2 mV | 0.143 mV | ff_hot (tt 0.039) | extracted placed core alone |
| footer_share | at most 0.1 % | 0.064 % | ff_hot (tt 0.047) | extracted placed core alone |
| DRC (KLayout and Magic) and LVS | clean, matched | clean, matched | | ladder, footer, tree and the placed core |

Track mode's rows are the project's own. Their targets are the taps that the ladder makes between T1 and TOP,
because VREF only sets the unit current there.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| track_prop, worst I(k)/(k*I(1)) - 1 | at most 5 % | 0.75 % | 2.13 % | 0.46 % | met |
| track_prop_mismatch, 30 samples at tt | at most 10 % | 10.20 % (sample 30), 29 of 30 within 10 % | | | pending |
| track_unit, I(1) against its tt law | 0.5 to 2 | 1.006 | 0.728 | 1.326 | met |
| track_active | at most 22 uA | 21.25 uA | | | met |
| track_sleep | at most 100 nA | | | 7.06 nA | met |
| track_settle_rise | at most 60 ns | 39.3 ns | 66.0 ns | 21.0 ns | pending at ss_cold |
| track_settle_fall | at most 60 ns | 2.57 ns | 4.15 ns | 1.92 ns | met |
| track_settle_carry | at most 60 ns | 44.0 ns | 65.9 ns | 34.6 ns | pending at ss_cold |
| track_settle_skew | at most 60 ns | 35.1 ns | 45.8 ns | 30.3 ns | met |
| track_wake, codes 1 and 31 | at most 1000 ns | 6982 ns | 8012 ns | 5406 ns | pending |
| track_hold, WL until READY | at most 1 mV | 0.117 mV | 0.151 mV | 0.078 mV | met |
| track_startup, 10 us VDD ramp | 0 | 0 | 0 | 0 | met |
| track_testmode, codes 0 to 3 on the 5 pF bus | at most 2 mV | 1.03 mV | 3.39 mV | 0.080 mV | pending at ss_cold |
| track_margin, slow loops | at least 45 deg | 55.0 deg | 53.5 deg | 54.7 deg | met |
| track_buffer_margin, buffers at their feedback gates | at least 60 deg | 68.4 deg | 76.5 deg | 65.7 deg | met |
| track_supply, worst WL/VDD up to 10 MHz at code 31 | at most 0.03 | 0.421 | 0.534 | 0.371 | pending |

The pending rows, with what the runs showed and the attempts made on each, are listed in signoff/pending and in
doc/design_notes.rst. A bank of word lines sharing the replicas, the unit current and the slow loops would save
about 9.2 uA and 11000 um2 for every word line after the first, each keeping its two buffers and top switch (design
notes, from an operating point at tt on the schematic).

The same run recorded these figures, which no row reads. The access current comes from an operating point at each
code, per cell of the 16, and the exponent is the fitted slope of ln I against ln k over codes 1 to 31. The carry
figures are the worst over the steps 0/1, 7/8, 15/16 and 23/24 in both directions, and the excursion is how far WL
strays beyond the old level or the final value. The skewed bus steps 7/8, 15/16 and 23/24 both ways with the code
bits crossing 300 ps apart, from bit 0 and from bit 4.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| access-current exponent | 0.986 | 1.132 | 0.884 |
| cell current at code 1 | 25.8 pA | 0.345 fA | 6.26 nA |
| cell current at code 31 | 764 pA | 16.8 fA | 133 nA |
| carry settling time | 7.92 ns | 9.93 ns | 6.64 ns |
| carry excursion beyond the step | 93.3 mV | 60.1 mV | 110 mV |
| settling time on the skewed bus | 8.89 ns | 10.8 ns | 7.73 ns |
| excursion on the skewed bus | 196 mV | 112 mV | 280 mV |

The block benches also ran once at four crossings of devices, resistors, temperature and supply, outside CI
(doc/crossings.rst), on 2026-12-23 on the extracted core, and every row was met in it, the worst law error being
0.500 mV with ss devices, low resistors, -40 C and 1.62 V. That run came before the routed sequencer, the W 48
header and track mode, so it is to be run again on the final design.

## Set-up and use

The project needs the machine's `signoff` sign-off command, ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF,
Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Magic, KLayout and netgen (which `signoff` runs
for DRC, LVS and extraction), the sky130A kit under `PDK_ROOT`, and the Python packages numpy, scipy, matplotlib,
pytest and gdstk. `.ci/run` installs the packages and checks the tools. On a fresh machine:

    make sim          # law and test mode on the whole circuit at tt
    make test         # unit tests of the solver, the tables and the measurement scripts

`make sim` takes about 3 to 4 minutes at tt on one core for the test-mode bench (190 s a corner in CI run L) and
under a minute for the law bench, which runs beside it. The time of every bench is tabled in doc/design_notes.rst,
and the benches of a whole `signoff run signoff/denlog.toml` took about 7600 s of run time in CI run L, before
the planted faults' reruns.

| command | what it does |
|---|---|
| `make tables` | sizing tables from ngspice sweeps of nfet_01v8 and pfet_01v8, CSV under build/tables/ |
| `make sim CORNER=ss TEMP=-40` | law and test-mode benches at a process corner (tt, ss or ff) and temperature, VREF scaled as PTAT |
| `make wake` | wake-up from power-down at every code |
| `make testmode` | the whole circuit in test mode with the sequencer in d_cosim |
| `make model` | the Verilog-A model, compiled by OpenVAF into build/model/ |
| `make flow` | the stock OpenROAD flow of the sequencer in build/flow/, and its transistor-level netlist |
| `make seq` | the sequencer's self-checking testbench and reset test on the RTL and the routed netlist |
| `make datasheet` | doc/datasheet.rst and its plots from a run folder (`RUN=`, default build/signoff/denlog) |
| `make layout` | the drawn core and the ladder's strap list under build/gds/ |
| `make pex` | `signoff extract` of the ladder, footer and tree, netlists under build/extracted/ |
| `make layout-plot` | the picture of the core in doc/ |
| `make crossings` | block benches at the four crossings of devices, resistors, temperature and supply, outside CI (doc/crossings.rst) |
| `make test` | the unit tests |
| `signoff run signoff/denlog.toml` | every row of the specification at every corner, with mismatch and the planted faults |
| `signoff run signoff/denlog_core.toml` | DRC, LVS and extraction of the drawn core, and the core bench on it |

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. A row that is not met, or a part not built, is
listed with its reason in signoff/pending, and the run then ends SIGNOFF OPEN. The list holds six of track mode's
own rows, and no row of the specification.
