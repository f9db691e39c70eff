import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import BAND, CODES, MeasureError  # noqa: E402
from model_decks import BITS, TAPS, circuit_lines, preamble  # noqa: E402
from ngraw import read_raw, vector  # noqa: E402

ROWS = 16
VECTORS = 200
CIRCUIT_VECTORS = 10
SEED = 2718
CIRCUIT_CORNER = "tt"
ACCESS = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
MODES = {"normal": ("", "mac.csv"), "track": ("track_", "mac_track.csv")}


# FIGURES

def relative_errors(ideal, column):
    ideal = np.asarray(ideal, dtype=float)
    column = np.asarray(column, dtype=float)
    if ideal.shape != column.shape or ideal.size == 0:
        raise MeasureError(f"{column.size} column currents against {ideal.size} ideal ones")
    if np.any(ideal <= 0):
        raise MeasureError(f"no ideal current at vectors {np.nonzero(ideal <= 0)[0].tolist()}")
    return (column - ideal) / ideal


def mac_errors(ideal, column):
    """Worst and rms relative error of the column currents against the ideal ones, %."""
    error = relative_errors(ideal, column)
    return {"worst_pct": float(np.max(np.abs(error))) * 100, "rms_pct": float(np.sqrt(np.mean(error ** 2))) * 100}


def mac_agreement_pct(model_ideal, model, circuit_ideal, circuit):
    """Worst difference between the circuit's and the model's relative errors over the same vectors, %."""
    model_error = relative_errors(model_ideal, model)
    circuit_error = relative_errors(circuit_ideal, circuit)
    if model_error.shape != circuit_error.shape:
        raise MeasureError(f"{circuit_error.size} circuit vectors against {model_error.size} model vectors")
    return float(np.max(np.abs(circuit_error - model_error))) * 100


def code_vectors(seed=SEED, count=VECTORS, rows=ROWS):
    """Random codes for the column, one row of ROWS codes per vector."""
    return np.random.default_rng(seed).integers(0, CODES, size=(count, rows))


def column_sums(codes, current):
    """Column current of each vector from one row's current at each code, since the rows share only ideal
    sources and draw no mismatch."""
    missing = sorted(set(np.asarray(codes).flatten().tolist()) - set(current))
    if missing:
        raise MeasureError(f"no circuit current at codes {missing}")
    return np.array([sum(current[k] for k in row) for row in codes])


def track_card(card, taps):
    """CARD with TAPS in place of its v0 to v31."""
    if len(taps) != CODES:
        raise ValueError(f"{len(taps)} taps for a card of {CODES}")
    for k, volts in enumerate(taps):
        card, count = re.subn(rf"(?<!\S)v{k}=\S+", f"v{k}={volts:.9g}", card)
        if count != 1:
            raise ValueError(f"model card with {count} values of v{k}")
    return card


# RESULT FILES

def read_column(path, codes, expected):
    """Column current of the unit vector, then of every vector in CODES. Each row's word line must sit
    within the band of EXPECTED at its code, since a failed operating point lands anywhere."""
    plot = read_raw(path)
    column = vector(plot, "column")
    if len(column) != len(codes) + 1:
        raise MeasureError(f"{len(column)} column currents for {len(codes) + 1} vectors")
    applied = np.vstack([np.ones((1, codes.shape[1]), dtype=int), codes])
    for row in range(codes.shape[1]):
        level = vector(plot, f"level{row + 1}")
        target = np.array([expected[k] for k in applied[:, row]])
        if len(level) != len(target):
            raise MeasureError(f"{len(level)} levels of row {row + 1} for {len(target)} vectors")
        wrong = np.nonzero(np.abs(level - target) > BAND)[0]
        if len(wrong):
            raise MeasureError(f"row {row + 1} at {level[wrong[0]] * 1e3:.3f} mV in vector {wrong[0]}, "
                               f"expected {target[wrong[0]] * 1e3:.3f} mV")
    if np.any(column <= 0):
        raise MeasureError("no column current")
    return column[0] / codes.shape[1], column[1:]


def read_circuit(path, codes, vdd, track):
    """Cell current of one whole circuit at each of CODES, and its taps at code 1. WL must sit on its tap
    at every code, and READY must be high in track mode."""
    plot = read_raw(path)
    found = np.rint(vector(plot, "code")).astype(int).tolist()
    if sorted(found) != sorted(codes) or len(set(found)) != len(found):
        raise MeasureError(f"circuit points at codes {found}, expected {sorted(codes)} once each")
    if 1 not in found:
        raise MeasureError("no circuit point at code 1")
    current = vector(plot, "current")
    level = vector(plot, "level")
    ready = vector(plot, "ready")
    tap = np.vstack([np.zeros(len(found))] + [vector(plot, f"tap{k}") for k in range(1, TAPS + 1)])
    for index, k in enumerate(found):
        if np.any(np.diff(tap[1:, index]) <= 0):
            raise MeasureError(f"taps not rising at code {k}: {np.round(tap[:, index] * 1e3, 3).tolist()} mV")
        if abs(level[index] - tap[k, index]) > BAND:
            raise MeasureError(f"WL at {level[index] * 1e3:.3f} mV at code {k}, tap at {tap[k, index] * 1e3:.3f} mV")
        if track and ready[index] < vdd / 2:
            raise MeasureError(f"READY at {ready[index]:.3f} V at code {k}")
    if np.any(current[np.array(found) > 0] <= 0):
        raise MeasureError("no cell current")
    return dict(zip(found, current.tolist())), tap[:, found.index(1)].tolist()


def write_csv(path, codes, ideal, column, circuit_ideal=None, circuit=None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vector", "code_sum", "ideal_a", "column_a", "circuit_ideal_a", "circuit_a"])
        for index, row in enumerate(codes):
            extra = ["", ""]
            if circuit is not None and index < len(circuit):
                extra = [f"{circuit_ideal[index]:.6e}", f"{circuit[index]:.6e}"]
            writer.writerow([index, int(row.sum()), f"{ideal[index]:.6e}", f"{column[index]:.6e}", *extra])


# DECKS

def model_name(card):
    fields = card.split()
    if len(fields) < 3 or fields[0].lower() != ".model":
        raise ValueError(f"not a model card: {card[:40]}")
    return fields[1]


def column_control(sources, currents, levels, codes, vdd, raw):
    """Operating points of the unit vector (every row at code 1) and then of each vector of CODES."""
    count = len(codes) + 1
    lines = ["option abstol=1e-18", "setplot new", "set results = $curplot", f"let column = vector({count})"]
    lines += [f"let level{row + 1} = vector({count})" for row in range(len(sources))]
    applied = np.vstack([np.ones((1, codes.shape[1]), dtype=int), codes])
    previous = np.zeros_like(applied[0])
    for index, vector_codes in enumerate(applied):
        for row, code in enumerate(vector_codes):
            for bit in range(BITS):
                level = (code >> bit) & 1
                if index == 0 or level != (previous[row] >> bit) & 1:
                    lines.append(f"alter {sources[row]}{bit} dc = {vdd * level:g}")
        previous = vector_codes
        lines += ["op", "set point = $curplot", "setplot $results",
                  f"let column[{index}] = " + " + ".join(currents)]
        lines += [f"let level{row + 1}[{index}] = {{$point}}.{net}" for row, net in enumerate(levels)]
        lines.append("destroy $point")
    lines.append(f"write {raw} column " + " ".join(f"level{row + 1}" for row in range(len(sources))))
    return lines


def model_column_deck(card, codes, vdd, osdi, raw):
    model = model_name(card)
    lines = ["denlog model bench: MAC column of models", *preamble(), card, "", "vbitline bitline 0 {vdd/2}",
             "ven en 0 {vdd}"]
    for row in range(1, ROWS + 1):
        lines += [f"vrow{row}bit{bit} row{row}code{bit} 0 0" for bit in range(BITS)]
        # enabled, powered, TRACK low: a track-mode column gets its taps through track_card
        lines.append(f"nrow{row} " + " ".join(f"row{row}code{bit}" for bit in range(BITS)) +
                     f" en 0 0 row{row}wl 0 {model}")
        lines.append(f"xrow{row}cell bitline row{row}wl 0 0 {ACCESS}")
    lines += ["", ".control", f"pre_osdi {osdi}", "set num_threads=1", "set filetype=binary"]
    lines += column_control([f"vrow{row}bit" for row in range(1, ROWS + 1)],
                            [f"@m.xrow{row}cell.msky130_fd_pr__nfet_01v8[id]" for row in range(1, ROWS + 1)],
                            [f"v(row{row}wl)" for row in range(1, ROWS + 1)], codes, vdd, raw)
    lines += [".endc", ".end"]
    return lines


def circuit_deck(codes, vdd, track, raw):
    """One whole macro with its VREF behind 10 Ohm, as on the law bench, and one access transistor on the
    bit line, at each of CODES."""
    mode = "high" if track else "low"
    lines = [f"denlog model bench: whole circuit at the column's codes, TRACK {mode}", *preamble(), *circuit_lines(),
             "", "vtbus tbus 0 {vdd}", "ven en 0 {vdd}", "vpd pd 0 0", f"vtrack track 0 {'{vdd}' if track else 0}",
             "vbitline bitline 0 {vdd/2}"]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(BITS)]
    lines += [f"xcell bitline wl 0 0 {ACCESS}",
              "", ".control", "set num_threads=1", "set filetype=binary", "option abstol=1e-18"]
    if track:
        # As on the track bench: gmin across each replica unit's drain junction would count as unit current,
        # the first Newton iteration never converges with the loops closed, and the transient operating point
        # must start from source stepping's end.
        lines += ["option gmin=1e-15", "optran 0 1 1 100n 10u 0"]
    taps = ["v(xdut.t1)"] + [f"v(xdut.xcore.t{k})" for k in range(2, TAPS + 1)]
    names = ["code", "current", "level", "ready"] + [f"tap{k}" for k in range(1, TAPS + 1)]
    lines += ["setplot new", "set results = $curplot"]
    lines += [f"let {name} = vector({len(codes)})" for name in names]
    for index, code in enumerate(codes):
        lines += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(BITS)]
        lines += ["op", "set point = $curplot", "setplot $results", f"let code[{index}] = {code}",
                  f"let current[{index}] = @m.xcell.msky130_fd_pr__nfet_01v8[id]",
                  f"let level[{index}] = {{$point}}.v(wl)", f"let ready[{index}] = {{$point}}.v(xdut.ready)"]
        lines += [f"let tap{k}[{index}] = {{$point}}.{net}" for k, net in enumerate(taps, start=1)]
        lines.append("destroy $point")
    lines += [f"write {raw} " + " ".join(names), ".endc", ".end"]
    return lines


# BENCH

def bench(folder, corner, vdd, card, taps, simulate, osdi):
    """MAC figures of the column in both modes, with each mode's vectors in its CSV file in FOLDER. The
    model runs every vector at every corner; whole circuits run the first CIRCUIT_VECTORS at tt."""
    figures = {}
    codes = code_vectors()
    first = codes[:CIRCUIT_VECTORS]
    for mode, (prefix, csv_name) in MODES.items():
        track = mode == "track"

        # WHOLE CIRCUIT
        # One macro at every code of the first vectors stands for the 16 rows of the column, because the
        # rows share only ideal sources. The track-mode taps come from its point at code 1.
        circuit_codes = []
        if corner == CIRCUIT_CORNER:
            circuit_codes = sorted(set(first.flatten().tolist()) | {1})
        elif track:
            circuit_codes = [1]
        current = {}
        if circuit_codes:
            name = f"circuit_{mode}"
            raw, = simulate(folder, name, circuit_deck(circuit_codes, vdd, track, f"{name}.raw"), [f"{name}.raw"])
            current, circuit_taps = read_circuit(raw, circuit_codes, vdd, track)

        # MODELS
        mode_card, mode_taps = card, taps
        if track:
            mode_taps = circuit_taps
            mode_card = track_card(card, circuit_taps)
        name = f"column_{mode}"
        raw, = simulate(folder, name, model_column_deck(mode_card, codes, vdd, osdi, f"{name}.raw"), [f"{name}.raw"])
        unit, column = read_column(raw, codes, mode_taps)
        ideal = codes.sum(axis=1) * unit
        for key, value in mac_errors(ideal, column).items():
            figures[f"{prefix}{key}"] = value

        circuit_ideal = circuit = None
        if corner == CIRCUIT_CORNER:
            circuit = column_sums(first, current)
            circuit_ideal = first.sum(axis=1) * current[1]
            for key, value in mac_errors(circuit_ideal, circuit).items():
                figures[f"{prefix}circuit_{key}"] = value
            for key, value in mac_errors(ideal[:CIRCUIT_VECTORS], column[:CIRCUIT_VECTORS]).items():
                figures[f"{prefix}model10_{key}"] = value
            figures[f"{prefix}agreement_pct"] = mac_agreement_pct(ideal[:CIRCUIT_VECTORS], column[:CIRCUIT_VECTORS],
                                                                  circuit_ideal, circuit)
        write_csv(os.path.join(folder, csv_name), codes, ideal, column, circuit_ideal, circuit)
    return figures
