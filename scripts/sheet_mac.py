import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet_plots import finish, new_figure  # noqa: E402
from sheet_runs import CORNERS, TYPICAL, DatasheetError  # noqa: E402

MAC_FILE = "mac.csv"
MAC_COLUMNS = ["vector", "ideal_a", "column_a"]
MAC_CIRCUIT_COLUMNS = ["circuit_ideal_a", "circuit_a"]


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
