import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import measure_loop  # noqa: E402
from measure import CODES  # noqa: E402
from ngraw import vector  # noqa: E402
from sheet_plots import finish, new_figure, one_source, settle_plot  # noqa: E402
from sheet_runs import CORNERS, TYPICAL, DatasheetError, checked, supply  # noqa: E402

TRACK_SUFFIX = "_track_1"  # folder of a bench run with --at track=1
PROP_LIMIT = 5.0           # %, track_prop
LOOP_CODE = 31
LOOP_TEST = 0
LOOP_LABELS = {"t1": "slow loop A (T1)", "top": "slow loop B (TOP)", "buffera": "buffer A", "bufferb": "buffer B"}
WAKE_CODE = 31
TRACK_REACH = 22e-3       # half height of the track-mode carry panels, V


# PROPORTIONALITY

def proportion(codes, current):
    """I(k)/(k*I(1)) for codes 1 to 31 from the currents at CODES, which must hold each of them once."""
    codes = np.rint(np.asarray(codes)).astype(int)
    current = np.asarray(current, dtype=float)
    wanted = list(range(1, CODES))
    found = {int(k): float(i) for k, i in zip(codes, current) if k >= 1}
    if sorted(found) != wanted or np.count_nonzero(codes >= 1) != len(wanted):
        raise DatasheetError(f"currents at codes {sorted(codes.tolist())}, expected 1 to {CODES - 1} once each")
    if found[1] <= 0:
        raise DatasheetError(f"no current at code 1 ({found[1]:.3g} A)")
    return np.array(wanted), np.array([found[k] / (k * found[1]) for k in wanted])


def proportion_plot(runs, config, path):
    """Each corner's I(k)/(k*I(1)) in the normal mode (law bench, 16 cells) and in track mode (track bench,
    one cell). Returns the worst track-mode error at each corner in percent."""
    figure, (top, bottom) = new_figure(2, height=2.6)
    used = set()
    worst = {}
    for corner in CORNERS:
        run = runs.holding("law", corner)
        used.add(run)
        points = run.raw("law", corner, "law_op")
        codes, normal = checked(f"law at {corner}", proportion, vector(points, "code"), vector(points, "current"))
        line, = top.plot(codes, normal, "--", linewidth=0.9, label=f"{corner}, normal mode")

        run = runs.holding("track", corner)
        used.add(run)
        points = run.raw("track", corner, "track_op")
        codes, tracked = checked(f"track at {corner}", proportion, vector(points, "code"),
                                 vector(points, "current"))
        top.plot(codes, tracked, "-", linewidth=0.9, color=line.get_color(), label=f"{corner}, track mode")
        error = (tracked - 1) * 100
        worst[corner] = float(np.max(np.abs(error)))
        bottom.plot(codes, error, ".-", linewidth=0.8, color=line.get_color(),
                    label=f"{corner}, worst {worst[corner]:.2f} %")
    top.axhline(1.0, color="0.5", linewidth=0.6)
    top.set_ylabel("I(k) / (k I(1))")
    top.legend(fontsize=6, ncol=2)
    for limit in (-PROP_LIMIT, PROP_LIMIT):
        bottom.axhline(limit, color="0.5", linewidth=0.6, linestyle=":")
    bottom.set_ylabel("track mode, error (%)")
    bottom.set_xlabel("code k")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.set_xlim(0.5, CODES - 0.5)
    finish(figure, path, used, one_source(used))
    return worst


# SETTLING AND WAKE

def track_settle_plot(runs, config, path):
    """The settle plot of the runs with TRACK high, over a window that holds the slow loops' tail."""
    return settle_plot(runs, config, path, suffix=TRACK_SUFFIX, window=(5e-9, 100e-9), reach=TRACK_REACH)


def wake_window(plot, vdd, code):
    """(start, end) of the wake from PD falling with TRACK high at CODE: from the edge to the next edge of PD
    or TRACK."""
    time = vector(plot, "time")
    pd, track = vector(plot, "v(pd)"), vector(plot, "v(track)")
    trace = measure.code_trace(plot, vdd)
    controls = np.sort(np.concatenate([measure.crossings(time, wave, vdd / 2, rising=rising)
                                       for wave in (pd, track) for rising in (True, False)]))
    for edge in measure.crossings(time, pd, vdd / 2, rising=False):
        if np.interp(edge, time, track) < vdd / 2 or int(trace[np.searchsorted(time, edge)]) != code:
            continue
        later = controls[controls > edge]
        return edge, (later[0] if len(later) else time[-1])
    raise DatasheetError(f"no wake from PD falling with TRACK high at code {code}")


def track_wake_plot(runs, config, path):
    """WL and READY after PD falls with TRACK high at code 31, at each corner."""
    figure, (top, bottom) = new_figure(2)
    used = set()
    for corner in CORNERS:
        run = runs.holding("track_wake", corner)
        used.add(run)
        _, vdd = supply(config, corner)
        plot = run.raw("track_wake", corner, "track_wake")
        time = vector(plot, "time")
        start, end = checked(f"track_wake at {corner}", wake_window, plot, vdd, WAKE_CODE)
        inside = (time >= start - 0.2e-6) & (time <= end)
        shown = (time[inside] - start) * 1e6
        line, = top.plot(shown, vector(plot, "v(wl)")[inside] * 1e3, linewidth=0.8, label=corner)
        bottom.plot(shown, vector(plot, "v(xdut.ready)")[inside] / vdd, linewidth=0.8, color=line.get_color(),
                    label=corner)
    top.set_ylabel(f"WL at code {WAKE_CODE} (mV)")
    top.legend(fontsize=7)
    bottom.set_ylabel("READY / VDD")
    bottom.set_xlabel("time from PD falling (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    finish(figure, path, used, one_source(used))


# LOOP GAIN

def loop_plot(runs, config, path):
    """Magnitude and phase of the four loops at tt, each broken on its own with the others closed. Returns
    the margin and unity-gain frequency of each, as the loop bench measures them."""
    run = runs.holding("loop", TYPICAL)
    point = f"code{LOOP_CODE}_test{LOOP_TEST}"
    figure, (top, bottom) = new_figure(2, height=2.6)
    found = {}
    for name, label in LOOP_LABELS.items():
        case = f"loop_{name}_{point}"
        voltage, current = run.raw("loop", TYPICAL, f"{case}_v"), run.raw("loop", TYPICAL, f"{case}_i")
        frequency, gain = checked(f"loop at tt, {name}", measure_loop.loop_gain, voltage, current, name)
        measured = measure_loop.phase_margin if name in measure_loop.SLOW_BREAKS else measure_loop.buffer_margin
        margin, unity = checked(f"loop at tt, {name}", measured, frequency, gain)
        found[name] = (margin, unity)
        line, = top.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.9,
                             label=f"{label}, {margin:.1f} deg at {unity * 1e-6:.3g} MHz")
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.9, color=line.get_color())
    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    top.set_ylim(-60, 100)
    top.legend(fontsize=6)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    finish(figure, path, {run}, run.source)
    return found
