#!/usr/bin/env python3
"""Figures of the law, wake, settle, supply and strobe benches, read from their ngspice raw files.

Usage: measure.py BENCH [RAWFILE]. Without RAWFILE it reads $SIGNOFF_DIR/BENCH.raw, with vref and vdd from
$SIGNOFF_VREF and $SIGNOFF_VDD. Prints 'name = value' lines, or an error and exit status 1 with no figure.
"""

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

def law_figures(plot, vref, vdd):
    """error_mv, min_step_mv and exponent of a run that visits every code."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    drain = vector(plot, "i(vdrain)")
    level = {}
    current = {}
    for code, start, end in code_windows(time, code_trace(plot, vdd)):
        if end - start < 2 * TAIL:
            continue
        value = final_value(time, wave, end - GUARD)
        if code in level:
            raise MeasureError(f"code {code} visited twice")
        level[code] = value
        current[code] = abs(float(np.interp(end - GUARD, time, drain)))
    missing = sorted(set(range(CODES)) - set(level))
    if missing:
        raise MeasureError(f"codes never held: {missing}")

    errors = [abs(level[k] - law(k, vref)) for k in range(CODES)]
    steps = [level[k + 1] - level[k] for k in range(1, CODES - 1)]
    codes = np.arange(1, CODES)
    slope = np.polyfit(np.log(codes), np.log([current[k] for k in codes]), 1)[0]
    return {"error_mv": max(errors) * 1e3, "min_step_mv": min(steps) * 1e3, "exponent": slope}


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


def settle_figures(plot, vref, vdd):
    """rise_ns for the step 0 to 31 and fall_ns for 31 to 0."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    windows = code_windows(time, code_trace(plot, vdd))
    found = {}
    for (before, _, _), (after, start, end) in zip(windows, windows[1:]):
        step = {(0, 31): "rise_ns", (31, 0): "fall_ns"}.get((before, after))
        if step is None:
            continue
        if step in found:
            raise MeasureError(f"step {before} to {after} found twice")
        found[step] = settling_time(time, wave, start, end - GUARD, law(after, vref)) * 1e9
    for step in ("rise_ns", "fall_ns"):
        if step not in found:
            raise MeasureError(f"no {step[:-3]} step between codes 0 and 31")
    return found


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


BENCHES = {"law": law_figures, "wake": wake_figures, "settle": settle_figures, "supply": supply_figures,
           "strobe": strobe_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}}} [RAWFILE]", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        path = argv[2] if len(argv) == 3 else os.path.join(os.environ["SIGNOFF_DIR"], f"{bench}.raw")
        figures = BENCHES[bench](read_raw(path), vref, vdd)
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
