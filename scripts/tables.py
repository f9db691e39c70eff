#!/usr/bin/env python3

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import crossings  # noqa: E402
from ngraw import RawError, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "tables"
JOBS = 2

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 85),
    "ss_hot": ("ss", 1.62, 85),
}

RON_WIDTHS = [0.42, 0.84, 1, 1.26, 1.68, 4.0, 5.0]
RON_SOURCES = [round(0.05 * k, 3) for k in range(11)]
RON_STEP = 1e-3
GMID_LENGTHS = [0.15, 0.35, 0.5]
GMID_WIDTH = 1.0
IOFF_LENGTHS = [0.15, 0.35, 0.5, 1.0]
IOFF_VREF = 0.477295
INVERTERS = [(0.42, 0.42, 0.15), (0.42, 0.84, 0.15), (0.42, 0.42, 0.35), (0.42, 0.84, 0.35)]
FANOUTS = [1, 2, 4, 8]

KEY_FORMAT = {"corner": "{}", "device": "{}", "w_um": "W{:g}", "l_um": "L{:g}", "vs": "Vs{:g}",
              "vds": "Vds{:g}", "vgs": "Vgs{:g}", "wn": "Wn{:g}", "wp": "Wp{:g}", "l": "L{:g}",
              "fanout": "FO{:d}"}


class TableError(Exception):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set, so the sky130A models cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"no model library at {library}")
    return library


def mos(name, drain, gate, source, body, kind, w, l):
    # single finger, junctions of 0.29 um each side
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={w:g} l={l:g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def deck(title, corner, body, analysis):
    section, vdd, temp = CORNERS[corner]
    return "\n".join([
        f"* {title}",
        f".lib {kit_library()} {section}",
        f".temp {temp}",
        f".param vdd={vdd}",
        *body,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *analysis,
        "write result.raw",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# DECKS

def ron_deck(corner):
    body = ["VG g 0 {vdd}", "VS s 0 0"]
    for index, w in enumerate(RON_WIDTHS):
        body.append(f"VD{index} d{index} s {RON_STEP}")
        body.append(mos(f"M{index}", f"d{index}", "g", "s", "0", "nfet", w, 0.15))
    return deck(f"ron nfet_01v8 {corner}", corner, body,
                [f"dc VS 0 {RON_SOURCES[-1]} 0.05"])


def gmid_deck():
    body = ["VGS g 0 0", "VDD vdd 0 {vdd}", "EGP gp 0 vdd g 1"]
    for index, l in enumerate(GMID_LENGTHS):
        body.append(f"VDN{index} dn{index} 0 {{vdd/2}}")
        body.append(mos(f"N{index}", f"dn{index}", "g", "0", "0", "nfet", GMID_WIDTH, l))
        body.append(f"VDP{index} vdd dp{index} {{vdd/2}}")
        body.append(mos(f"P{index}", f"dp{index}", "gp", "vdd", "vdd", "pfet", GMID_WIDTH, l))
    return deck("gm/ID nfet_01v8 and pfet_01v8 tt", "tt", body, ["dc VGS 0 1.8 0.005"])


def ioff_deck():
    vdd = CORNERS["ff_hot"][1]
    body = ["VDD vdd 0 {vdd}"]
    for index, l in enumerate(IOFF_LENGTHS):
        for tag, vds in (("a", vdd), ("b", IOFF_VREF)):
            body.append(f"VN{tag}{index} dn{tag}{index} 0 {vds}")
            body.append(mos(f"N{tag}{index}", f"dn{tag}{index}", "0", "0", "0", "nfet", 1.0, l))
            body.append(f"VP{tag}{index} vdd dp{tag}{index} {vds}")
            body.append(mos(f"P{tag}{index}", f"dp{tag}{index}", "vdd", "vdd", "vdd", "pfet", 1.0, l))
    return deck("off current ff_hot", "ff_hot", body, ["op"])


def inverter_deck():
    body = [
        ".subckt tinv A Y VDD VSS wn=0.42 wp=0.42 l=0.15",
        "XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={wn*0.29} as={wn*0.29} "
        "pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
        "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={wp*0.29} as={wp*0.29} "
        "pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
        ".ends tinv",
        "VDD vdd 0 {vdd}",
        "VIN in 0 pwl(0 0 1n 0 1.2n {vdd} 6n {vdd} 6.2n 0)",
    ]
    for index, (wn, wp, l) in enumerate(INVERTERS):
        for fanout in FANOUTS:
            out = f"y{index}f{fanout}"
            body.append(f"XD{index}F{fanout} in {out} vdd 0 tinv wn={wn} wp={wp} l={l}")
            for load in range(fanout):
                body.append(f"XL{index}F{fanout}N{load} {out} z{index}f{fanout}n{load} vdd 0 tinv "
                            f"wn={wn} wp={wp} l={l}")
    outs = " ".join(f"y{i}f{f}" for i in range(len(INVERTERS)) for f in FANOUTS)
    return deck("inverter delay tt", "tt", body, [f"save in {outs}", "tran 1p 11n 0 2p"])


# RUNS

def run(name, text, folder=None):
    """Run deck TEXT in FOLDER (default build/tables/NAME) and return the plot it writes to result.raw."""
    folder = Path(folder) if folder else OUTPUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    raw = folder / "result.raw"
    if raw.exists():
        raw.unlink()
    with open(folder / "log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not raw.exists():
        tail = (folder / "log").read_text(errors="replace").splitlines()[-15:]
        raise TableError(f"ngspice run {name} failed (exit {result.returncode}):\n" + "\n".join(tail))
    try:
        return read_raw(raw)
    except RawError as error:
        raise TableError(f"run {name}: {error}") from error


def current(plot, source):
    for key in (f"i({source})", f"{source}#branch"):
        if key in plot:
            return plot[key]
    raise TableError(f"current of {source} not in the raw file")


def voltage(plot, node):
    for key in (f"v({node})", node):
        if key in plot:
            return plot[key]
    raise TableError(f"voltage {node} not in the raw file")


# TABLES

def ron_rows(corner, plot):
    sweep = voltage(plot, "v-sweep") if "v-sweep" in plot else voltage(plot, "s")
    if len(sweep) != len(RON_SOURCES):
        raise TableError(f"ron {corner}: {len(sweep)} sweep points, expected {len(RON_SOURCES)}")
    rows = []
    for index, w in enumerate(RON_WIDTHS):
        drain = np.abs(current(plot, f"vd{index}"))
        for vs, value in zip(RON_SOURCES, drain):
            if not value > 0:
                raise TableError(f"ron {corner} W{w}: no current at Vs {vs}")
            rows.append([corner, w, vs, RON_STEP / value])
    return rows


def gmid_rows(plot, kind):
    vgs = voltage(plot, "v-sweep") if "v-sweep" in plot else voltage(plot, "g")
    rows = []
    for index, l in enumerate(GMID_LENGTHS):
        drain = np.abs(current(plot, f"vd{kind[0]}{index}"))
        keep = drain > 1e-15
        if keep.sum() < 100:
            raise TableError(f"gm/ID {kind} L{l}: too few points with current")
        gm_id = np.gradient(np.log(drain[keep]), vgs[keep])
        for v, i, g in zip(vgs[keep], drain[keep], gm_id):
            rows.append([l, round(float(v), 4), i / GMID_WIDTH, g])
    return rows


def ioff_rows(plot):
    rows = []
    for index, l in enumerate(IOFF_LENGTHS):
        for tag, vds in (("a", CORNERS["ff_hot"][1]), ("b", IOFF_VREF)):
            for device, source in (("nfet", f"vn{tag}{index}"), ("pfet", f"vp{tag}{index}")):
                value = abs(float(current(plot, source)[0]))
                if not value > 0:
                    raise TableError(f"ioff {device} L{l} Vds{vds}: no current")
                rows.append([device, l, vds, value * 1e9])
    return rows


def crossing(time, wave, level, rising, after):
    later = [edge for edge in crossings(time, wave, level, rising) if edge > after]
    if not later:
        raise TableError("edge not found in the inverter transient")
    return later[0]


def inverter_rows(plot):
    time = voltage(plot, "time")
    middle = CORNERS["tt"][1] / 2
    source = voltage(plot, "in")
    rise = crossing(time, source, middle, True, 0)
    fall = crossing(time, source, middle, False, rise)
    rows = []
    for index, (wn, wp, l) in enumerate(INVERTERS):
        for fanout in FANOUTS:
            out = voltage(plot, f"y{index}f{fanout}")
            high_low = crossing(time, out, middle, False, rise) - rise
            low_high = crossing(time, out, middle, True, fall) - fall
            rows.append([wn, wp, l, fanout, 0.5 * (high_low + low_high) * 1e12])
    return rows


def write_csv(name, header, rows):
    path = OUTPUT / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])
    return path


def build():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    decks = {f"ron_{c}": ron_deck(c) for c in CORNERS}
    decks["gmid"] = gmid_deck()
    decks["ioff"] = ioff_deck()
    decks["invdelay"] = inverter_deck()

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run, name, text) for name, text in decks.items()}
        plots = {name: future.result() for name, future in futures.items()}

    ron = []
    for corner in CORNERS:
        ron += ron_rows(corner, plots[f"ron_{corner}"])
    write_csv("ron_nfet", ["corner", "w_um", "vs", "ron_ohm"], ron)
    write_csv("gmid_nfet", ["l_um", "vgs", "id_per_w", "gm_id"], gmid_rows(plots["gmid"], "nfet"))
    write_csv("gmid_pfet", ["l_um", "vgs", "id_per_w", "gm_id"], gmid_rows(plots["gmid"], "pfet"))
    write_csv("ioff", ["device", "l_um", "vds", "ioff_na_per_um"], ioff_rows(plots["ioff"]))
    write_csv("invdelay", ["wn", "wp", "l", "fanout", "tpd_ps"], inverter_rows(plots["invdelay"]))


# LOOKUP

def load(name):
    path = OUTPUT / f"{name}.csv"
    if not path.is_file():
        raise TableError(f"{path} missing, run make tables")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def _matches(row, keys):
    for key, wanted in keys.items():
        if key not in row:
            raise TableError(f"table has no column {key}")
        if isinstance(wanted, str):
            if row[key] != wanted:
                return False
        elif not math.isclose(float(row[key]), float(wanted), rel_tol=1e-6, abs_tol=1e-9):
            return False
    return True


def lookup(name, **keys):
    """Value column of the one row of table NAME that matches KEYS, e.g. lookup("ron_nfet", corner="ss_cold", w_um=0.84, vs=0.3)."""
    rows = load(name)
    value = list(rows[0])[-1]
    found = [row for row in rows if _matches(row, keys)]
    if len(found) != 1:
        raise TableError(f"table {name} has {len(found)} rows for {keys}")
    return float(found[0][value])


def cite(name, **keys):
    """Citation text such as 'ron_nfet ss_cold W0.84 Vs0.3: 2.31k'."""
    value = lookup(name, **keys)
    label = " ".join(KEY_FORMAT.get(k, k + "{}").format(v) for k, v in keys.items())
    return f"{name} {label}: {engineering(value)}"


def engineering(value):
    for scale, suffix in ((1e6, "M"), (1e3, "k"), (1, "")):
        if abs(value) >= scale:
            return f"{value / scale:.3g}{suffix}"
    return f"{value:.3g}"


def summary():
    parts = []
    for corner in CORNERS:
        parts.append(f"ron W0.84 Vs0.4 {corner} {lookup('ron_nfet', corner=corner, w_um=0.84, vs=0.4):.0f}")
    for corner in CORNERS:
        parts.append(f"ron W5 Vs0 {corner} {lookup('ron_nfet', corner=corner, w_um=5.0, vs=0.0):.0f}")
    for device in ("nfet", "pfet"):
        for l in IOFF_LENGTHS:
            low = lookup("ioff", device=device, l_um=l, vds=IOFF_VREF)
            high = lookup("ioff", device=device, l_um=l, vds=CORNERS["ff_hot"][1])
            parts.append(f"ioff ff_hot {device} L{l:g} {low:.3g} at Vds{IOFF_VREF:g}, {high:.3g} at Vds1.98 nA/um")
    return "; ".join(parts)


def main():
    parser = argparse.ArgumentParser(description="sizing tables from ngspice sweeps")
    parser.add_argument("command", nargs="?", default="build", choices=["build", "lookup", "summary"])
    parser.add_argument("table", nargs="?")
    parser.add_argument("keys", nargs="*", help="column=value pairs")
    arguments = parser.parse_args()
    try:
        if arguments.command == "build":
            build()
            print(summary())
        elif arguments.command == "summary":
            print(summary())
        else:
            keys = {}
            for pair in arguments.keys:
                key, _, text = pair.partition("=")
                try:
                    keys[key] = float(text)
                except ValueError:
                    keys[key] = text
            print(cite(arguments.table, **keys))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
