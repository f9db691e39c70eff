#!/usr/bin/env python3

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import (CODES, FINAL_TOLERANCE, GUARD, HOLD_DELAY, STEADY, TAIL, TRACK_FLOOR,  # noqa: E402
                     TRACK_SPAN, MeasureError, code_trace, crossings, ladder_ends, settling_time, track_law,
                     track_target)
from ngraw import read_raw, vector  # noqa: E402
import ladder_solve  # noqa: E402
import testmode  # noqa: E402
from measure_loop import LOOP_CASES, LOOP_POINTS, loop_figures  # noqa: E402


# TRACK MODE

TRACK_CODES = range(1, CODES)
TAP_TOLERANCE = 2e-3  # word line against the tap interpolated between T1 and TOP, V
TRACK_BLOCK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "denlog_track.sp")


# UNIT CURRENT LAW

def block_devices(path):
    """Instances of the subcircuit in PATH as name -> (nodes, model, parameters), continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    devices = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        fields = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    parameters[key.lower()] = float(value)
                except ValueError as error:
                    raise MeasureError(f"{words[0]}: {word} is not a number") from error
        devices[words[0].lower()] = ([node.upper() for node in fields[:-1]], fields[-1], parameters)
    return devices


def resistor_chain(devices, start, end, prefix):
    """Resistance at tt and 27 C of the res_high_po string PREFIX0, PREFIX1 and so on from START to END,
    every piece in series and used once."""
    pieces = {name: device for name, device in devices.items() if re.fullmatch(prefix + r"\d+", name)}
    total, node = 0.0, start
    while node != end:
        step = [name for name, (nodes, _, _) in pieces.items() if nodes[0] == node]
        if len(step) != 1:
            raise MeasureError(f"{len(step)} resistors of {prefix} leave {node}, expected one")
        nodes, model, parameters = pieces.pop(step[0])
        if not model.startswith("sky130_fd_pr__res_high_po_") or "l" not in parameters:
            raise MeasureError(f"{step[0]} is {model}, not a res_high_po of fixed width with its length")
        width = float(model.rsplit("_", 1)[1].replace("p", "."))
        setting = ladder_solve.CORNERS["tt"]
        total += ladder_solve.resistance(parameters["l"], w=width, process=setting["process"], res=setting["res"],
                                         temp=setting["temp"])
        node = nodes[1]
    if pieces:
        raise MeasureError(f"{sorted(pieces)} are not in the string from {start} to {end}")
    return total


def units(devices, name):
    """Number of units of kit device NAME, from m, which must equal mult."""
    if name not in devices:
        raise MeasureError(f"{name} is missing from the track block")
    parameters = devices[name][2]
    count = parameters.get("m", 1.0)
    if count != parameters.get("mult", 1.0) or count < 1 or count != round(count):
        raise MeasureError(f"{name} has m={count:g} and mult={parameters.get('mult', 1.0):g}")
    return int(count)


def unit_current_tt(path=None):
    """The unit current at tt from the block's law: VREF/RU through the master, shared over the master's
    units, times replica A's mirror units, shared over replica A's count."""
    devices = block_devices(TRACK_BLOCK if path is None else path)
    master, mirror = (units(devices, name) for name in ("xmaster", "xpa"))
    count = units(devices, "xra")
    shapes = {name: (devices[name][2].get("w"), devices[name][2].get("l"), devices[name][1])
              for name in ("xmaster", "xpa")}
    if shapes["xmaster"] != shapes["xpa"]:
        raise MeasureError(f"the master's unit {shapes['xmaster']} differs from replica A's {shapes['xpa']}")
    master_drain = devices["xmaster"][0][0]
    resistance = resistor_chain(devices, master_drain, "VSS", "xru")
    return ladder_solve.CORNERS["tt"]["vref"] / resistance * mirror / master / count


def track_figures(plot, vref, vdd, unit=None):
    """prop_pct, the worst |I(k)/(k*I(1)) - 1| over codes 1 to 31 in percent, and unit_ratio, I(1) against
    UNIT (by default the unit current at tt from the block's law), from one operating point per code. Every
    point must have READY high and the word line on the tap that the ladder makes between T1 and TOP."""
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
    unit = unit_current_tt() if unit is None else unit
    return {"prop_pct": max(errors) * 100, "unit_ratio": current[1] / unit}

# TRACK WAKE AND START-UP

TRACK_WAKE_CODES = (1, 31)  # the codes that bound every other, see the bench
READY_START = 0.1       # share of VDD at which READY starts to rise
# The loops settle over hundreds of ns, so a final value must be steady over a longer tail than in normal mode.
TRACK_TAIL = 500e-9     # s


def edges(time, wave, vdd):
    """Rising and falling crossings of VDD/2, merged in time order."""
    return np.sort(np.concatenate((crossings(time, wave, vdd / 2, rising=True),
                                   crossings(time, wave, vdd / 2, rising=False))))


def first_rise(time, wave, level, start, end, name):
    """First rising crossing of LEVEL by WAVE between START and END; WAVE must be below LEVEL at START."""
    if np.interp(start, time, wave) > level:
        raise MeasureError(f"{name} is already high at {start * 1e9:.1f} ns")
    rises = crossings(time, wave, level, rising=True)
    rises = rises[(rises > start) & (rises <= end)]
    if len(rises) == 0:
        raise MeasureError(f"{name} never rises between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(rises[0])


def track_wake_figures(plot, vref, vdd):
    """time_ns: worst wake over the codes, from PD falling with TRACK high (pd_time_ns) and from TRACK rising
    with PD low (track_time_ns); early_mv: highest |WL| before READY rises; ready_ns: latest READY."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    pd = vector(plot, "v(pd)")
    track = vector(plot, "v(track)")
    ready = vector(plot, "v(xdut.ready)")
    code = code_trace(plot, vdd)
    controls = np.sort(np.concatenate((edges(time, pd, vdd), edges(time, track, vdd))))
    wakes = [(edge, "pd") for edge in crossings(time, pd, vdd / 2, rising=False)]
    wakes += [(edge, "track") for edge in crossings(time, track, vdd / 2, rising=True)]
    target = track_target(plot, TRACK_TAIL)
    times = {"pd": {}, "track": {}}
    early = 0.0
    latest = 0.0
    for edge, kind in sorted(wakes):
        later = controls[controls > edge]
        end = later[0] - GUARD if len(later) else time[-1]
        inside = (time >= edge) & (time <= end)
        held = code[inside]
        if len(held) == 0 or np.any(held != held[0]):
            raise MeasureError(f"code changes in the wake from {kind.upper()} at {edge * 1e9:.1f} ns")
        if kind == "pd" and np.any(track[inside] < vdd / 2):
            raise MeasureError(f"TRACK is low in the wake from PD at {edge * 1e9:.1f} ns")
        if kind == "track" and np.any(pd[inside] > vdd / 2):
            raise MeasureError(f"PD is high in the wake from TRACK at {edge * 1e9:.1f} ns")
        k = int(held[0])
        if k not in TRACK_WAKE_CODES:
            raise MeasureError(f"code {k} woken from {kind.upper()}, expected codes {list(TRACK_WAKE_CODES)}")
        if k in times[kind]:
            raise MeasureError(f"code {k} woken twice from {kind.upper()}")
        latest = max(latest, first_rise(time, ready, vdd / 2, edge, end, "READY") - edge)
        # the decode may release WL before a slow READY edge reaches VDD/2, so the hold ends where READY starts
        rise = first_rise(time, ready, READY_START * vdd, edge, end, "READY")
        # The pull-down needs a few ns to take WL down from its normal-mode level once TRACK rises. A READY
        # within that time leaves no hold to judge, and the wake time covers what WL does next.
        start = edge + (HOLD_DELAY if kind == "track" else 0.0)
        before = (time >= start) & (time <= rise)
        if np.any(before):
            early = max(early, float(np.max(np.abs(wave[before]))))
        times[kind][k] = settling_time(time, wave, edge, end, target(k, end), TRACK_TAIL)
    for kind, found in times.items():
        missing = sorted(set(TRACK_WAKE_CODES) - set(found))
        if missing:
            raise MeasureError(f"codes never woken from {kind.upper()}: {missing}")
    figures = {}
    for kind, found in times.items():
        worst = max(found, key=found.get)
        figures[f"{kind}_time_ns"] = found[worst] * 1e9
        figures[f"{kind}_worst_code"] = worst
    figures["time_ns"] = max(figures["pd_time_ns"], figures["track_time_ns"])
    figures["early_mv"] = early * 1e3
    figures["ready_ns"] = latest * 1e9
    return figures


def startup_figures(plot, vref, vdd):
    """failed: 0 if READY rises and stays high and WL settles on its tap by the end of a run that ramps VDD
    from 0, else 1; ready_us: READY's last rise, from the start of the ramp."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    ready = vector(plot, "v(xdut.ready)")
    supply = vector(plot, "v(vdd)")
    if supply[0] > 0.05 * vdd or np.max(supply) < 0.99 * vdd:
        raise MeasureError(f"VDD runs from {supply[0]:.3f} V to {np.max(supply):.3f} V, not from 0 to {vdd} V")
    held = code_trace(plot, vdd)[time > time[-1] - TAIL]
    if len(held) < 2 or np.any(held != held[0]):
        raise MeasureError("the code is not held over the end of the run")
    rises = crossings(time, ready, vdd / 2, rising=True)
    figures = {"failed": 1, "ready_us": float(rises[-1]) * 1e6 if len(rises) else -1.0}
    if len(rises) == 0 or ready[-1] < vdd / 2:
        return figures
    tail = time >= time[-1] - TRACK_TAIL
    ends = [vector(plot, net)[tail] for net in ("v(wl)", "v(xdut.t1)", "v(xdut.top)")]
    if any(np.ptp(wave_tail) > STEADY for wave_tail in ends):
        return figures
    t1, top = (float(end[-1]) for end in ends[1:])
    span = top - t1
    if t1 < TRACK_FLOOR or not TRACK_SPAN[0] <= span <= TRACK_SPAN[1]:
        return figures
    if abs(wave[-1] - track_law(int(held[0]), t1, top)) > FINAL_TOLERANCE:
        return figures
    figures["failed"] = 0
    return figures


# TRACK TEST MODE

TRACK_TEST_CODES = range(4)


def track_test_figures(plot, vref, vdd):
    """error_mv: worst |TBUS - tap| at the strobes of codes 0 to 3 after TEST rises, with the tap taken between
    the T1 and TOP that the locked loops hold over the tail before TEST rises; worst_code and level_mv where
    it was found."""
    time = vector(plot, "time")
    test = vector(plot, "v(test)")
    tbus = vector(plot, "v(tbus)")
    test_edges = testmode.rising_edges(time, test, vdd)
    if len(test_edges) != 1:
        raise MeasureError(f"TEST rises {len(test_edges)} times, expected once")
    test_on = test_edges[0]
    if np.any(test[time > test_on] < vdd / 2):
        raise MeasureError("TEST falls during the run")
    if np.any(vector(plot, "v(xdut.ready)")[time < test_on] < vdd / 2):
        raise MeasureError("READY is low before TEST rises")
    t1, top = ladder_ends(plot, test_on - GUARD, TRACK_TAIL)
    strobes = [edge for edge in testmode.rising_edges(time, vector(plot, "v(strobe)"), vdd) if edge > test_on]
    if len(strobes) != len(TRACK_TEST_CODES):
        raise MeasureError(f"{len(strobes)} rising strobe edges after TEST rose, expected {len(TRACK_TEST_CODES)}")
    errors = []
    for expected, instant in zip(TRACK_TEST_CODES, strobes):
        code = testmode.code_at(plot, instant, vdd)
        if code != expected:
            raise MeasureError(f"strobe {expected} found TCODE at {code}")
        level = float(np.interp(instant, time, tbus))
        errors.append((abs(level - track_law(code, t1, top)), code, level))
    error, code, level = max(errors)
    return {"error_mv": error * 1e3, "worst_code": code, "level_mv": level * 1e3}


BENCHES = {"track": track_figures, "track_wake": track_wake_figures, "startup": startup_figures,
           "track_test": track_test_figures, "loop": loop_figures}


# the track bench writes operating points only, and the loop bench an operating point for each code and TEST
# level, two runs a case, the supply run and its step
RAW_FILES = {"track": ["track_op"],
             "loop": [f"loop_{point}_op" for point in LOOP_POINTS]
             + [f"loop_{case}_{run}" for case in LOOP_CASES for run in ("v", "i")] + ["loop_supply", "loop_step"]}


def measure_bench(bench, paths, vref, vdd):
    if bench == "loop":
        plots = {name: read_raw(path) for name, path in zip(RAW_FILES["loop"], paths)}
        return loop_figures(plots, vref, vdd)
    return BENCHES[bench](read_raw(paths[0]), vref, vdd)


def main(argv):
    return measure.main(argv, BENCHES, RAW_FILES, measure_bench)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
