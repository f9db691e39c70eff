import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import testmode  # noqa: E402
from measure import CODES, law  # noqa: E402
from ngraw import vector  # noqa: E402
from sheet_runs import CORNERS, TYPICAL, DatasheetError, checked, supply  # noqa: E402

LARGEST_PNG = 150_000   # bytes
DPI = 100


# FIGURES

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


# NORMAL MODE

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


def settle_plot(runs, config, path, suffix="", window=(2e-9, 15e-9), reach=None):
    """The steps from 0 to 31 and back at tt, and the carries at tt and at the corner whose carry is slowest,
    from the settle bench's runs in the folders CORNER + SUFFIX. WINDOW is the time shown before and after each
    step, and REACH the half height of the carry panels, which by default follows the worst excursion. Returns
    the slowest corner."""
    worst = max(CORNERS, key=lambda corner: runs.printed("settle", corner + suffix, "carry_ns"))
    shown = [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]
    figure, axes = new_figure(1 + len(shown))
    lead, follow = window
    used = set()
    for index, corner in enumerate([TYPICAL] + shown):
        folder = corner + suffix
        run = runs.holding("settle", folder)
        used.add(run)
        _, vdd = supply(config, corner)
        plot = run.raw("settle", folder, "settle")
        time, wave = vector(plot, "time"), vector(plot, "v(wl)")
        axis = axes[index]
        if index == 0:
            for before, after, start, end in checked(f"settle at {folder}", steps, plot, vdd, measure.STEPS):
                inside = (time >= start - lead) & (time <= start + follow)
                axis.plot((time[inside] - start) * 1e9, wave[inside] * 1e3, linewidth=0.8,
                          label=f"{before} to {after}")
            axis.set_ylabel("WL at tt (mV)")
            axis.legend(fontsize=7)
            continue

        found = checked(f"settle at {folder}", steps, plot, vdd, measure.CARRIES)
        if len(found) != len(measure.CARRIES):
            raise DatasheetError(f"settle at {folder}: {len(found)} carry steps, expected {len(measure.CARRIES)}")
        # scaled to the worst excursion, so the steps from and to code 0 run off the plot
        height = 30e-3 if reach is None else reach
        for before, after, start, end in found:
            initial = checked(f"settle at {folder}", measure.final_value, time, wave, start - measure.GUARD)
            final = checked(f"settle at {folder}", measure.final_value, time, wave, end - measure.GUARD)
            if reach is None:
                height = max(height, measure.excursion(time, wave, start - measure.GUARD, end - measure.GUARD,
                                                       initial, final))
            inside = (time >= start - lead) & (time <= start + follow)
            axis.plot((time[inside] - start) * 1e9, (wave[inside] - final) * 1e3, linewidth=0.7,
                      label=f"{before} to {after}")
        band(axis, measure.BAND * 1e3)
        axis.set_ylim(-1.1e3 * height, 1.1e3 * height)
        axis.set_ylabel(f"carries at {corner},\nWL minus final (mV)")
        axis.legend(fontsize=6, ncol=4)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.set_xlim(-lead * 1e9, follow * 1e9)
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
