import dataclasses
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet_runs import CORNERS, TYPICAL, DatasheetError  # noqa: E402

# Benches that no analog corner bears on: what they ran on, and the corners that they cover instead.
LOGIC_SOURCES = {
    "seq": ("RTL and routed netlist in Icarus", "logic levels"),
    "flow": ("routed sequencer, stock flow", "slow (ss, -40 C, 1.44 V) and fast (ff, -40 C, 1.95 V) Liberty"),
}

# The model bench runs the whole-circuit column at tt alone.
TYPICAL_ONLY = {"mac.model10_worst_pct", "mac.circuit_worst_pct", "mac.model10_rms_pct",
                "mac.circuit_rms_pct", "mac.track_circuit_worst_pct", "mac.track_circuit_rms_pct"}
PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]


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


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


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


# RESTRUCTUREDTEXT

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
