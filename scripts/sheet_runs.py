import csv
import dataclasses
import datetime
import json
import math
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from measure import MeasureError  # noqa: E402
from ngraw import RawError, read_raw  # noqa: E402

ROOT = os.path.dirname(HERE)
CORNERS = ["tt", "ss_cold", "ff_hot"]
TYPICAL = "tt"
CORE_CELLS = ["denlog_ladder", "denlog_footer", "denlog_tree"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
ROUTED_NETLIST = "build/flow/denlog_seq_routed.sp"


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
            raise DatasheetError(f"{folder}: no spec folder, so no run of signoff is there; "
                                 "`signoff run signoff/denlog.toml` writes one in build/signoff/denlog")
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
