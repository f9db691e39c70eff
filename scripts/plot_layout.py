#!/usr/bin/env python3
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers, bottom up, with their colours
LAYERS = [
    ((65, 44), "tap", "#7a9a3a"),
    ((65, 20), "diff", "#3a9a3a"),
    ((66, 20), "poly", "#c03030"),
    ((66, 13), "resistor body", "#ff8c00"),
    ((67, 20), "li1", "#8a5ac8"),
    ((68, 20), "met1", "#3070d0"),
    ((69, 20), "met2", "#d0a020"),
]


def plot(path, output, top="denlog_core"):
    library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise SystemExit(f"{path}: no cell {top}")
    cell = cells[top].copy(top + "_flat").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(7.5, 7.5 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, alpha=0.45,
                                               linewidths=0.2, label=name))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(LAYERS), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    plot(sys.argv[1], sys.argv[2])
