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
HOLD_DELAY = 20e-9      # from PD rising or EN falling to the start of a hold window, s
CELLS = 16


class MeasureError(Exception):
    pass


def law(code, vref):
    """Word-line voltage of CODE for a reference VREF."""
    if code == 0:
        return 0.0
    return vref * (0.6875 + 0.3125 * math.log(code) / math.log(CODES))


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


def final_value(time, wave, end):
    """Value at END, which must be steady over the TAIL before it."""
    tail = (time >= end - TAIL) & (time <= end)
    if np.count_nonzero(tail) < 2:
        raise MeasureError(f"no samples in the last {TAIL * 1e9:.0f} ns before {end * 1e9:.1f} ns")
    value = float(np.interp(end, time, wave))
    if np.ptp(wave[tail]) > STEADY:
        raise MeasureError(f"still moving by {np.ptp(wave[tail]) * 1e3:.3f} mV over the last "
                           f"{TAIL * 1e9:.0f} ns before {end * 1e9:.1f} ns")
    return value


def settling_time(time, wave, start, end, target):
    """Last exit from the BAND round the final value after START, which must lie near TARGET."""
    final = final_value(time, wave, end)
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


def stable_windows(time, code):
    """code_windows without the glitches of bits that cross their threshold a few ps apart. The window
    after a glitch starts where the glitch did."""
    windows = []
    pending = None
    for k, start, end in code_windows(time, code):
        if end - start < GLITCH:
            pending = start if pending is None else pending
            continue
        if windows and windows[-1][0] == k:
            windows[-1] = (k, windows[-1][1], end)
        else:
            windows.append((k, start if pending is None else pending, end))
        pending = None
    return windows


def overshoot(time, wave, start, end, final):
    """Highest excursion above FINAL after the word line first crosses it, or 0 if it never does."""
    inside = (time >= start) & (time <= end)
    offset = wave[inside] - final
    crossed = np.sign(offset) != np.sign(offset[0])
    if not crossed.any():
        return 0.0
    return max(0.0, float(np.max(offset[np.argmax(crossed):])))


STEPS = {(0, 31): "rise", (31, 0): "fall"}
CARRIES = [(0, 1), (1, 0), (7, 8), (8, 7), (15, 16), (16, 15), (23, 24), (24, 23)]


def settle_figures(plot, vref, vdd):
    """rise_ns for 0 to 31, fall_ns for 31 to 0, and the worst settling time and overshoot of the carries."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    windows = stable_windows(time, code_trace(plot, vdd))
    settling = {}
    excursion = {}
    for (before, _, previous), (after, start, end) in zip(windows, windows[1:]):
        step = (before, after)
        if step not in STEPS and step not in CARRIES:
            continue
        if step in settling:
            raise MeasureError(f"step {before} to {after} found twice")
        settling[step] = settling_time(time, wave, start, end - GUARD, law(after, vref))
        # the word line moves by feedthrough before the code lines cross VDD/2
        final = final_value(time, wave, end - GUARD)
        excursion[step] = overshoot(time, wave, previous - GUARD, end - GUARD, final)
    for step in list(STEPS) + CARRIES:
        if step not in settling:
            raise MeasureError(f"no step from code {step[0]} to {step[1]}")
    return {"rise_ns": settling[(0, 31)] * 1e9, "fall_ns": settling[(31, 0)] * 1e9,
            "carry_ns": max(settling[step] for step in CARRIES) * 1e9,
            "carry_overshoot_mv": max(excursion[step] for step in CARRIES) * 1e3}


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
    """idle_mv: highest STROBE from DELAY after TEST falls to the end, once the strobe was seen high."""
    time = vector(plot, "time")
    strobe = vector(plot, "v(strobe)")
    falls = crossings(time, vector(plot, "v(test)"), vdd / 2, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"expected one falling edge of TEST, found {len(falls)}")
    if not np.any(strobe[time < falls[0]] > vdd / 2):
        raise MeasureError("the strobe was never high before TEST fell")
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


# TRACK MODE

TRACK_CODES = range(1, CODES)
TAP_TOLERANCE = 2e-3  # word line against the tap interpolated between T1 and TOP, V
# I(1) at tt from a single `signoff sim signoff/denlog.toml track --corner tt --samples 0` run on the schematic
# track block with the extracted core
UNIT_CURRENT_TT = 9.8912e-11


def track_figures(plot, vref, vdd):
    """prop_pct, the worst |I(k)/(k*I(1)) - 1| over codes 1 to 31 in percent, and unit_ratio, I(1) against
    its value at tt, from one operating point per code. Every point must have READY high and the word line
    on the tap that the ladder makes between T1 and TOP."""
    codes = np.rint(vector(plot, "code")).astype(int)
    if sorted(codes.tolist()) != list(TRACK_CODES):
        raise MeasureError(f"operating points at codes {codes.tolist()}, expected 1 to {CODES - 1} once each")
    current = {}
    for index, k in enumerate(codes):
        level, bottom, top = (float(vector(plot, name)[index]) for name in ("level", "bottom", "top"))
        # a failed operating point falls back to a transient one, which lands anywhere
        if vector(plot, "ready")[index] < vdd / 2:
            raise MeasureError(f"READY is low at code {k}")
        if top <= bottom:
            raise MeasureError(f"TOP at {top * 1e3:.3f} mV is not above T1 at {bottom * 1e3:.3f} mV at code {k}")
        tap = bottom + (top - bottom) * math.log(k) / math.log(CODES)
        if abs(level - tap) > TAP_TOLERANCE:
            raise MeasureError(f"WL at {level * 1e3:.3f} mV is {abs(level - tap) * 1e3:.3f} mV from the tap "
                               f"at code {k}")
        current[int(k)] = float(vector(plot, "current")[index])
    if any(current[k] <= 0 for k in TRACK_CODES):
        raise MeasureError(f"no cell current at codes {[k for k in TRACK_CODES if current[k] <= 0]}")
    errors = [abs(current[k] / (k * current[1]) - 1) for k in TRACK_CODES]
    return {"prop_pct": max(errors) * 100, "unit_ratio": current[1] / UNIT_CURRENT_TT}


BENCHES = {"law": law_figures, "wake": wake_figures, "settle": settle_figures, "supply": supply_figures,
           "strobe": strobe_figures, "hold": hold_figures, "core": core_figures,
           "header": header_figures,
           "track": track_figures}


# the law bench writes its operating points to a second raw file, and the track bench has only those
RAW_FILES = {"law": ["law", "law_op"], "track": ["track_op"]}


def measure(bench, paths, vref, vdd):
    plot = read_raw(paths[0])
    figures = BENCHES[bench](plot, vref, vdd)
    if bench == "law":
        figures.update(access_figures(read_raw(paths[1]), law_levels(plot, vdd)))
    return figures


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES or len(argv) > 2 + len(RAW_FILES.get(argv[1], [argv[1]])):
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}}} [RAWFILE], or law [RAWFILE [OPFILE]]", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        names = RAW_FILES.get(bench, [bench])
        folder = os.path.dirname(argv[2]) if len(argv) > 2 else os.environ["SIGNOFF_DIR"]
        paths = argv[2:] + [os.path.join(folder, f"{name}.raw") for name in names[len(argv) - 2:]]
        figures = measure(bench, paths, vref, vdd)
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
