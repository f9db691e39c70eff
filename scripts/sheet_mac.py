import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet_plots import finish, new_figure  # noqa: E402
from sheet_runs import CORNERS, TYPICAL, DatasheetError  # noqa: E402

MAC_FILES = {"normal": "mac.csv", "track": "mac_track.csv"}
MAC_COLUMNS = ["vector", "ideal_a", "column_a"]
MAC_CIRCUIT_COLUMNS = ["circuit_ideal_a", "circuit_a"]


def mac_sources(runs):
    """The MAC CSVs of the MAC bench, by corner and then by mode, at each corner that has the bench, which tt
    must."""
    found = {}
    for corner in CORNERS:
        if not any(run.holds("mac", corner) for run in runs.runs):
            continue
        run = runs.holding("mac", corner)
        found[corner] = {}
        for mode, name in MAC_FILES.items():
            path = run.path("mac", corner, name)
            if not os.path.exists(path):
                raise DatasheetError(f"{path}: the MAC bench wrote no {name}")
            found[corner][mode] = path
    if TYPICAL not in found:
        raise DatasheetError(f"no MAC bench at {TYPICAL}")
    return found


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
    """SOURCES maps a corner to its MAC CSV of each mode. One panel a mode, with the column error of every
    vector, dots for the model and crosses for the whole circuit where the bench ran it."""
    modes = [mode for mode in MAC_FILES if any(mode in files for files in sources.values())]
    figure, axes = new_figure(len(modes))
    for axis, mode in zip(axes, modes):
        for corner, files in sources.items():
            if mode not in files:
                raise DatasheetError(f"no {mode}-mode MAC column at {corner}")
            vectors, ideal, column, circuit_ideal, circuit = read_mac(files[mode])
            nonzero, error = mac_error_pct(ideal, column)
            line, = axis.plot(vectors[nonzero], error, ".", markersize=3, label=f"model, {corner}")
            measured = np.isfinite(circuit_ideal) & np.isfinite(circuit)
            if np.any(measured):
                kept, circuit_error = mac_error_pct(circuit_ideal[measured], circuit[measured])
                axis.plot(vectors[measured][kept], circuit_error, "x", markersize=6, color=line.get_color(),
                          label=f"circuit, {corner}")
        axis.axhline(0, color="0.5", linewidth=0.6)
        axis.set_ylabel(f"{mode} mode,\ncolumn error (%)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, ncol=2)
    axes[-1].set_xlabel("vector")
    finish(figure, path, stamp_runs, source)
