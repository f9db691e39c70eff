#!/usr/bin/env python3

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngraw import RawError, read_raw, vector  # noqa: E402

CODES = 32
BITS = 5
BAND = 0.5e-3           # settling band, V
FINAL_TOLERANCE = 2e-3  # final value against the law, V
STEADY = 0.05e-3        # allowed drift over the tail, V
TAIL = 20e-9            # tail over which the final value must be steady, s
GUARD = 1e-9            # end of a window ahead of the next input edge, s
GLITCH = 1e-9           # shorter code windows are bits crossing their threshold apart, s
SKEW = 300e-12          # bit spacing of the settle bench's skewed steps, s
FIRST_BITS = (0, 4)     # a skewed step starts from bit 0 or from bit 4
HOLD_DELAY = 20e-9      # from PD rising or EN falling to the start of a hold window, s
CELLS = 16


class MeasureError(Exception):
    pass


def law(code, vref):
    """Word-line voltage of CODE for a reference VREF."""
    if code == 0:
        return 0.0
    return vref * (0.6875 + 0.3125 * math.log(code) / math.log(CODES))


# TRACK MODE TARGETS

# The span TOP - T1 is ln 32 times n kT/q of the replicas, 70 to 215 mV for n of 1 to 2 over -40 to 85 C. A
# span outside these wide bounds means dead or railed loops, whose taps a flat word line would match.
TRACK_SPAN = (50e-3, 250e-3)  # V
TRACK_FLOOR = 50e-3           # lowest T1, V


def track_law(code, t1, top):
    """Tap of CODE on a ladder whose code-1 node sits at T1 and whose top sits at TOP."""
    if code == 0:
        return 0.0
    return t1 + (top - t1) * math.log(code) / math.log(CODES)


def check_ends(t1, top, when):
    span = top - t1
    if t1 < TRACK_FLOOR or not TRACK_SPAN[0] <= span <= TRACK_SPAN[1]:
        raise MeasureError(f"T1 at {t1 * 1e3:.3f} mV and TOP at {top * 1e3:.3f} mV at {when * 1e9:.1f} ns: "
                           f"span {span * 1e3:.3f} mV outside {TRACK_SPAN[0] * 1e3:.0f} to "
                           f"{TRACK_SPAN[1] * 1e3:.0f} mV, or T1 below {TRACK_FLOOR * 1e3:.0f} mV")


def ladder_ends(plot, end, tail=TAIL):
    """T1 and TOP at END, steady over the TAIL before it."""
    time = vector(plot, "time")
    t1 = final_value(time, vector(plot, "v(xdut.t1)"), end, tail)
    top = final_value(time, vector(plot, "v(xdut.top)"), end, tail)
    check_ends(t1, top, end)
    return t1, top


def track_target(plot, tail=TAIL):
    """Target of a code at the end of its window, from the ladder ends that the bench saved."""
    return lambda code, end: track_law(code, *ladder_ends(plot, end, tail))


def mode_target(plot, vref, vdd):
    """The law of VREF with TRACK low throughout the run, or track_target with TRACK high throughout."""
    track = vector(plot, "v(track)") > vdd / 2
    if not track.any():
        return lambda code, end: law(code, vref)
    if track.all():
        return track_target(plot)
    raise MeasureError("TRACK changes during the run")


# CODE AND WINDOWS

def code_trace(plot, vdd, prefix="code"):
    """Integer code at every time point, from the five logic nets PREFIX0..PREFIX4."""
    code = np.zeros(len(vector(plot, "time")), dtype=int)
    for bit in range(BITS):
        code += (vector(plot, f"v({prefix}{bit})") > vdd / 2).astype(int) << bit
    return code


def crossings(time, signal, level, rising):
    """Times at which SIGNAL crosses LEVEL upward (RISING) or downward, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def code_windows(time, code):
    """(code, start, end) for each stretch of constant CODE."""
    change = np.nonzero(np.diff(code))[0]
    starts = np.concatenate(([0], change + 1))
    ends = np.concatenate((change, [len(code) - 1]))
    return [(int(code[s]), time[s], time[e]) for s, e in zip(starts, ends)]


def final_value(time, wave, end, tail=TAIL):
    """Value at END, which must be steady over the TAIL before it."""
    last = (time >= end - tail) & (time <= end)
    if np.count_nonzero(last) < 2:
        raise MeasureError(f"no samples in the last {tail * 1e9:.0f} ns before {end * 1e9:.1f} ns")
    value = float(np.interp(end, time, wave))
    if np.ptp(wave[last]) > STEADY:
        raise MeasureError(f"still moving by {np.ptp(wave[last]) * 1e3:.3f} mV over the last "
                           f"{tail * 1e9:.0f} ns before {end * 1e9:.1f} ns")
    return value


def settling_time(time, wave, start, end, target, tail=TAIL):
    """Last exit from the BAND round the final value after START, which must lie near TARGET."""
    final = final_value(time, wave, end, tail)
    if abs(final - target) > FINAL_TOLERANCE:
        raise MeasureError(f"final value {final * 1e3:.3f} mV is {abs(final - target) * 1e3:.3f} mV from "
                           f"the law's {target * 1e3:.3f} mV at {end * 1e9:.1f} ns")
    inside = (time >= start) & (time <= end)
    t, v = time[inside], wave[inside]
    outside = np.abs(v - final) > BAND
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(t):
        raise MeasureError("outside the band at the end of its window")
    # interpolate the band crossing between the last sample outside and the next one inside
    edge = final + math.copysign(BAND, v[last] - final)
    exit_time = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return exit_time - start


# BENCH FIGURES

def law_levels(plot, vdd, prefix="code", net="v(wl)"):
    """Final level of NET at every code, each visited once, with the code read from PREFIX0..PREFIX4."""
    time = vector(plot, "time")
    wave = vector(plot, net)
    level = {}
    for code, start, end in code_windows(time, code_trace(plot, vdd, prefix)):
        if end - start < 2 * TAIL:
            continue
        if code in level:
            raise MeasureError(f"code {code} visited twice")
        level[code] = final_value(time, wave, end - GUARD)
    missing = sorted(set(range(CODES)) - set(level))
    if missing:
        raise MeasureError(f"codes never held: {missing}")
    return level


def law_figures(plot, vref, vdd):
    """error_mv and min_step_mv of a run that visits every code."""
    level = law_levels(plot, vdd)
    errors = [abs(level[k] - law(k, vref)) for k in range(CODES)]
    steps = [level[k + 1] - level[k] for k in range(1, CODES - 1)]
    return {"error_mv": max(errors) * 1e3, "min_step_mv": min(steps) * 1e3}


def access_figures(points, level):
    """Exponent of the cells' current against the code, and the current per cell at codes 1 and 31, from
    one operating point per code. LEVEL holds the transient's final values, which every point must match."""
    codes = vector(points, "code")
    wl = vector(points, "level")
    current = vector(points, "current")
    if sorted(np.rint(codes).astype(int).tolist()) != list(range(CODES)):
        raise MeasureError(f"operating points at codes {codes.tolist()}, expected 0 to {CODES - 1} once each")
    by_code = {}
    for k, volts, amps in zip(np.rint(codes).astype(int), wl, current):
        # a failed operating point falls back to a transient one, which lands anywhere
        if abs(volts - level[k]) > BAND:
            raise MeasureError(f"operating point at code {k} puts WL at {volts * 1e3:.3f} mV, "
                               f"{abs(volts - level[k]) * 1e3:.3f} mV from the transient")
        by_code[int(k)] = amps / CELLS
    active = np.arange(1, CODES)
    cell = np.array([by_code[k] for k in active])
    if np.any(cell <= 0):
        raise MeasureError(f"no cell current at codes {active[cell <= 0].tolist()}")
    slope = np.polyfit(np.log(active), np.log(cell), 1)[0]
    return {"exponent": slope, "current_1_fa": cell[0] * 1e15, "current_31_fa": cell[-1] * 1e15}


def power_down_windows(time, pd, vdd):
    """(start, end) of each stretch with PD low, from its falling edge to its next rising edge or the end."""
    falls = crossings(time, pd, vdd / 2, rising=False)
    rises = crossings(time, pd, vdd / 2, rising=True)
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        windows.append((fall, later[0] - GUARD if len(later) else time[-1]))
    return windows


def wake_figures(plot, vref, vdd):
    """time_ns: worst over the codes of the wake from the falling edge of PD."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    code = code_trace(plot, vdd)
    times = {}
    for start, end in power_down_windows(time, vector(plot, "v(pd)"), vdd):
        held = code[(time >= start) & (time <= end)]
        if len(held) == 0 or np.any(held != held[0]):
            raise MeasureError(f"code changes while PD is low at {start * 1e9:.1f} ns")
        k = int(held[0])
        if k in times:
            raise MeasureError(f"code {k} woken twice")
        times[k] = settling_time(time, wave, start, end, law(k, vref))
    missing = sorted(set(range(CODES)) - set(times))
    if missing:
        raise MeasureError(f"codes never woken: {missing}")
    worst = max(times, key=times.get)
    return {"time_ns": times[worst] * 1e9, "worst_code": worst}


def stable_runs(time, code):
    """(code, start, end, via) for each stretch of constant CODE once the short windows of bits crossing
    their threshold apart are dropped. A stretch starts where the first short window before it did, and VIA
    holds the (code, length) of those short windows. A short visit away and back joins the stretches."""
    windows = code_windows(time, code)
    runs = []
    short = []
    for index, (k, start, end) in enumerate(windows):
        following = windows[index + 1][1] if index + 1 < len(windows) else time[-1]
        if end - start < GLITCH:
            short.append((k, start, following - start))
            continue
        if runs and runs[-1][0] == k:
            runs[-1] = (k, runs[-1][1], end, runs[-1][3])
        else:
            first = short[0][1] if short else start
            runs.append((k, first, end, tuple((glitch, length) for glitch, _, length in short)))
        short = []
    return runs


def skew_path(before, after, first):
    """(code, length) of each code between BEFORE and AFTER when the bits cross one SKEW apart, from bit 0 up
    (FIRST = 0) or from bit 4 down (FIRST = 4). A bit that does not change keeps its slot."""
    order = list(range(BITS)) if first == 0 else list(range(BITS - 1, -1, -1))
    slots = [slot for slot, bit in enumerate(order) if (before ^ after) >> bit & 1]
    code = before
    path = []
    for slot, following in zip(slots, slots[1:]):
        code ^= 1 << order[slot]
        path.append((code, (following - slot) * SKEW))
    return path


def bus_order(before, after, via):
    """None for a step whose bits crossed together, or the first bit of a step skewed by SKEW per bit."""
    if all(length < SKEW / 2 for _, length in via):
        return None
    for first in FIRST_BITS:
        path = skew_path(before, after, first)
        if len(path) == len(via) and all(k == code and abs(length - expected) < SKEW / 2
                                         for (k, length), (code, expected) in zip(via, path)):
            return first
    lengths = ", ".join(f"{k} for {length * 1e12:.0f} ps" for k, length in via)
    raise MeasureError(f"step {before} to {after} passes through {lengths}, neither together nor "
                       f"{SKEW * 1e12:.0f} ps apart from bit 0 or bit 4")


def bus_steps(time, code):
    """(before, after, first, leave, start, end) for each change of the stable code. FIRST is None for bits
    that crossed together, or the first bit of a skewed step. LEAVE ends the old code's window, and START
    begins the new one at the first bit that crossed."""
    runs = stable_runs(time, code)
    return [(before, after, bus_order(before, after, via), leave, start, end)
            for (before, _, leave, _), (after, start, end, via) in zip(runs, runs[1:])]


def excursion(time, wave, start, end, initial, final):
    """Furthest that WAVE strays from START to END outside the span from INITIAL to FINAL, so that the step
    itself does not count: above the higher of the two or below the lower."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return max(0.0, float(np.max(wave[inside])) - max(initial, final),
               min(initial, final) - float(np.min(wave[inside])))


STEPS = {(0, 31): "rise", (31, 0): "fall"}
CARRIES = [(0, 1), (1, 0), (7, 8), (8, 7), (15, 16), (16, 15), (23, 24), (24, 23)]
SKEWED = [(16, 15), (15, 16), (8, 7), (7, 8), (24, 23), (23, 24)]


def settle_figures(plot, vref, vdd):
    """rise_ns for 0 to 31 and fall_ns for 31 to 0, the worst settling time and excursion of the carries, and
    the same of the skewed steps, each taken from its first bit. With TRACK high, the excursions of the ladder
    ends too."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    target = mode_target(plot, vref, vdd)
    tracking = bool(np.all(vector(plot, "v(track)") > vdd / 2))
    settling = {}
    strayed = {}
    span = []
    for before, after, first, leave, start, end in bus_steps(time, code_trace(plot, vdd)):
        step = (before, after)
        if first is None and step not in STEPS and step not in CARRIES:
            continue
        if first is not None and step not in SKEWED:
            raise MeasureError(f"step {before} to {after} skewed from bit {first}, which the bench never asks for")
        key = (before, after, first)
        if key in settling:
            raise MeasureError(f"step {before} to {after}{skew_words(first)} found twice")
        if tracking:
            check_ready(plot, vdd, leave - GUARD)
        settling[key] = settling_time(time, wave, start, end - GUARD, target(after, end - GUARD))
        # the word line moves by feedthrough before the code lines cross VDD/2
        initial = final_value(time, wave, leave - GUARD)
        final = final_value(time, wave, end - GUARD)
        strayed[key] = excursion(time, wave, leave - GUARD, end - GUARD, initial, final)
        span += [leave - GUARD, end - GUARD]
    wanted = [step + (None,) for step in list(STEPS) + CARRIES]
    wanted += [step + (first,) for first in FIRST_BITS for step in SKEWED]
    for before, after, first in wanted:
        if (before, after, first) not in settling:
            raise MeasureError(f"no step from code {before} to {after}{skew_words(first)}")
    carries = [step + (None,) for step in CARRIES]
    skewed = [step + (first,) for first in FIRST_BITS for step in SKEWED]
    figures = {"rise_ns": settling[(0, 31, None)] * 1e9, "fall_ns": settling[(31, 0, None)] * 1e9,
               "carry_ns": max(settling[key] for key in carries) * 1e9,
               "carry_excursion_mv": max(strayed[key] for key in carries) * 1e3,
               "skew_ns": max(settling[key] for key in skewed) * 1e9,
               "skew_excursion_mv": max(strayed[key] for key in skewed) * 1e3}
    if tracking:
        figures.update(end_excursions(plot, min(span), max(span)))
    return figures


def skew_words(first):
    return "" if first is None else f" skewed from bit {first}"


def check_ready(plot, vdd, when):
    if np.interp(when, vector(plot, "time"), vector(plot, "v(xdut.ready)")) < vdd / 2:
        raise MeasureError(f"READY is low at {when * 1e9:.1f} ns, so the track loops were not ready")


def end_excursions(plot, start, end):
    """t1_excursion_mv and top_excursion_mv: largest distance of each ladder end from its value at END,
    from START on, either side."""
    time = vector(plot, "time")
    inside = (time >= start) & (time <= end)
    figures = {}
    for name, net in (("t1", "v(xdut.t1)"), ("top", "v(xdut.top)")):
        wave = vector(plot, net)
        final = final_value(time, wave, end)
        figures[f"{name}_excursion_mv"] = float(np.max(np.abs(wave[inside] - final))) * 1e3
    return figures


def mean_over(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2 or end <= start:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def supply_figures(plot, vref, vdd, window=1e-6):
    """active_ua before PD rises and sleep_na at the end, each averaged over WINDOW."""
    time = vector(plot, "time")
    # supplies deliver current out of their positive node, which ngspice reports as negative
    drawn = -(vector(plot, "i(vsupply)") + vector(plot, "i(vreference)"))
    rises = crossings(time, vector(plot, "v(pd)"), vdd / 2, rising=True)
    if len(rises) != 1:
        raise MeasureError(f"expected one rising edge of PD, found {len(rises)}")
    if rises[0] - window < time[0] or time[-1] - window < rises[0]:
        raise MeasureError("the run is too short for both averaging windows")
    active = mean_over(time, drawn, rises[0] - window, rises[0])
    sleep = mean_over(time, drawn, time[-1] - window, time[-1])
    return {"active_ua": active * 1e6, "sleep_na": sleep * 1e9}


def strobe_figures(plot, vref, vdd, delay=20e-9):
    """idle_mv: highest STROBE from DELAY after TEST falls to the end. STROBE must be high at that fall."""
    time = vector(plot, "time")
    strobe = vector(plot, "v(strobe)")
    falls = crossings(time, vector(plot, "v(test)"), vdd / 2, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"expected one falling edge of TEST, found {len(falls)}")
    if np.interp(falls[0], time, strobe) <= vdd / 2:
        raise MeasureError(f"STROBE is not high when TEST falls at {falls[0] * 1e9:.1f} ns")
    after = time >= falls[0] + delay
    if np.count_nonzero(after) < 2:
        raise MeasureError("the run ends too soon after TEST falls")
    return {"idle_mv": float(np.max(strobe[after])) * 1e3}


def hold_windows(time, control, vdd, asserted_high, name):
    """(start, end) from HOLD_DELAY after each assertion of CONTROL to its release."""
    rises = crossings(time, control, vdd / 2, rising=True)
    falls = crossings(time, control, vdd / 2, rising=False)
    asserts, releases = (rises, falls) if asserted_high else (falls, rises)
    if len(asserts) == 0:
        raise MeasureError(f"{name} is never asserted")
    windows = []
    for edge in asserts:
        later = releases[releases > edge]
        if len(later) == 0:
            raise MeasureError(f"{name} is never released after {edge * 1e9:.1f} ns")
        if later[0] <= edge + HOLD_DELAY:
            raise MeasureError(f"{name} is released within {HOLD_DELAY * 1e9:.0f} ns at {edge * 1e9:.1f} ns")
        windows.append((edge + HOLD_DELAY, later[0]))
    return windows


def hold_figures(plot, vref, vdd):
    """pd_mv and en_mv: highest |WL| while PD is high and while EN is low, at a code other than 0."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    code = code_trace(plot, vdd)
    pd = vector(plot, "v(pd)")
    en = vector(plot, "v(en)")
    cases = {"pd_mv": (pd, True, "PD", en < vdd / 2, "EN is low"),
             "en_mv": (en, False, "EN", pd > vdd / 2, "PD is high")}
    figures = {}
    for figure, (control, asserted_high, name, other, other_name) in cases.items():
        worst = 0.0
        for start, end in hold_windows(time, control, vdd, asserted_high, name):
            inside = (time >= start) & (time <= end)
            if np.count_nonzero(inside) < 2:
                raise MeasureError(f"no samples in the {name} window at {start * 1e9:.1f} ns")
            if np.any(code[inside] == 0):
                raise MeasureError(f"code 0 in the {name} window at {start * 1e9:.1f} ns, which proves nothing")
            if np.any(other[inside]):
                raise MeasureError(f"{other_name} in the {name} window at {start * 1e9:.1f} ns")
            worst = max(worst, float(np.max(np.abs(wave[inside]))))
        figures[figure] = worst * 1e3
    return figures


STROBE_CLOCK = 12  # rising clock edges from the reset release to the first strobe
DWELL = 16         # rising clock edges from the reset release to the first code change


def clock_interval(edges, when):
    """Number of rising clock EDGES at or before WHEN."""
    return int(np.count_nonzero(edges <= when))


def header_figures(plot, vref, vdd):
    """sequence_errors: first strobe and first code change on the wrong clock, or a code other than 0 and
    then 1; vddt_min_v and droop_mv: lowest VDDT and largest drop below VDD from the reset release to the end."""
    time = vector(plot, "time")
    code = code_trace(plot, vdd, prefix="tcode")
    strobe = vector(plot, "v(strobe)")
    clock = vector(plot, "v(tclk)")
    releases = crossings(time, vector(plot, "v(rst_n)"), vdd / 2, rising=True)
    if len(releases) != 1:
        raise MeasureError(f"expected one release of RST_N, found {len(releases)}")
    release = releases[0]
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > release]
    if len(edges) < DWELL + 1:
        raise MeasureError(f"only {len(edges)} clock edges after the reset release, {DWELL + 1} needed")

    errors = 0
    strobe_rises = crossings(time, strobe, vdd / 2, rising=True)
    strobe_rises = strobe_rises[strobe_rises > release]
    if len(strobe_rises) == 0 or clock_interval(edges, strobe_rises[0]) != STROBE_CLOCK:
        errors += 1
    after = time > release
    changes = np.nonzero(np.diff(code[after]))[0]
    if len(changes) == 0:
        errors += 1
    else:
        first = time[after][changes[0] + 1]
        if clock_interval(edges, first) != DWELL:
            errors += 1
        if code[after][0] != 0 or code[after][changes[0] + 1] != 1:
            errors += 1

    window = time >= release
    supply = vector(plot, "v(vdd)")
    rail = vector(plot, "v(vddt)")
    droop = float(np.max(supply[window] - rail[window]))
    return {"sequence_errors": errors, "vddt_min_v": float(np.min(rail[window])), "droop_mv": droop * 1e3}


def core_figures(plot, vref, vdd):
    """error_mv at the tree output with the codes on the select lines, and footer_pct, the highest BOT
    level as a share of VREF."""
    level = law_levels(plot, vdd, prefix="s")
    bottom = law_levels(plot, vdd, prefix="s", net="v(xcore.bot)")
    errors = [abs(level[k] - law(k, vref)) for k in range(CODES)]
    return {"error_mv": max(errors) * 1e3, "footer_pct": max(bottom.values()) / vref * 100}


BENCHES = {"law": law_figures, "wake": wake_figures, "settle": settle_figures, "supply": supply_figures,
           "strobe": strobe_figures, "hold": hold_figures, "core": core_figures, "header": header_figures}


# the law bench writes its operating points to a second raw file
RAW_FILES = {"law": ["law", "law_op"]}


def measure(bench, paths, vref, vdd):
    plot = read_raw(paths[0])
    figures = BENCHES[bench](plot, vref, vdd)
    if bench == "law":
        figures.update(access_figures(read_raw(paths[1]), law_levels(plot, vdd)))
    return figures


def main(argv, benches=None, raw_files=None, measure_bench=None):
    """Print the figures of the bench named in ARGV from its raw files. scripts/measure_track.py passes its
    own BENCHES, RAW_FILES and measure."""
    benches = BENCHES if benches is None else benches
    raw_files = RAW_FILES if raw_files is None else raw_files
    measure_bench = measure if measure_bench is None else measure_bench
    if len(argv) < 2 or argv[1] not in benches or len(argv) > 2 + len(raw_files.get(argv[1], [argv[1]])):
        print(f"usage: {argv[0]} {{{'|'.join(benches)}}} [RAWFILE ...]", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        names = raw_files.get(bench, [bench])
        folder = os.path.dirname(argv[2]) if len(argv) > 2 else os.environ["SIGNOFF_DIR"]
        paths = argv[2:] + [os.path.join(folder, f"{name}.raw") for name in names[len(argv) - 2:]]
        figures = measure_bench(bench, paths, vref, vdd)
    except KeyError as error:
        print(f"{bench}: environment variable {error} is not set", file=sys.stderr)
        return 1
    except (RawError, MeasureError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
