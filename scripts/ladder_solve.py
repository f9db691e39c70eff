#!/usr/bin/env python3

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import law  # noqa: E402

WIDTH = 0.69
GRID = 0.005
VREF = 0.4
CURRENT = 10e-6
FINE_RATIO = 10.0
COARSE_NODES = [1, 8, 16, 24, 32]

# Footer and top-switch on-resistance from ngspice operating points of denlog_footer (FOOT at the
# corner's VDD, 1 mV across BOT) and of denlog_track's top switch (TRACK low, 10 uA from VREF).
# tests/test_ladder.py reruns the tt points and holds FOOTER_TT and TOP_SWITCH_TT to them; the
# corner values only feed the drift report.
FOOTER_TT = 19.05
TOP_SWITCH_TT = 13.56

# RES_HIGH_PO MODEL
# Body and head as in the kit's continuous models_resistors.spice. The width shift 2e6*sw_polycd
# follows the fet section (ss +5.5e-9, ff -5.5e-9), the sheet and head factors the resistor section.
BODY_SHEET = {"nom": 325.0, "high": 370.0, "low": 277.0}
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}
POLYCD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}
HEAD_SHEET = 345.8312
HEAD_WIDTH = 0.1558
LENGTH_SHIFT = 0.247
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0

CORNERS = {
    "tt": {"process": "tt", "res": "nom", "temp": 27.0, "vref": 0.4, "footer": FOOTER_TT, "top": TOP_SWITCH_TT},
    "ss_cold": {"process": "ss", "res": "high", "temp": -40.0, "vref": 0.310711, "footer": 18.67,
                "top": 14.42},
    "ff_hot": {"process": "ff", "res": "low", "temp": 85.0, "vref": 0.477295, "footer": 21.13, "top": 15.39},
}


def effective_width(w, process="tt"):
    polycd = POLYCD[process]
    return w + (-0.001 + polycd * 2e6) - 0.0672 * max(0.69 - w, 0.0) + 2 * polycd


def head(w, process="tt", res="nom"):
    return HEAD_SHEET * HEAD_FACTOR[res] / (effective_width(w, process) + HEAD_WIDTH)


def body_per_square(process="tt", res="nom", temp=27.0):
    dt = temp - TNOM
    return BODY_SHEET[res] * (1 + TC1 * dt + TC2 * dt * dt)


def resistance(l, w=WIDTH, process="tt", res="nom", temp=27.0):
    weff = effective_width(w, process)
    return head(w, process, res) + body_per_square(process, res, temp) * (l + LENGTH_SHIFT) / weff


def length_for(r, w=WIDTH, process="tt", res="nom", temp=27.0):
    weff = effective_width(w, process)
    return (r - head(w, process, res)) * weff / body_per_square(process, res, temp) - LENGTH_SHIFT


# NETWORK
# Node 32 is the ladder top behind the top switch from VREF, and node 0 is BOT. Every segment is
# (name, upper node, lower node).

def segments():
    coarse = [("xc0", 1, 0)]
    coarse += [(f"xc{i}", COARSE_NODES[i], COARSE_NODES[i - 1]) for i in range(1, 5)]
    fine = [(f"xf{k}", k + 1, k) for k in range(1, 32)]
    return coarse + fine


def node_name(k):
    return {0: "BOT", 32: "VREF"}.get(k, f"T{k}")


def ideal_resistances(vref=VREF, current=CURRENT, footer=FOOTER_TT, top_switch=TOP_SWITCH_TT):
    """Exact resistances that put every tap on the law with the fine strings loading their segments."""
    def node(k):
        # the ladder top sits one top-switch drop below VREF
        return law(k, vref) - (current * top_switch if k == 32 else 0.0)

    values = {"xc0": law(1, vref) / current - footer}
    for i in range(1, 5):
        bottom, top = COARSE_NODES[i - 1], COARSE_NODES[i]
        drop = node(top) - node(bottom)
        # segment and fine string in parallel must carry CURRENT at DROP
        coarse = drop / current * (1 + 1 / FINE_RATIO)
        string = FINE_RATIO * coarse
        values[f"xc{i}"] = coarse
        for k in range(bottom, top):
            values[f"xf{k}"] = (node(k + 1) - node(k)) / drop * string
    return values


def solve(footer=FOOTER_TT, top_switch=TOP_SWITCH_TT):
    """Drawn lengths on the grid, keyed by instance name."""
    lengths = {}
    for name, value in ideal_resistances(footer=footer, top_switch=top_switch).items():
        lengths[name] = round(round(length_for(value) / GRID) * GRID, 3)
    return lengths


def tap_voltages(lengths, corner="tt", vref=None, footer=None, top_switch=None):
    """Node voltages BOT, T1..T31 and the ladder top (index 0..32) of the ladder between its top switch
    and its footer, by nodal analysis."""
    setting = CORNERS[corner]
    vref = setting["vref"] if vref is None else vref
    footer = setting["footer"] if footer is None else footer
    top_switch = setting["top"] if top_switch is None else top_switch
    conductance = np.zeros((33, 33))
    drive = np.zeros(33)
    conductance[0, 0] += 1 / footer
    conductance[32, 32] += 1 / top_switch
    drive[32] += vref / top_switch
    for name, upper, lower in segments():
        g = 1 / resistance(lengths[name], process=setting["process"], res=setting["res"],
                           temp=setting["temp"])
        for a, b in ((upper, lower), (lower, upper)):
            conductance[a, a] += g
            conductance[a, b] -= g
    return np.linalg.solve(conductance, drive)


def errors_mv(lengths, corner="tt", vref=None, footer=None, top_switch=None):
    """Tap error against the law, codes 1..31, in mV."""
    vref = CORNERS[corner]["vref"] if vref is None else vref
    nodes = tap_voltages(lengths, corner, vref, footer, top_switch)
    return np.array([(nodes[k] - law(k, vref)) * 1e3 for k in range(1, 32)])


def netlist(lengths):
    lines = []
    for name, upper, lower in segments():
        lines.append(f"{name} {node_name(upper)} {node_name(lower)} VSS sky130_fd_pr__res_high_po_0p69 "
                     f"l={lengths[name]:g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="solve the ladder lengths from the log law")
    parser.add_argument("--netlist", action="store_true", help="print the instance lines")
    arguments = parser.parse_args()
    lengths = solve()
    if arguments.netlist:
        print("\n".join(netlist(lengths)))
        return 0

    print(f"{'segment':8} {'nodes':12} {'l um':>8} {'R tt':>9}")
    for name, upper, lower in segments():
        value = resistance(lengths[name])
        print(f"{name:8} {node_name(upper) + '-' + node_name(lower):12} {lengths[name]:8.3f} {value:9.1f}")
    nodes = tap_voltages(lengths)
    print(f"ladder current at tt {nodes[0] / FOOTER_TT * 1e6:.3f} uA")
    for corner in CORNERS:
        error = errors_mv(lengths, corner)
        worst = int(np.argmax(np.abs(error))) + 1
        print(f"{corner:8} worst tap error {error[worst - 1]:+.4f} mV at code {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
