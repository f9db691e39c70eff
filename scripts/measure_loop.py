#!/usr/bin/env python3

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import FINAL_TOLERANCE, GUARD, MeasureError, check_ends, crossings, final_value, track_law  # noqa: E402
from ngraw import vector  # noqa: E402

# LOOP GAIN

LOOP_CODES = (1, 31)
LOOP_TESTS = (0, 1)
LOOP_POINTS = [f"code{code}_test{test}" for code in LOOP_CODES for test in LOOP_TESTS]
# each break: the node that the loop drives through it, then the node that drives it
LOOP_BREAKS = {"t1": ("t1", "t1_force"), "top": ("top", "top_force"),
               "buffera": ("t1_gate", "t1_force"), "bufferb": ("top_gate", "top_force")}
SLOW_BREAKS = ("t1", "top")
BUFFER_BREAKS = ("buffera", "bufferb")
LOOP_CASES = [f"{name}_{point}" for name in LOOP_BREAKS for point in LOOP_POINTS]
STEP_BAND = 0.1         # settling band of the reference step, as a share of the step
STEP_LEAST = 0.2e-3     # smallest response of a ladder end to the reference step, V
STEP_TAIL = 5e-6        # tail over which the response must be steady, s
SUPPLY_POINTS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
SUPPLY_BAND = (10.0, 1e7)  # Hz


def loop_gain(voltage_run, current_run, name):
    """Frequency and loop gain of the loop broken at NAME of LOOP_BREAKS, by Tian's method: a voltage run
    with 1 V across vbreakNAME (plus on the driven node, minus on the driving one) and a current run with 1 A
    into the driven node. The loop gain is positive at low frequency for negative feedback."""
    driven, driving = LOOP_BREAKS[name]
    frequency = vector(voltage_run, "frequency")
    if not np.array_equal(frequency, vector(current_run, "frequency")):
        raise MeasureError(f"the two runs of loop {name} differ in frequency")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"frequencies of loop {name} do not rise from above 0")
    forward = vector(voltage_run, f"v({driven})")
    back = vector(voltage_run, f"v({driving})")
    into_force = vector(current_run, f"i(vbreak{name})")
    if np.any(forward == 0) or np.any(into_force == 1):
        raise MeasureError(f"loop {name} has a degenerate injection")
    voltage_gain = -back / forward
    current_gain = into_force / (1 - into_force)
    return frequency, (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def unity_crossings(frequency, gain):
    """Index below each unity crossing of |GAIN|, the crossing frequency and the share of the way to the next
    point, interpolating log|T| in log f."""
    magnitude = np.abs(gain)
    above = magnitude > 1
    index = np.nonzero(above[:-1] != above[1:])[0]
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    share = -np.log(magnitude[index]) / (np.log(magnitude[index + 1]) - np.log(magnitude[index]))
    return index, np.exp(low + share * (high - low)), share


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing of |GAIN| (degrees) and the lowest unity-gain frequency.
    The phase is unwrapped from the lowest frequency, where the loop must have gain and negative feedback."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity")
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not negative feedback")
    index, unity, share = unity_crossings(frequency, gain)
    if len(index) == 0:
        raise MeasureError(f"loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    margins = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return float(np.min(margins)), float(unity[0])


def buffer_margin(frequency, gain):
    """Worst phase margin (degrees) over the crossings where |GAIN| falls through unity, and the lowest of
    them. A buffer broken at its feedback gate has its DC taken away by the closed slow loop, so its gain
    rises through unity first; above that it is an integrator with further poles, so each phase is read as a
    lag of 0 to 360 degrees."""
    magnitude = np.abs(gain)
    if np.max(magnitude) <= 1:
        raise MeasureError(f"buffer loop gain peaks at {np.max(magnitude):.3g}, below unity")
    if magnitude[-1] > 1:
        raise MeasureError(f"buffer loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    index, unity, share = unity_crossings(frequency, gain)
    falling = magnitude[index] > 1
    phase = np.degrees(np.unwrap(np.angle(gain)))
    lag = np.mod(-(phase[index] + share * (phase[index + 1] - phase[index])), 360)
    return float(np.min(180 - lag[falling])), float(np.min(unity[falling]))


def check_loop_point(point, code, vdd, name):
    """The operating point of a loop case must be the working track mode at CODE."""
    ready, wave = float(vector(point, "v(ready)")[0]), float(vector(point, "v(wl)")[0])
    t1, top = float(vector(point, "v(t1)")[0]), float(vector(point, "v(top)")[0])
    if ready < vdd / 2:
        raise MeasureError(f"{name}: READY at {ready:.3f} V in the operating point")
    check_ends(t1, top, 0.0)
    if abs(wave - track_law(code, t1, top)) > FINAL_TOLERANCE:
        raise MeasureError(f"{name}: WL at {wave * 1e3:.3f} mV in the operating point, "
                           f"{abs(wave - track_law(code, t1, top)) * 1e3:.3f} mV from its tap")


def supply_figures(plot):
    """|WL/VDD| at each of SUPPLY_POINTS and the worst over SUPPLY_BAND, from an AC run with VDD as the
    source."""
    frequency = vector(plot, "frequency")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies of the supply run do not rise")
    if frequency[0] > SUPPLY_BAND[0] * 1.001 or frequency[-1] < SUPPLY_BAND[1] / 1.001:
        raise MeasureError(f"the supply run covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not "
                           f"{SUPPLY_BAND[0]:.3g} to {SUPPLY_BAND[1]:.3g} Hz")
    supply = vector(plot, "v(vdd)")
    if np.any(np.abs(supply) == 0):
        raise MeasureError("the supply run has no VDD source")
    ratio = np.abs(vector(plot, "v(wl)") / supply)
    inside = (frequency >= SUPPLY_BAND[0] / 1.001) & (frequency <= SUPPLY_BAND[1] * 1.001)
    figures = {f"supply_{name}": float(np.interp(np.log(at), np.log(frequency), ratio))
               for name, at in SUPPLY_POINTS.items()}
    figures["supply_worst"] = float(np.max(ratio[inside]))
    return figures


def last_exit(time, wave, final, band):
    """Time of the last sample outside FINAL +- BAND, or TIME[0] if none."""
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] + 1 >= len(time):
        raise MeasureError("outside the band at the end of the run")
    return float(time[outside[-1] + 1])


def step_figures(plot):
    """Response of T1 and TOP to the step of VREF: size (mV), overshoot beyond the final value as a share
    of the step (%), and settling to STEP_BAND of the step (us)."""
    time = vector(plot, "time")
    reference = vector(plot, "v(vref)")
    middle = (reference[0] + reference[-1]) / 2
    steps = np.concatenate((crossings(time, reference, middle, rising=True),
                            crossings(time, reference, middle, rising=False)))
    if len(steps) != 1:
        raise MeasureError(f"expected one step of VREF, found {len(steps)}")
    step = float(steps[0])
    figures = {}
    for name in SLOW_BREAKS:
        wave = vector(plot, f"v({name})")
        before = time <= step - GUARD
        if np.count_nonzero(before) < 2:
            raise MeasureError("no samples before the step of VREF")
        initial = float(wave[before][-1])
        final = final_value(time, wave, time[-1], STEP_TAIL)
        size = final - initial
        if abs(size) < STEP_LEAST:
            raise MeasureError(f"{name.upper()} moves by {size * 1e3:.3f} mV on the step of VREF")
        after = time >= step
        beyond = np.max((wave[after] - final) * np.sign(size))
        settled = last_exit(time[after], wave[after], final, STEP_BAND * abs(size))
        figures[f"step_{name}_mv"] = size * 1e3
        figures[f"step_{name}_overshoot_pct"] = max(0.0, float(beyond)) / abs(size) * 100
        figures[f"step_{name}_settle_us"] = (settled - step) * 1e6
    return figures


def loop_figures(plots, vref, vdd):
    """margin_deg and unity_mhz, the worst phase margin and lowest unity-gain frequency of the slow loops, and
    buffer_margin_deg and buffer_unity_mhz of the buffers, over every operating point, with each case's own,
    the word line against VDD and the response to the step of VREF."""
    figures = {}
    for point in LOOP_POINTS:
        code = int(point.split("_")[0][len("code"):])
        check_loop_point(plots[f"loop_{point}_op"], code, vdd, point)
    for case in LOOP_CASES:
        name = case.split("_")[0]
        frequency, gain = loop_gain(plots[f"loop_{case}_v"], plots[f"loop_{case}_i"], name)
        margin, unity = (phase_margin if name in SLOW_BREAKS else buffer_margin)(frequency, gain)
        figures[f"{case}_margin_deg"] = margin
        figures[f"{case}_unity_mhz"] = unity * 1e-6
    worst = {}
    for prefix, names in (("", SLOW_BREAKS), ("buffer_", BUFFER_BREAKS)):
        cases = [case for case in LOOP_CASES if case.split("_")[0] in names]
        worst[f"{prefix}margin_deg"] = min(figures[f"{case}_margin_deg"] for case in cases)
        worst[f"{prefix}unity_mhz"] = min(figures[f"{case}_unity_mhz"] for case in cases)
    worst.update(figures)
    worst.update(supply_figures(plots["loop_supply"]))
    worst.update(step_figures(plots["loop_step"]))
    return worst
