#!/usr/bin/env python3
import os
import sys

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
RPM = (86, 20)
PSDM = (94, 20)
NSDM = (93, 44)
NPC = (95, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5)}
PIN = {LI1: (67, 16), MET1: (68, 16), MET2: (69, 16)}

GRID = 0.005

# ABUTMENT
# Tap k of the ladder meets drain k of the tree on met1, centred at FIRST + k * PITCH in both cells.
# Only pin stubs reach an abutting edge, and every other shape keeps MARGIN from it.
PITCH = 1.2
FIRST = 2.0
TAPS = 31
MARGIN = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def pin(cell, net, layer, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    label = LABEL[layer]
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=label[0], texttype=label[1]))


# LEAF CELLS

def ladder():
    cell = gdstk.Cell("denlog_ladder")
    return cell


def footer():
    cell = gdstk.Cell("denlog_footer")
    return cell


def tree():
    cell = gdstk.Cell("denlog_tree")
    return cell


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for draw in (ladder, footer, tree):
        leaf = draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(leaf)
        library.write_gds(os.path.join(folder, f"{leaf.name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
