#!/usr/bin/env python3

import argparse
import os
import shutil
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
from sheet_mac import mac_plot, mac_sources  # noqa: E402
from sheet_plots import access_plot, law_plot, one_source, settle_plot, testmode_plot, wake_plot  # noqa: E402
from sheet_runs import (CORNERS, ROOT, TYPICAL, DatasheetError, Run, Runs, display_path, load_config,  # noqa: E402
                        supply)
from sheet_track import LOOP_LABELS, loop_plot, proportion_plot, track_settle_plot, track_wake_plot  # noqa: E402
from sheet_tables import (figure_block, limit_text, recorded_table, results_table, summarize, table,  # noqa: E402
                          words)

# recorded figures, which no row reads
RECORDED = [
    ("law.exponent", "access-current exponent", ""),
    ("law.current_1_fa", "cell current at code 1", "fA"),
    ("law.current_31_fa", "cell current at code 31", "fA"),
    ("settle.carry_ns", "carry settling time", "ns"),
    ("settle.carry_excursion_mv", "carry excursion beyond the step", "mV"),
    ("settle.skew_ns", "settling time on the skewed bus", "ns"),
    ("settle.skew_excursion_mv", "excursion on the skewed bus", "mV"),
]
MODEL_RECORDED = [
    ("model.error_mv", "log-law error of the model", "mV"),
    ("mac.worst_pct", "MAC column error, worst vector, model", "%"),
    ("mac.rms_pct", "MAC column error, rms over the vectors, model", "%"),
    ("mac.model10_worst_pct", "MAC column error, worst of the first 10 vectors, model", "%"),
    ("mac.circuit_worst_pct", "MAC column error, worst of the first 10 vectors, circuit", "%"),
    ("mac.model10_rms_pct", "MAC column error, rms of the first 10 vectors, model", "%"),
    ("mac.circuit_rms_pct", "MAC column error, rms of the first 10 vectors, circuit", "%"),
    ("mac.track_worst_pct", "MAC column error in track mode, worst vector, model", "%"),
    ("mac.track_rms_pct", "MAC column error in track mode, rms over the vectors, model", "%"),
    ("mac.track_circuit_worst_pct", "MAC column error in track mode, worst of the first 10 vectors, circuit",
     "%"),
    ("mac.track_circuit_rms_pct", "MAC column error in track mode, rms of the first 10 vectors, circuit", "%"),
    ("model.r_out_kohm", "model output resistance", "kOhm"),
    ("model.c_out_ff", "model output capacitance", "fF"),
]
TRACK_RECORDED = [
    ("track.unit_ratio", "cell current at code 1 against its value at tt", ""),
    ("track_wake.ready_ns", "READY after PD falls or TRACK rises, latest of codes 1 and 31", "ns"),
    ("loop.unity_mhz", "slow loops' lowest unity-gain frequency", "MHz"),
    ("loop.buffer_unity_mhz", "buffers' lowest unity-gain frequency", "MHz"),
    ("loop.supply_100khz", "abs(WL/VDD) at 100 kHz, code 31", ""),
    ("loop.supply_1mhz", "abs(WL/VDD) at 1 MHz, code 31", ""),
    ("loop.supply_10mhz", "abs(WL/VDD) at 10 MHz, code 31", ""),
]


# DOCUMENT

def pins(vdd_range, vref_range):
    return [
        ["VDD, VSS", "supply", vdd_range, "decode, output stage and header; VSS is also the ladder bottom"],
        ["VREF", "input", vref_range, "top of the ladder, PTAT. In normal mode it carries the ladder current, "
         "10.0 uA at tt and 13.3 uA at ff_hot, and in track mode it drives only a gate"],
        ["CODE[4:0]", "input", "VDD logic", "code in normal operation"],
        ["EN", "input", "VDD logic", "low holds WL at ground with the ladder biased"],
        ["PD", "input", "VDD logic", "high opens the footer and holds WL at ground"],
        ["TRACK", "input", "VDD logic", "high selects track mode, in which the track block drives the ladder's ends "
         "and WL is held at ground until its loops are ready"],
        ["TEST", "input", "VDD logic", "selects the sequencer's code, closes the test gate, powers the sequencer"],
        ["TCLK", "input", "VDD logic", "tester clock, 10 MHz, test mode only"],
        ["RST_N", "input", "VDD logic", "sequencer reset, asynchronous, active low, held low while TEST rises"],
        ["STROBE", "output", "VDD logic", "high while TBUS is valid in test mode, low whenever TEST is low"],
        ["WL", "output", "0 to VREF", "word line to 16 access gates"],
        ["TBUS", "inout", "0 to VREF in test mode", "shared test bus, 5 pF, which may sit anywhere from 0 V to VDD "
         "while TEST is low"],
    ]


def run_sentence(run):
    if run.verdict:
        how = f"``signoff run``, which ended SIGNOFF {run.verdict}"
    else:
        how = "``signoff sim``, which gives no verdict"
    if run.extracted:
        netlist = (f"The run simulated {words(run.extracted)} as extracted from the layout (capacitance only) "
                   f"and every other block as its schematic, as read from {run.extraction_record}.")
    else:
        netlist = f"The run simulated every block as its schematic, as read from {run.extraction_record}."
    return f"- {run.name}, made on {run.date} by {how}. {netlist}"


def document(config, runs, model, figures, folder="datasheet"):
    stamp = " and ".join(f"{run.name} ({run.date})" for run in runs.runs)
    vrefs = [supply(config, corner)[0] * 1e3 for corner in CORNERS]
    vdds = [supply(config, corner)[1] for corner in CORNERS]
    temps = [config.corners[corner]["temp"] for corner in CORNERS]
    out = [f".. Written by scripts/datasheet.py from {stamp}. Edit the generator, not this file.", ""]
    out += ["denlog datasheet", "================", ""]
    out += [
        "denlog is a 5-bit logarithmic word-line DAC for the in-memory-compute macro of a SKY130 microcontroller.",
        "It drives the gates of 16 nfet_01v8 access transistors in subthreshold with the law below, so that each",
        "cell conducts a current proportional to its code.", "",
        "::", "",
        "    V(k) = VREF * (0.6875 + 0.3125 * ln k / ln 32)   for k = 1 to 31,   V(0) = 0", "",
        "VREF is a PTAT reference of 400 mV at 27 C, so the 125 mV log span tracks kT/q. The converter is a",
        "two-layer res_high_po ladder read through an nfet_01v8 pass-gate tree. It has no amplifier and no bias",
        "current, and resistor ratios alone set its accuracy. A footer stops the ladder current in power-down,",
        "and a test mode steps all 32 codes onto a 5 pF test bus for the production tester.", "",
        "The law tracks kT/q but not the cells' slope factor, so a cell's current is proportional to its code",
        "only at tt. With TRACK high, a track block drives both ends of the ladder instead: replicas of the",
        "access transistor, each many units of it at a set unit current, hold the code-1 tap (T1) and the top",
        "of the ladder (TOP) at the gate voltages that carry one and 32 unit currents, through slow loops and",
        "fast buffers. Every tap between them is then one unit current times its code, at every corner.", "",
    ]

    out += ["Pins", "----", ""]
    vdd_range = f"{min(vdds):g} to {max(vdds):g} V"
    vref_range = f"{min(vrefs):.0f} to {max(vrefs):.0f} mV"
    out += table(["pin", "direction", "level", "function"], pins(vdd_range, vref_range), widths=[14, 10, 18, 58])

    out += ["Operating conditions", "--------------------", ""]
    out += [
        f"The supply range is {min(vdds):g} to {max(vdds):g} V and the temperature range {min(temps):g} to "
        f"{max(temps):g} C. VREF is PTAT, which puts it between {min(vrefs):.1f} and {max(vrefs):.1f} mV over that "
        "range. There is no trim, so every figure below is untrimmed. We characterize the IP at three corners.", ""]
    corner_lines = []
    for corner in CORNERS:
        settings = config.corners[corner]
        vref, vdd = supply(config, corner)
        passives = settings.get("res", "typical")
        corner_lines.append([corner, settings["process"], f"{vdd:g}", f"{settings['temp']:g}", f"{vref * 1e3:.3f}",
                             passives])
    out += table(["corner", "devices", "VDD (V)", "temperature (C)", "VREF (mV)", "resistors and capacitors"],
                 corner_lines)
    out += ["Every bench that holds the circuit drives VREF from an ideal source through 10 Ohm, and the law is "
            "taken against the source's open-circuit voltage. The ladder current flows through that resistance and "
            "lowers every tap in proportion, so a source of higher resistance adds to the law error. The ladder "
            "currents in the pin table come from operating points of the law bench's circuit at code 0 on the "
            "schematic, made on 2026-12-25.", ""]

    out += ["Results", "-------", ""]
    out += ["The figures come from the following runs.", ""]
    out += [run_sentence(run) for run in runs.runs] + [""]
    if any(run.source == "extracted core" for run in runs.runs):
        out += ["\"Extracted core\" means the ladder, footer and tree extracted from the layout, with the decode,",
                "output stage and test block as schematics and the estimated wires of the routes outside the core.", ""]
    if config.routed:
        out += [f"The {words(sorted(config.routed))} benches also hold the routed sequencer, at transistor level",
                "in the kit's cells, on VDDT behind the header.", ""]
    out += ["Each row is given at the corners that its limit names, and min and max carry the corner where they",
            "occur. The limits are the specification's.", ""]
    lines, absent, short = results_table(config, runs)
    out += table(["row", "limit", "min", "typ (tt)", "max", "unit", "corners", "from"], lines)
    if short:
        out += [f"Some rows were measured at fewer corners than their limits name: {'; '.join(short)}.", ""]
    if absent:
        out += [f"These rows have no figure in the runs above, so they were not measured here: "
                f"{', '.join(absent)}.", ""]

    out += ["The benches also record figures that no row reads. The access current comes from an operating point",
            "at each code, per cell of the 16, and the exponent is the fitted slope of ln I against ln k over",
            "codes 1 to 31. The carry figures are the worst over the steps 0/1, 7/8, 15/16 and 23/24 in both",
            "directions. An excursion is how far WL strays beyond the old level or the final value. On the skewed",
            f"bus the bits cross {measure.SKEW * 1e12:.0f} ps apart, from bit 0 and from bit 4, on the steps 7/8, "
            "15/16 and 23/24 both",
            "ways, and the settling time counts from the first bit.", ""]
    recorded = recorded_table(runs, RECORDED)
    sources = sorted({runs.holding(figure.partition(".")[0], corner).source
                      for figure, _, _ in RECORDED for corner in CORNERS})
    out += [f"These figures come from the {', '.join(sources)}.", ""]
    out += table(["figure"] + CORNERS, recorded)
    if model:
        out += ["The model bench records the model's own law error and its parameters, and the MAC bench the error",
                "of the 16-row MAC column over its random code vectors in both modes, with the model and, for the",
                "first vectors at tt, with the circuit.", ""]
        out += table(["figure"] + CORNERS, recorded_table(runs, MODEL_RECORDED))
    else:
        out += ["The model bench is not in these runs, so no model figure is given.", ""]

    out += ["Static transfer", "---------------", ""]
    out += figure_block(folder, "law.png", figures["law.png"])
    out += figure_block(folder, "access.png", figures["access.png"])

    out += ["Wake-up and settling", "--------------------", ""]
    out += ["Wake-up is counted from the falling edge of PD with EN high until WL stays within 0.5 mV of its final",
            "value. The settling rows use the word-line load with the test gate off.", ""]
    out += figure_block(folder, "wake.png", figures["wake.png"])
    out += figure_block(folder, "settle.png", figures["settle.png"])

    out += ["Test mode", "---------", ""]
    out += ["With TEST high, the sequencer holds each code for 16 clocks of TCLK from code 0 and raises STROBE on",
            "the 12th clock after each change. The tester reads TBUS, loaded with 5 pF, at the rising edge of",
            "STROBE.", ""]
    out += figure_block(folder, "testmode.png", figures["testmode.png"])

    out += ["Track mode", "----------", ""]
    row = {row["name"]: row for row in config.rows}["track_wake"]
    wake = summarize(row, [value for value, _ in runs.values()], config.corners)
    if wake is None:
        raise DatasheetError("the runs hold no track_wake figure")
    out += ["In track mode the ladder's ends follow the replicas, so VREF sets only the unit current. The word line",
            "stays at ground until READY, which the track block raises once both loops have held their window for",
            "about 300 ns at tt, after PD falls or TRACK rises. WL still settles after READY, and comes within 0.5 mV",
            f"of its final value only at the track_wake figure, {wake.least / 1e3:.1f} to {wake.greatest / 1e3:.1f} us "
            f"after the edge, where the row allows {limit_text(row)} {wake.unit}.",
            "The test mode works in track mode too, with TBUS read against the tap between the T1 and TOP that the",
            "loops hold.", ""]
    out += figure_block(folder, "proportion.png", figures["proportion.png"])
    out += figure_block(folder, "track_settle.png", figures["track_settle.png"])
    out += figure_block(folder, "track_wake.png", figures["track_wake.png"])
    out += figure_block(folder, "loop.png", figures["loop.png"])
    out += ["The track benches also record the following figures.", ""]
    out += table(["figure"] + CORNERS, recorded_table(runs, TRACK_RECORDED))

    out += ["MAC column", "----------", ""]
    if model:
        out += figure_block(folder, "mac.png", figures["mac.png"])
    else:
        out += ["The model bench is not in these runs, so the MAC column is not shown.", ""]

    out += ["Layout", "------", ""]
    out += ["The drawn core holds the ladder, the tree on its right and the footer below. The picture is made by",
            "``make layout-plot`` from the layout, not by the runs above.", ""]
    out += [".. image:: denlog_core.png", "   :width: 100%", ""]
    return "\n".join(out)


# MAIN

def sentence(text):
    return text[:1].upper() + text[1:]


def credit(runs, bench, corners=CORNERS, benches=None):
    """The runs that hold BENCH (or each of BENCHES) at CORNERS, with their dates and netlists."""
    used = {runs.holding(name, corner) for name in (benches or [bench]) for corner in corners}
    return f"{'; '.join(sorted(run.stamp for run in used))}, {one_source(used)}"


def generate(folders, rst_path, figure_folder, config_path, model=True, names=()):
    config = load_config(config_path)
    runs = [Run(folder, config) for folder in folders]
    for run, name in zip(runs, names):
        run.name = name
    runs = Runs(runs)
    if model and not runs.has("model"):
        raise DatasheetError("the runs hold no model bench; give --no-model to leave the model out")
    layout_picture = os.path.join(os.path.dirname(os.path.abspath(rst_path)), "denlog_core.png")
    if not os.path.exists(layout_picture):
        raise DatasheetError(f"{layout_picture} is missing; `make layout-plot` makes it")

    parent = os.path.dirname(os.path.abspath(figure_folder))
    os.makedirs(parent, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=".datasheet.", dir=parent)
    os.chmod(scratch, 0o755)
    try:
        captions = {}
        law_plot(runs, config, os.path.join(scratch, "law.png"))
        tag = credit(runs, "law")
        captions["law.png"] = ("Word-line voltage and its difference from the law at each code, at tt, ss_cold "
                               f"and ff_hot. From the transient of the law bench, {tag}.")
        exponents = access_plot(runs, config, os.path.join(scratch, "access.png"))
        captions["access.png"] = ("Access current per cell against code, from an operating point at each code, "
                                  "with the fitted line (exponent " +
                                  ", ".join(f"{exponents[corner]:.3f} at {corner}" for corner in CORNERS) +
                                  f"). {sentence(tag)}.")

        wake_plot(runs, config, os.path.join(scratch, "wake.png"))
        captions["wake.png"] = ("Wake-up from power-down. Top, WL at tt for every code. Bottom, the worst code at "
                                "each corner against its final value, with the 0.5 mV band. "
                                f"{sentence(credit(runs, 'wake'))}.")
        worst = settle_plot(runs, config, os.path.join(scratch, "settle.png"))
        shown = "tt" if worst == TYPICAL else f"tt and at {worst}, the corner with the slowest carry"
        captions["settle.png"] = (f"Settling. Top, the steps from code 0 to 31 and back at tt. Below, the carry "
                                  f"steps at {shown}, against their final values, with the 0.5 mV band. "
                                  f"{sentence(credit(runs, 'settle'))}.")

        worst_mv, worst_code = testmode_plot(runs, config, os.path.join(scratch, "testmode.png"))
        captions["testmode.png"] = (f"Test mode at tt, with the sequencer in d_cosim and 5 pF on TBUS. Top, TBUS and "
                                    f"STROBE. Bottom, TBUS against the law at each strobe, worst {worst_mv:.3f} mV "
                                    f"at code {worst_code}. {sentence(credit(runs, 'testmode', [TYPICAL]))}.")

        worst = proportion_plot(runs, config, os.path.join(scratch, "proportion.png"))
        captions["proportion.png"] = ("Cell current against code times the current at code 1, at tt, ss_cold and "
                                      "ff_hot. Top, the normal mode (dashed, 16 cells on the law bench's operating "
                                      "points) and track mode (solid, one cell on the track bench's). Bottom, track "
                                      "mode's error, worst " +
                                      ", ".join(f"{worst[corner]:.2f} % at {corner}" for corner in CORNERS) +
                                      f", with the 5 % limit. {sentence(credit(runs, 'law', benches=('law', 'track')))}.")
        worst = track_settle_plot(runs, config, os.path.join(scratch, "track_settle.png"))
        shown = "tt" if worst == TYPICAL else f"tt and at {worst}, the corner with the slowest carry"
        captions["track_settle.png"] = (f"Settling in track mode. Top, the steps from code 0 to 31 and back at tt. "
                                        f"Below, the carry steps at {shown}, against their final values, with the "
                                        "0.5 mV band. From the settle bench with TRACK high, " +
                                        "; ".join(sorted({runs.holding('settle', corner + '_track_1').stamp
                                                          for corner in CORNERS})) + ".")
        track_wake_plot(runs, config, os.path.join(scratch, "track_wake.png"))
        captions["track_wake.png"] = ("Wake in track mode from PD falling with TRACK high at code 31. Top, WL. "
                                      "Bottom, READY, which releases the word line. "
                                      f"{sentence(credit(runs, 'track_wake'))}.")
        margins = loop_plot(runs, config, os.path.join(scratch, "loop.png"))
        captions["loop.png"] = ("Loop gain at tt, code 31, TEST low, by Tian's method, each loop broken on its own "
                                "with the others closed. The slow loops are broken at their force outputs and the "
                                "buffers at their feedback gates. Phase margins " +
                                ", ".join(f"{margins[name][0]:.1f} deg for {LOOP_LABELS[name]}" for name in margins) +
                                f". {sentence(credit(runs, 'loop', [TYPICAL]))}.")

        if model:
            sources = mac_sources(runs)
            used = {runs.holding("mac", corner) for corner in sources}
            mac_plot(sources, os.path.join(scratch, "mac.png"), used, "model")
            captions["mac.png"] = ("Error of the 16-row MAC column against the ideal dot product, in percent of "
                                   "the ideal current, for each random code vector, in the normal mode (top) and "
                                   f"in track mode (bottom), at {words(sources)}. From the MAC bench, "
                                   f"{'; '.join(sorted(run.stamp for run in used))}. Dots are the model, and "
                                   "crosses, where the bench ran them, the whole circuit with the extracted core.")

        folder = os.path.relpath(os.path.abspath(figure_folder), os.path.dirname(os.path.abspath(rst_path)))
        text = document(config, runs, model, captions, folder.replace(os.sep, "/"))
        rst_scratch = os.path.join(scratch, "datasheet.rst")
        with open(rst_scratch, "w") as handle:
            handle.write(text)

        # swap the new pictures and text in only once everything was made
        target = os.path.abspath(figure_folder)
        if os.path.isdir(target):
            shutil.rmtree(target)
        os.replace(rst_scratch, rst_path)
        os.replace(scratch, target)
    finally:
        if os.path.isdir(scratch):
            shutil.rmtree(scratch)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from signoff run folders")
    parser.add_argument("runs", nargs="+", help="run folders, such as build/signoff/denlog")
    parser.add_argument("--rst", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    parser.add_argument("--figures", default=os.path.join(ROOT, "doc", "datasheet"))
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "denlog.toml"))
    parser.add_argument("--no-model", action="store_true", help="leave out the model bench's figures and plot")
    parser.add_argument("--name", action="append", default=[],
                        help="name of each run in the datasheet, in the order of the folders, in place of its path")
    arguments = parser.parse_args(argv)
    if arguments.name and len(arguments.name) != len(arguments.runs):
        print(f"datasheet: {len(arguments.name)} names for {len(arguments.runs)} runs", file=sys.stderr)
        return 2
    try:
        generate(arguments.runs, arguments.rst, arguments.figures, arguments.config, model=not arguments.no_model,
                 names=arguments.name)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {display_path(arguments.rst)} and {display_path(arguments.figures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
