#!/usr/bin/env python3

import argparse
import csv
import dataclasses
import datetime
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import testmode  # noqa: E402
from measure import CODES, MeasureError, law  # noqa: E402
from ngraw import RawError, read_raw, vector  # noqa: E402

ROOT = os.path.dirname(HERE)
CORNERS = ["tt", "ss_cold", "ff_hot"]
TYPICAL = "tt"
CORE_CELLS = ["denlog_ladder", "denlog_footer", "denlog_tree"]
LARGEST_PNG = 150_000   # bytes
DPI = 100
MAC_FILE = "mac.csv"
MAC_COLUMNS = ["vector", "ideal_a", "column_a"]
MAC_CIRCUIT_COLUMNS = ["circuit_ideal_a", "circuit_a"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
ROUTED_NETLIST = "build/flow/denlog_seq_routed.sp"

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
    ("model.mac_worst_pct", "MAC column error, worst vector, model", "%"),
    ("model.mac_rms_pct", "MAC column error, rms over the vectors, model", "%"),
    ("model.mac_model10_worst_pct", "MAC column error, worst of the first 10 vectors, model", "%"),
    ("model.mac_circuit_worst_pct", "MAC column error, worst of the first 10 vectors, circuit", "%"),
    ("model.mac_model10_rms_pct", "MAC column error, rms of the first 10 vectors, model", "%"),
    ("model.mac_circuit_rms_pct", "MAC column error, rms of the first 10 vectors, circuit", "%"),
    ("model.r_out_kohm", "model output resistance", "kOhm"),
    ("model.c_out_ff", "model output capacitance", "fF"),
]
# Benches that no analog corner bears on: what they ran on, and the corners that they cover instead.
LOGIC_SOURCES = {
    "seq": ("RTL and routed netlist in Icarus", "logic levels"),
    "flow": ("routed sequencer, stock flow", "slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty"),
}

# The model bench runs the whole-circuit column at tt alone.
TYPICAL_ONLY = {"model.mac_model10_worst_pct", "model.mac_circuit_worst_pct", "model.mac_model10_rms_pct",
                "model.mac_circuit_rms_pct"}


class DatasheetError(Exception):
    pass


def checked(what, function, *arguments):
    """FUNCTION(*ARGUMENTS), with WHAT in front of any measurement or raw-file error."""
    try:
        return function(*arguments)
    except (MeasureError, RawError) as error:
        raise DatasheetError(f"{what}: {error}") from error


# CONFIGURATION

@dataclasses.dataclass
class Config:
    corners: dict
    rows: list
    layout_cells: list
    routed: set = dataclasses.field(default_factory=set)


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def load_config(path, root=ROOT):
    """Corners and rows of the configuration at PATH and of the limits file that it includes."""
    own = load_toml(path)
    limits = load_toml(os.path.join(root, own["include"])) if "include" in own else {}
    corners = {corner["name"]: corner for corner in limits.get("corner", []) + own.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"{path}: no corner {', '.join(missing)}")
    rows = limits.get("spec", []) + own.get("spec", [])
    layout_cells = [cell["name"] for cell in own.get("cell", []) if "layout" in cell]
    return Config(corners, rows, layout_cells, routed_benches(own.get("bench", []), root))


def routed_benches(benches, root):
    """Names of the benches whose deck includes the routed sequencer's netlist."""
    found = set()
    for bench in benches:
        if "deck" not in bench:
            continue
        path = os.path.join(root, bench["deck"])
        try:
            with open(path) as handle:
                deck = handle.read()
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from error
        if ROUTED_NETLIST in deck:
            found.add(bench["name"])
    return found


def supply(config, corner):
    """(vref, vdd) of CORNER."""
    settings = config.corners[corner]
    return float(settings["params"]["vref"]), float(settings["vdd"])


# RUN FOLDERS

@dataclasses.dataclass
class Value:
    row: str
    where: str
    corner: str
    value: float
    unit: str


def read_values(path):
    """Rows of a values.csv that signoff wrote."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    values = []
    for index, line in enumerate(lines, start=2):
        if None in line or any(line.get(key) is None for key in ("row", "where", "value", "unit")):
            raise DatasheetError(f"{path}: line {index} does not have the columns row, where, value, unit")
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {index}, {line['row']}: '{line['value']}' is no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {index}, {line['row']}: {value} is not finite")
        fields = line["where"].split()
        if not fields:
            raise DatasheetError(f"{path}: line {index}, {line['row']}: no corner")
        values.append(Value(line["row"], line["where"], fields[0], value, line["unit"]))
    return values


def read_figures(path):
    """The 'name = number' lines that a bench or its script printed."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: '{line.strip()}' is no number") from None
    return figures


def raw_date(path):
    """Day on which ngspice wrote the raw file at PATH, from its Date line."""
    try:
        with open(path, "rb") as handle:
            head = handle.read(4096).decode("latin-1")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    for line in head.splitlines():
        if line.startswith("Date:"):
            text = " ".join(line[5:].split())
            try:
                return datetime.datetime.strptime(text, "%a %b %d %H:%M:%S %Y").date()
            except ValueError:
                raise DatasheetError(f"{path}: date '{text}' not understood") from None
        if line.startswith(("Binary:", "Values:")):
            break
    raise DatasheetError(f"{path}: no Date line in its header")


class Run:
    """One folder that `signoff run` or `signoff sim` left."""

    def __init__(self, folder, config):
        self.folder = os.path.abspath(folder)
        self.spec = os.path.join(self.folder, "spec")
        if not os.path.isdir(self.spec):
            raise DatasheetError(f"{folder}: no spec folder, so no run of signoff is there")
        self.values = read_values(os.path.join(self.spec, "values.csv"))
        self.name = "run " + display_path(self.folder)
        self.extracted, self.extraction_record = extracted_cells(self.folder, config)
        self.verdict = None
        report = os.path.join(self.folder, "report.json")
        if os.path.exists(report):
            try:
                with open(report) as handle:
                    self.verdict = json.load(handle).get("verdict")
            except (OSError, ValueError) as error:
                raise DatasheetError(f"{report}: {error}") from error
        dates = sorted({raw_date(path) for path in self.raw_files()})
        if not dates:
            raise DatasheetError(f"{folder}: no raw file, so the run has no date")
        self.first_date, self.last_date = dates[0], dates[-1]
        self.cache = {}

    def raw_files(self):
        for bench in sorted(os.listdir(self.spec)):
            folder = os.path.join(self.spec, bench)
            if not os.path.isdir(folder):
                continue
            for corner in sorted(os.listdir(folder)):
                inner = os.path.join(folder, corner)
                if os.path.isdir(inner):
                    for name in sorted(os.listdir(inner)):
                        if name.endswith(".raw"):
                            yield os.path.join(inner, name)

    @property
    def date(self):
        if self.first_date == self.last_date:
            return self.first_date.isoformat()
        return f"{self.first_date.isoformat()} to {self.last_date.isoformat()}"

    @property
    def source(self):
        if not self.extracted:
            return "schematic"
        if sorted(self.extracted) == sorted(CORE_CELLS):
            return "extracted core"
        return "extracted " + ", ".join(self.extracted) + ", the rest schematic"

    @property
    def stamp(self):
        return f"{self.name} of {self.date}"

    def holds(self, bench, corner):
        return os.path.isdir(os.path.join(self.spec, bench, corner))

    def path(self, bench, corner, name):
        return os.path.join(self.spec, bench, corner, name)

    def raw(self, bench, corner, name):
        path = self.path(bench, corner, f"{name}.raw")
        if path not in self.cache:
            self.cache[path] = checked(f"{bench} at {corner}", read_raw, path)
        return self.cache[path]

    def figures(self, bench, corner):
        """What the bench printed at CORNER: a deck in run.log, a command bench in command.log and a deck's
        script in post.log, which wins where two print the same name."""
        figures = {}
        found = False
        for log in ("run.log", "command.log", "post.log"):
            path = self.path(bench, corner, log)
            if os.path.exists(path):
                figures.update(read_figures(path))
                found = True
        if not found:
            raise DatasheetError(f"{self.path(bench, corner, '')}: no run.log, command.log or post.log")
        return figures


def display_path(folder):
    relative = os.path.relpath(folder, ROOT)
    return folder if relative.startswith("..") else relative


def extracted_cells(folder, config):
    """Cells that the run simulated as extracted, and where that was read. signoff keeps the netlists that it
    simulated as NAME.spice for a layout and NAME.schematic.spice for a schematic."""
    netlists = os.path.join(folder, "netlists")
    if os.path.isdir(netlists):
        names = sorted(os.listdir(netlists))
        cells = [name[:-len(".spice")] for name in names
                 if name.endswith(".spice") and not name.endswith(".schematic.spice")]
        return cells, "the run's netlists"
    return list(config.layout_cells), "the layout keys of the configuration"


class Runs:
    """The run folders that a datasheet draws on. No bench and corner may be in two of them."""

    def __init__(self, runs):
        self.runs = runs
        seen = {}
        for run in runs:
            for value in run.values:
                key = (value.row, value.where)
                if key in seen and seen[key] is not run:
                    raise DatasheetError(f"{value.row} at {value.where} is in both {seen[key].name} and {run.name}")
                seen[key] = run

    def holding(self, bench, corner):
        found = [run for run in self.runs if run.holds(bench, corner)]
        if not found:
            raise DatasheetError(f"no run holds the {bench} bench at {corner}")
        if len(found) > 1:
            raise DatasheetError(f"the {bench} bench at {corner} is in {found[0].name} and {found[1].name}")
        return found[0]

    def printed(self, bench, corner, name):
        figures = self.holding(bench, corner).figures(bench, corner)
        if name not in figures:
            raise DatasheetError(f"{bench} at {corner} printed no {name}")
        return figures[name]

    def has(self, bench):
        return any(os.path.isdir(os.path.join(run.spec, bench)) for run in self.runs)

    def values(self):
        return [(value, run) for run in self.runs for value in run.values]


# RESULTS TABLE

@dataclasses.dataclass
class Summary:
    least: float
    least_where: str
    typical: float
    greatest: float
    greatest_where: str
    corners: list
    samples: int
    unit: str


def summarize(row, values, config_corners):
    """Least, typical and greatest value of ROW over its corners, or None when the run has none of it.
    VALUES holds Value entries of every row. The typical value is the plain run at tt."""
    corners = row.get("corners") or list(config_corners)
    mine = [value for value in values if value.row == row["name"] and value.corner in corners]
    if not mine:
        return None
    least = min(mine, key=lambda value: value.value)
    greatest = max(mine, key=lambda value: value.value)
    plain = [value for value in mine if value.where == TYPICAL]
    if len(plain) > 1:
        raise DatasheetError(f"{row['name']} has {len(plain)} values at {TYPICAL}")
    units = {value.unit for value in mine}
    if len(units) > 1:
        raise DatasheetError(f"{row['name']} comes in {', '.join(sorted(units))}")
    present = [corner for corner in corners if any(value.corner == corner for value in mine)]
    samples = sum(1 for value in mine if "sample" in value.where)
    return Summary(least.value, least.where, plain[0].value if plain else None, greatest.value, greatest.where,
                   present, samples, units.pop())


def conditions(config, row, corner):
    """Devices, temperature, supply and resistors of CORNER with the row's own settings in its at key."""
    settings = config.corners[corner]
    at = row.get("at", {})
    if any(isinstance(value, list) for value in at.values()):
        raise DatasheetError(f"{row['name']} sweeps {', '.join(at)}, which the table cannot name")
    temp = at.get("temp", settings["temp"])
    vdd = at.get("vdd", settings["vdd"])
    return f"{settings['process']}, {temp:g} C, {vdd:g} V, {settings.get('res', 'typical')} resistors"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) or "none"
    return text + " (stretch)" if row.get("stretch") else text


def number(value):
    return "" if value is None else f"{value:.4g}"


def results_table(config, runs):
    """One line per row that has figures, the names of the rows that have none, and the rows that have fewer
    corners than their limits name."""
    everything = runs.values()
    values = [value for value, _ in everything]
    lines = []
    absent = []
    short = []
    for row in config.rows:
        summary = summarize(row, values, config.corners)
        if summary is None:
            absent.append(row["name"])
            continue
        sources = {run for value, run in everything if value.row == row["name"]}
        bench = row["figure"].rpartition(".")[0]
        if bench in LOGIC_SOURCES:
            source, where = LOGIC_SOURCES[bench]
        else:
            source = ", ".join(sorted({run.source for run in sources}))
            if bench == "model":
                source = "model against the " + source if row["name"] == "model_agreement" else "model"
            if bench in config.routed:
                source += " with the routed sequencer on VDDT"
            if summary.samples:
                where = f"{', '.join(summary.corners)}, {summary.samples} samples"
            elif row.get("at"):
                where = "; ".join(conditions(config, row, corner) for corner in summary.corners)
            else:
                where = ", ".join(summary.corners)
        least, greatest = number(summary.least), number(summary.greatest)
        if len(summary.corners) > 1 and not summary.samples:
            least += f" ({summary.least_where})"
            greatest += f" ({summary.greatest_where})"
        lines.append([row["name"], limit_text(row), least, number(summary.typical), greatest, summary.unit,
                      where, source])
        wanted = row.get("corners") or list(config.corners)
        if not summary.samples and len(summary.corners) < len(wanted):
            short.append(f"{row['name']} at {words(summary.corners)} alone (its limit names {words(wanted)})")
    return lines, absent, short


def recorded_table(runs, recorded, corners=CORNERS):
    """Figures that the benches print beside their rows, at each corner."""
    lines = []
    for figure, label, unit in recorded:
        bench, _, name = figure.partition(".")
        cells = [with_unit(runs.printed(bench, corner, name), unit)
                 if corner == TYPICAL or figure not in TYPICAL_ONLY else "not run" for corner in corners]
        lines.append([label] + cells)
    return lines


PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]


def with_unit(value, unit):
    """VALUE in UNIT, moved to a readable prefix when UNIT is fA."""
    if unit == "fA":
        amperes = value * 1e-15
        scale, prefix = PREFIXES[0]
        for candidate, name in PREFIXES:
            if abs(amperes) >= candidate:
                scale, prefix = candidate, name
        return f"{amperes / scale:.3g} {prefix}A"
    if not unit:
        return f"{value:.4g}"
    return f"{value:.4g} {unit}"


# PLOTS

def new_figure(rows, height=2.4):
    figure, axes = plt.subplots(rows, 1, figsize=(6.0, 0.6 + height * rows), squeeze=False)
    return figure, axes[:, 0]


def finish(figure, path, used, source):
    stamps = "; ".join(sorted({run.stamp for run in used}))
    if source == "extracted core":
        source = "ladder, footer and tree extracted, the rest schematic"
    figure.text(0.01, 0.005, f"{stamps}, {source}", fontsize=6, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LARGEST_PNG:
        raise DatasheetError(f"{os.path.basename(path)} is {size} bytes, over {LARGEST_PNG}")


def one_source(runs):
    sources = sorted({run.source for run in runs})
    return ", ".join(sources)


def law_levels(runs, config, corner):
    run = runs.holding("law", corner)
    _, vdd = supply(config, corner)
    plot = run.raw("law", corner, "law")
    return run, checked(f"law at {corner}", measure.law_levels, plot, vdd)


def law_plot(runs, config, path):
    figure, (top, bottom) = new_figure(2)
    codes = np.arange(CODES)
    used = set()
    for corner in CORNERS:
        run, level = law_levels(runs, config, corner)
        used.add(run)
        vref, _ = supply(config, corner)
        volts = np.array([level[k] for k in codes])
        error = volts - np.array([law(k, vref) for k in codes])
        top.plot(codes, volts * 1e3, ".-", linewidth=0.8, label=f"{corner}, VREF {vref * 1e3:.1f} mV")
        bottom.plot(codes, error * 1e3, ".-", linewidth=0.8)
    top.set_ylabel("WL (mV)")
    top.legend(fontsize=7)
    bottom.set_ylabel("WL minus law (mV)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.set_xlim(-0.5, CODES - 0.5)
    finish(figure, path, used, one_source(used))


def access_plot(runs, config, path):
    figure, (axis,) = new_figure(1, height=3.2)
    used = set()
    exponents = {}
    for corner in CORNERS:
        run, level = law_levels(runs, config, corner)
        used.add(run)
        points = run.raw("law", corner, "law_op")
        figures = checked(f"law at {corner}", measure.access_figures, points, level)
        codes = np.rint(vector(points, "code")).astype(int)
        current = vector(points, "current") / measure.CELLS
        order = np.argsort(codes)
        codes, current = codes[order][1:], current[order][1:]

        # least-squares line with the slope that access_figures fitted
        slope = figures["exponent"]
        intercept = np.mean(np.log(current)) - slope * np.mean(np.log(codes))
        line, = axis.loglog(codes, current, ".", markersize=4)
        axis.loglog(codes, np.exp(intercept) * codes ** slope, "-", linewidth=0.8, color=line.get_color(),
                    label=f"{corner}, exponent {slope:.3f}")
        exponents[corner] = slope
    axis.set_xlabel("code")
    axis.set_ylabel("current per cell (A)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    finish(figure, path, used, one_source(used))
    return exponents


def wake_plot(runs, config, path):
    figure, (top, bottom) = new_figure(2)
    run = runs.holding("wake", TYPICAL)
    used = {run}
    _, vdd = supply(config, TYPICAL)
    plot = run.raw("wake", TYPICAL, "wake")
    time, wave = vector(plot, "time"), vector(plot, "v(wl)")
    code = checked("wake at tt", measure.code_trace, plot, vdd)
    colours = plt.get_cmap("viridis")
    for start, end in checked("wake at tt", measure.power_down_windows, time, vector(plot, "v(pd)"), vdd):
        inside = (time >= start - 2e-9) & (time <= min(end, start + 20e-9))
        k = int(code[np.searchsorted(time, start)])
        top.plot((time[inside] - start) * 1e9, wave[inside] * 1e3, linewidth=0.6, color=colours(k / (CODES - 1)))
    top.set_ylabel("WL at tt (mV)")
    top.set_xlim(-2, 20)
    top.text(0.98, 0.05, "codes 0 (dark) to 31 (light)", transform=top.transAxes, ha="right", fontsize=7)

    for corner in CORNERS:
        run = runs.holding("wake", corner)
        used.add(run)
        vref, vdd = supply(config, corner)
        plot = run.raw("wake", corner, "wake")
        time, wave = vector(plot, "time"), vector(plot, "v(wl)")
        worst = checked(f"wake at {corner}", measure.wake_figures, plot, vref, vdd)
        code = measure.code_trace(plot, vdd)
        for start, end in measure.power_down_windows(time, vector(plot, "v(pd)"), vdd):
            if int(code[np.searchsorted(time, start)]) != worst["worst_code"]:
                continue
            final = checked(f"wake at {corner}", measure.final_value, time, wave, end)
            inside = (time >= start - 2e-9) & (time <= min(end, start + 20e-9))
            bottom.plot((time[inside] - start) * 1e9, (wave[inside] - final) * 1e3, linewidth=0.8,
                        label=f"{corner}, code {worst['worst_code']}, {worst['time_ns']:.2f} ns")
    band(bottom, measure.BAND * 1e3)
    bottom.set_ylim(-5, 5)
    bottom.set_xlim(-2, 20)
    bottom.set_ylabel("WL minus final (mV)")
    bottom.set_xlabel("time from PD falling (ns)")
    bottom.legend(fontsize=7, title="worst code", title_fontsize=7)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    finish(figure, path, used, one_source(used))


def band(axis, half):
    axis.axhspan(-half, half, color="0.85", zorder=0)


def steps(plot, vdd, wanted):
    """(before, after, start, end) of each change of the stable code from BEFORE to AFTER that is in WANTED,
    with its bits together."""
    found = measure.bus_steps(vector(plot, "time"), measure.code_trace(plot, vdd))
    return [(before, after, start, end) for before, after, first, _, start, end in found
            if first is None and (before, after) in wanted]


def settle_plot(runs, config, path):
    worst = max(CORNERS, key=lambda corner: runs.printed("settle", corner, "carry_ns"))
    shown = [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]
    figure, axes = new_figure(1 + len(shown))
    run = runs.holding("settle", TYPICAL)
    used = {run}
    _, vdd = supply(config, TYPICAL)
    plot = run.raw("settle", TYPICAL, "settle")
    time, wave = vector(plot, "time"), vector(plot, "v(wl)")
    found = checked("settle at tt", steps, plot, vdd, measure.STEPS)
    for before, after, start, end in found:
        inside = (time >= start - 2e-9) & (time <= start + 15e-9)
        axes[0].plot((time[inside] - start) * 1e9, wave[inside] * 1e3, linewidth=0.8, label=f"{before} to {after}")
    axes[0].set_ylabel("WL at tt (mV)")
    axes[0].legend(fontsize=7)

    for axis, corner in zip(axes[1:], shown):
        run = runs.holding("settle", corner)
        used.add(run)
        _, vdd = supply(config, corner)
        plot = run.raw("settle", corner, "settle")
        time, wave = vector(plot, "time"), vector(plot, "v(wl)")
        found = checked(f"settle at {corner}", steps, plot, vdd, measure.CARRIES)
        if len(found) != len(measure.CARRIES):
            raise DatasheetError(f"settle at {corner}: {len(found)} carry steps, expected {len(measure.CARRIES)}")
        # scaled to the worst excursion, so the steps from and to code 0 run off the plot
        reach = 30e-3
        for before, after, start, end in found:
            initial = checked(f"settle at {corner}", measure.final_value, time, wave, start - measure.GUARD)
            final = checked(f"settle at {corner}", measure.final_value, time, wave, end - measure.GUARD)
            reach = max(reach, measure.excursion(time, wave, start - measure.GUARD, end - measure.GUARD, initial,
                                                 final))
            inside = (time >= start - 2e-9) & (time <= start + 15e-9)
            axis.plot((time[inside] - start) * 1e9, (wave[inside] - final) * 1e3, linewidth=0.7,
                      label=f"{before} to {after}")
        band(axis, measure.BAND * 1e3)
        axis.set_ylim(-1.1e3 * reach, 1.1e3 * reach)
        axis.set_ylabel(f"carries at {corner},\nWL minus final (mV)")
        axis.legend(fontsize=6, ncol=4)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.set_xlim(-2, 15)
    axes[-1].set_xlabel("time from the code change (ns)")
    finish(figure, path, used, one_source(used))
    return worst


def testmode_plot(runs, config, path):
    run = runs.holding("testmode", TYPICAL)
    vref, vdd = supply(config, TYPICAL)
    plot = run.raw("testmode", TYPICAL, "testmode")
    worst_mv, worst_code, _ = checked("testmode at tt", testmode.measure, plot, vref, vdd)
    time, tbus, strobe = vector(plot, "time"), vector(plot, "v(tbus)"), vector(plot, "v(strobe)")
    test_on = testmode.rising_edges(time, vector(plot, "v(test)"), vdd)[0]
    strobes = [edge for edge in testmode.rising_edges(time, strobe, vdd) if edge > test_on]
    errors = [(np.interp(edge, time, tbus) - law(k, vref)) * 1e3 for k, edge in enumerate(strobes)]

    figure, (top, bottom) = new_figure(2)
    right = top.twinx()
    right.plot(time * 1e6, strobe, linewidth=0.5, color="tab:orange", alpha=0.6)
    right.set_ylabel("STROBE (V)", color="tab:orange")
    top.set_zorder(right.get_zorder() + 1)
    top.patch.set_visible(False)
    top.plot(time * 1e6, tbus * 1e3, linewidth=0.8)
    top.plot(np.array(strobes) * 1e6, np.interp(strobes, time, tbus) * 1e3, ".", markersize=3, color="black")
    top.set_ylabel("TBUS (mV), read at the dots")
    top.set_xlabel("time (us)")
    bottom.plot(range(CODES), errors, "o-", markersize=3, linewidth=0.8)
    bottom.set_xlabel("code at the strobe")
    bottom.set_ylabel("TBUS minus law (mV)")
    bottom.set_xlim(-0.5, CODES - 0.5)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    finish(figure, path, {run}, run.source)
    return worst_mv, worst_code


def read_mac(path):
    """(vector, ideal, column, circuit ideal, circuit) arrays of the MAC column's CSV at PATH. The circuit
    columns are optional and may be blank, which reads as NaN."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            lines = [line for line in reader if line]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    if header is None or any(name not in header for name in MAC_COLUMNS):
        raise DatasheetError(f"{path}: header {header}, expected at least {','.join(MAC_COLUMNS)}")
    if not lines:
        raise DatasheetError(f"{path}: no vectors")
    if any(len(line) != len(header) for line in lines):
        raise DatasheetError(f"{path}: every line must have {len(header)} fields")
    names = MAC_COLUMNS + [name for name in MAC_CIRCUIT_COLUMNS if name in header]
    try:
        table = np.array([[float(line[header.index(name)]) if line[header.index(name)].strip() else np.nan
                           for name in names] for line in lines])
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table[:, :len(MAC_COLUMNS)])):
        raise DatasheetError(f"{path}: values that are not finite")
    vectors = table[:, 0].astype(int)
    if len(set(vectors.tolist())) != len(vectors):
        raise DatasheetError(f"{path}: a vector is listed twice")
    if np.any(table[:, 1] < 0):
        raise DatasheetError(f"{path}: a negative ideal current")
    circuit = np.full((len(lines), 2), np.nan)
    if table.shape[1] == len(names) and len(names) > len(MAC_COLUMNS):
        circuit = table[:, len(MAC_COLUMNS):]
    return vectors, table[:, 1], table[:, 2], circuit[:, 0], circuit[:, 1]


def mac_error_pct(ideal, column):
    """Column error against the ideal sum in percent, for the vectors whose ideal sum is not zero."""
    nonzero = ideal > 0
    return nonzero, (column[nonzero] - ideal[nonzero]) / ideal[nonzero] * 100


def mac_plot(sources, path, stamp_runs, source):
    """SOURCES maps a corner to its MAC CSV."""
    figure, (top, bottom) = new_figure(2)
    for corner, csv_path in sources.items():
        vectors, ideal, column, circuit_ideal, circuit = read_mac(csv_path)
        nonzero, error = mac_error_pct(ideal, column)
        top.loglog(ideal[nonzero], column[nonzero], ".", markersize=3, label=f"model, {corner}")
        bottom.plot(vectors[nonzero], error, ".", markersize=3, label=f"model, {corner}")
        measured = np.isfinite(circuit_ideal) & np.isfinite(circuit)
        if np.any(measured):
            kept, circuit_error = mac_error_pct(circuit_ideal[measured], circuit[measured])
            top.loglog(circuit_ideal[measured][kept], circuit[measured][kept], "x", markersize=5,
                       label=f"circuit, {corner}")
            bottom.plot(vectors[measured][kept], circuit_error, "x", markersize=5, label=f"circuit, {corner}")
    limits = top.get_xlim()
    top.loglog(limits, limits, "-", color="0.5", linewidth=0.6)
    top.set_xlabel("ideal column current (A)")
    top.set_ylabel("column current (A)")
    bottom.set_xlabel("vector")
    bottom.set_ylabel("column error (%)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    finish(figure, path, stamp_runs, source)


# DOCUMENT

def table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return out + [""]


def figure_block(folder, name, caption):
    return [f".. figure:: {folder}/{name}", "   :width: 100%", "", f"   {caption}", ""]


def pins(vdd_range, vref_range):
    return [
        ["VDD, VSS", "supply", vdd_range, "decode, output stage and header; VSS is also the ladder bottom"],
        ["VREF", "input", vref_range, "top of the ladder, PTAT"],
        ["CODE[4:0]", "input", "VDD logic", "code in normal operation"],
        ["EN", "input", "VDD logic", "low holds WL at ground with the ladder biased"],
        ["PD", "input", "VDD logic", "high opens the footer and holds WL at ground"],
        ["TEST", "input", "VDD logic", "selects the sequencer's code, closes the test gate, powers the sequencer"],
        ["TCLK", "input", "VDD logic", "tester clock, 10 MHz, test mode only"],
        ["RST_N", "input", "VDD logic", "sequencer reset, asynchronous, active low, held low while TEST rises"],
        ["STROBE", "output", "VDD logic", "high while TBUS is valid in test mode, low whenever TEST is low"],
        ["WL", "output", "0 to VREF", "word line to 16 access gates"],
        ["TBUS", "inout", "0 to VREF in test mode", "shared test bus, 5 pF, which may sit anywhere from 0 V to VDD "
         "while TEST is low"],
    ]


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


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
        out += ["The model bench records the model's own law error and the error of the 16-row MAC column over",
                "its random code vectors, once with the model and once with the circuit.", ""]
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


def credit(runs, bench, corners=CORNERS):
    """The runs that hold BENCH at CORNERS, with their dates and netlists."""
    used = {runs.holding(bench, corner) for corner in corners}
    return f"{'; '.join(sorted(run.stamp for run in used))}, {one_source(used)}"


def model_sources(runs):
    """The MAC CSV of the model bench at each corner that has one, which tt must."""
    found = {}
    for corner in CORNERS:
        if not any(run.holds("model", corner) for run in runs.runs):
            continue
        path = runs.holding("model", corner).path("model", corner, MAC_FILE)
        if not os.path.exists(path):
            raise DatasheetError(f"{path}: the model bench wrote no {MAC_FILE}")
        found[corner] = path
    if TYPICAL not in found:
        raise DatasheetError(f"no model bench at {TYPICAL}")
    return found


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

        if model:
            sources = model_sources(runs)
            used = {runs.holding("model", corner) for corner in sources}
            mac_plot(sources, os.path.join(scratch, "mac.png"), used, "model")
            captions["mac.png"] = ("The 16-row MAC column against its ideal current. Top, column current against "
                                   "the ideal one. Bottom, the difference in percent of the ideal current for each "
                                   f"random code vector, at {words(sources)}. From the model bench, "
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
