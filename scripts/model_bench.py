#!/usr/bin/env python3

import csv
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (BAND, CODES, GUARD, MeasureError, access_figures, crossings, law,  # noqa: E402
                     law_levels, power_down_windows, settle_figures, settling_time, track_target)
from measure_track import TRACK_TAIL, first_rise  # noqa: E402
from ngraw import RawError, read_raw, vector  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
OSDI = os.path.join(ROOT, "build", "model", "denlog.osdi")
LAW_DECK = os.path.join(ROOT, "benches", "law.sp")
SETTLE_DECK = os.path.join(ROOT, "benches", "settle.sp")
WL_LOAD = os.path.join(ROOT, "benches", "wl_load.sp")
WIRES = os.path.join(ROOT, "spice", "denlog_wires.sp")
PARENTS = [os.path.join(ROOT, "spice", "denlog_core.sp"), WIRES, os.path.join(ROOT, "spice", "denlog.sp")]

BITS = 5
TAPS = 31
PROBE_FREQUENCY = 1e6  # Hz, far below the output pole
ROWS = 16
VECTORS = 200
CIRCUIT_VECTORS = 10
SEED = 2718
CIRCUIT_CORNER = "tt"
GROUP = 4  # whole macros a deck
ACCESS = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
MODEL = "denlog_va"
DYNAMICS = ("rise_ns", "fall_ns", "carry_ns")
WAKE_CODE = 1           # the slowest wake in both modes
ASLEEP = 200e-9         # PD high before the normal-mode wake, s
AWAKE = 600e-9          # normal-mode wake window, s
TRACK_ASLEEP = 300e-9   # PD high before the track-mode wake, s
TRACK_AWAKE = 10e-6     # track-mode wake window, longer than the slowest wake and its tail, s
STAIR = 200e-9          # dwell of each code on the track-mode staircase, s
HELD_LIMIT = 1.0        # source resistance of a tap on an ideal source, Ohm
DECODE_STEPS = [(0, "0"), (5e-9, "0"), (5.2e-9, "{vdd}"), (25e-9, "{vdd}"), (25.2e-9, "0")]


class SimulationError(Exception):
    pass


# FIGURES

def law_errors(level, vref):
    """Log-law error of every code, V, from a dict of levels that must hold codes 0 to 31."""
    missing = sorted(set(range(CODES)) - set(level))
    if missing:
        raise MeasureError(f"no level at codes {missing}")
    return np.array([level[k] - law(k, vref) for k in range(CODES)])


def agreement_mv(model_level, circuit_level, vref):
    """Worst difference between the model's and the whole circuit's log-law errors, mV."""
    difference = law_errors(model_level, vref) - law_errors(circuit_level, vref)
    return float(np.max(np.abs(difference))) * 1e3


def error_mv(level, vref):
    """Worst log-law error, mV."""
    return float(np.max(np.abs(law_errors(level, vref)))) * 1e3


def dynamics_pct(model, circuit, names=DYNAMICS):
    """Worst relative difference between the model's and the circuit's settling times NAMES, %."""
    missing = [name for name in names if name not in model or name not in circuit]
    if missing:
        raise MeasureError(f"no settling time {missing}")
    if any(circuit[name] <= 0 for name in names):
        raise MeasureError(f"circuit settling times not positive: {[circuit[name] for name in names]}")
    return max(abs(model[name] - circuit[name]) / circuit[name] for name in names) * 100


def track_agreement_mv(model_level, circuit_level):
    """Worst difference between the model's and the circuit's track-mode word-line levels over codes 1 to 31, mV."""
    codes = range(1, CODES)
    missing = sorted((set(codes) - set(model_level)) | (set(codes) - set(circuit_level)))
    if missing:
        raise MeasureError(f"no track-mode level at codes {missing}")
    return max(abs(model_level[k] - circuit_level[k]) for k in codes) * 1e3


def wake_constant(wake, tap, asleep):
    """Time constant over which a tap that starts at ASLEEP comes within BAND of TAP in WAKE, s."""
    if wake <= 0 or abs(asleep - tap) <= BAND:
        raise MeasureError(f"no wake constant for a wake of {wake * 1e9:.1f} ns from {asleep * 1e3:.3f} mV "
                           f"to {tap * 1e3:.3f} mV")
    return wake / math.log(abs(asleep - tap) / BAND)


def ready_error(ready, wake, sign):
    """Error of the track taps when READY rises, signed by SIGN, such that an error that decays on READY's own
    time constant (READY / ln 2) comes within BAND of its final value at WAKE, V."""
    if ready <= 0 or wake < ready or sign == 0:
        raise MeasureError(f"READY at {ready * 1e9:.1f} ns and a wake of {wake * 1e9:.1f} ns")
    return math.copysign(BAND * 2 ** ((wake - ready) / ready), sign)


def mac_errors(ideal, column):
    """Worst and rms relative error of the column currents against the ideal ones, %."""
    ideal = np.asarray(ideal, dtype=float)
    column = np.asarray(column, dtype=float)
    if ideal.shape != column.shape or ideal.size == 0:
        raise MeasureError(f"{column.size} column currents against {ideal.size} ideal ones")
    if np.any(ideal <= 0):
        raise MeasureError(f"no ideal current at vectors {np.nonzero(ideal <= 0)[0].tolist()}")
    error = (column - ideal) / ideal
    return {"worst_pct": float(np.max(np.abs(error))) * 100, "rms_pct": float(np.sqrt(np.mean(error ** 2))) * 100}


def code_vectors(seed=SEED, count=VECTORS, rows=ROWS):
    """Random codes for the column, one row of ROWS codes per vector."""
    return np.random.default_rng(seed).integers(0, CODES, size=(count, rows))


# RESULT FILES

def read_taps(path):
    """Tap voltages of codes 0 to 31 from the ladder's operating point. Code 0 is ground through the tree."""
    plot = read_raw(path)
    taps = [0.0] + [float(vector(plot, f"v(t{k})")[0]) for k in range(1, TAPS + 1)]
    if any(b <= a for a, b in zip(taps[1:], taps[2:])):
        raise MeasureError(f"taps not rising: {[round(v * 1e3, 3) for v in taps]} mV")
    return taps


def read_sources(path, held=False):
    """Source resistance of every tap, Ohm, with code 0 on ground. With HELD ends, code 1 is T1 itself and
    reads no more than HELD_LIMIT."""
    source = vector(read_raw(path), "source")
    if len(source) != TAPS:
        raise MeasureError(f"{len(source)} tap resistances, expected {TAPS}")
    wrong = source <= 0
    if held:
        wrong[0] = not 0 <= source[0] <= HELD_LIMIT
    if np.any(wrong):
        raise MeasureError(f"tap resistance wrong at codes {(np.nonzero(wrong)[0] + 1).tolist()}")
    return np.concatenate(([0.0], source))


def read_output(path, taps):
    """Output resistance and capacitance of every code, each from its own operating point and AC point."""
    plot = read_raw(path)
    codes = np.rint(vector(plot, "code")).astype(int)
    if sorted(codes.tolist()) != list(range(CODES)):
        raise MeasureError(f"output points at codes {codes.tolist()}, expected 0 to {CODES - 1} once each")
    level = vector(plot, "level")
    resistance = vector(plot, "resistance")
    capacitance = vector(plot, "capacitance")
    for k, volts in zip(codes, level):
        if abs(volts - taps[k]) > BAND:
            raise MeasureError(f"WL at {volts * 1e3:.3f} mV at code {k}, {abs(volts - taps[k]) * 1e3:.3f} mV "
                               f"from its tap")
    if np.any(resistance <= 0) or np.any(capacitance <= 0):
        raise MeasureError("output resistance or capacitance not positive")
    order = np.argsort(codes)
    return resistance[order], capacitance[order]


def read_track_taps(path, vdd):
    """Tap voltages of codes 0 to 31 and the ladder's ends (T1, TOP) from one operating point of the whole circuit
    with TRACK high, which must have READY high."""
    plot = read_raw(path)
    if float(vector(plot, "v(xdut.ready)")[0]) < vdd / 2:
        raise MeasureError("READY is low at the track-mode operating point")
    taps = [0.0, float(vector(plot, "v(xdut.t1)")[0])]
    taps += [float(vector(plot, f"v(xdut.xcore.t{k})")[0]) for k in range(2, TAPS + 1)]
    top = float(vector(plot, "v(xdut.top)")[0])
    if any(b <= a for a, b in zip(taps[1:], taps[2:] + [top])):
        raise MeasureError(f"track taps not rising: {[round(v * 1e3, 3) for v in taps + [top]]} mV")
    return taps, (taps[1], top)


def with_ends(plot, ends, vdd):
    """PLOT with T1, TOP and READY held at ENDS and VDD, for a model, whose ladder ends are not nodes."""
    steady = np.ones(len(vector(plot, "time")))
    return {**plot, "v(xdut.t1)": ends[0] * steady, "v(xdut.top)": ends[1] * steady,
            "v(xdut.ready)": vdd * steady}


def window(plot, start, end):
    """PLOT cut to the samples from START to END."""
    time = vector(plot, "time")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return {name: values[inside] for name, values in plot.items()}


def wake_time(plot, vdd, target):
    """Settling of the one wake from PD falling in PLOT, with TARGET(end) the level it must reach, s, and the
    sign of its last exit from the band."""
    time = vector(plot, "time")
    wave = vector(plot, "v(wl)")
    windows = power_down_windows(time, vector(plot, "v(pd)"), vdd)
    if len(windows) != 1:
        raise MeasureError(f"expected one wake, found {len(windows)}")
    start, end = windows[0]
    tail = TRACK_TAIL if end - start > 2 * TRACK_TAIL else 20e-9
    wake = settling_time(time, wave, start, end, target(end), tail)
    final = float(np.interp(end, time, wave))
    before = float(np.interp(start + wake - 1e-9, time, wave))
    return start, end, wake, math.copysign(1.0, before - final)


def track_run(plot, vdd, ends=None):
    """Word-line level of every code on the staircase, and the wake at WAKE_CODE after it, from the track-mode
    run. READY must stay high on the staircase. ENDS stand in for the ladder's ends on a model."""
    if ends is not None:
        plot = with_ends(plot, ends, vdd)
    stair = window(plot, 0.0, CODES * STAIR - GUARD)
    if np.any(vector(stair, "v(xdut.ready)") < vdd / 2):
        raise MeasureError("READY falls on the track-mode staircase")
    level = law_levels(stair, vdd)
    wake = window(plot, CODES * STAIR, vector(plot, "time")[-1])
    start, end, settled, sign = wake_time(wake, vdd, lambda end: track_target(wake, TRACK_TAIL)(WAKE_CODE, end))
    ready = None
    if ends is None:
        ready = first_rise(vector(wake, "time"), vector(wake, "v(xdut.ready)"), vdd / 2, start, end, "READY") - start
    return level, {"wake": settled, "ready": ready, "sign": sign}


def read_decode(path, vdd):
    """Delay from each code pin to its select line, the mean of its rise and its fall, s."""
    plot = read_raw(path)
    time = vector(plot, "time")
    delays = []
    for bit in range(BITS):
        pin = vector(plot, f"v(code{bit})")
        line = vector(plot, f"v(s{bit})")
        edges = []
        for rising in (True, False):
            start = crossings(time, pin, vdd / 2, rising)
            end = crossings(time, line, vdd / 2, rising)
            if len(start) != 1 or len(end) != 1 or end[0] <= start[0]:
                raise MeasureError(f"bit {bit}: {len(start)} pin edges and {len(end)} select edges "
                                   f"{'up' if rising else 'down'}, expected one each in order")
            edges.append(end[0] - start[0])
        delays.append(float(np.mean(edges)))
    return delays


def read_column(path, codes, expected):
    """Column current of the unit vector, then of every vector in CODES. Each row's word line must sit
    within the band of EXPECTED at its code, since a failed operating point lands anywhere."""
    plot = read_raw(path)
    column = vector(plot, "column")
    if len(column) != len(codes) + 1:
        raise MeasureError(f"{len(column)} column currents for {len(codes) + 1} vectors")
    applied = np.vstack([np.ones((1, codes.shape[1]), dtype=int), codes])
    for row in range(codes.shape[1]):
        level = vector(plot, f"level{row + 1}")
        target = np.array([expected[k] for k in applied[:, row]])
        if len(level) != len(target):
            raise MeasureError(f"{len(level)} levels of row {row + 1} for {len(target)} vectors")
        wrong = np.nonzero(np.abs(level - target) > BAND)[0]
        if len(wrong):
            raise MeasureError(f"row {row + 1} at {level[wrong[0]] * 1e3:.3f} mV in vector {wrong[0]}, "
                               f"expected {target[wrong[0]] * 1e3:.3f} mV")
    if np.any(column <= 0):
        raise MeasureError("no column current")
    return column[0] / codes.shape[1], column[1:]


# DECKS

def includes(*paths):
    return [f".include {path}" for path in paths]


def preamble():
    return includes(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def select_sources(prefix, code, vdd):
    return [f"alter {prefix}{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(BITS)]


def tap_deck(ends=None):
    """Operating point of the ladder, footer and track block, then the source resistance of every tap from an AC
    current into that tap alone. With the track-mode ENDS (T1, TOP) the footer is open and ideal sources hold the
    ends in place of the track block."""
    taps = range(1, TAPS + 1)
    prefix = "" if ends is None else "track_"
    lines = ["denlog model bench: taps of the ladder, footer and top switch", *preamble(), ""]
    if ends is None:
        lines += ["vreference vref_source 0 {vref}", "rreference vref_source vref 10", "vfoot foot 0 {vdd}",
                  "vtrack track 0 0", "xtrack vref top top top t1 t1 t1 track 0 ready foot 0 denlog_track"]
    else:
        # Each AC point redoes the operating point, which takes the track loops about 1.2 s, so ideal sources
        # hold the ends. The buffers' own output impedance is left out here.
        lines += ["vfoot foot 0 0", f"vlow t1 0 {ends[0]:.9g}", f"vhigh top 0 {ends[1]:.9g}"]
    lines += ["xladder top bot " + " ".join(f"t{k}" for k in taps) + " 0 denlog_ladder",
              "xfooter bot foot 0 denlog_footer"]
    lines += [f"iprobe{k} 0 t{k} dc 0 ac 0" for k in taps]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "op",
              f"write {prefix}taps.raw " + " ".join(f"v(t{k})" for k in taps),
              "setplot new", "set results = $curplot", f"let source = vector({TAPS})"]
    for k in taps:
        lines += [f"alter iprobe{k} acmag = 1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                  "set point = $curplot", "setplot $results",
                  f"let source[{k - 1}] = real({{$point}}.v(t{k}))", "destroy $point", f"alter iprobe{k} acmag = 0"]
    lines += [f"write {prefix}sources.raw source", ".endc", ".end"]
    return lines


def circuit_lines():
    """The whole circuit on VDD and on VREF behind 10 Ohm as on the law bench, TEST low, the unpowered
    sequencer's outputs held at ground."""
    lines = [*includes(*PARENTS), "vsupply vdd 0 {vdd}", "vreference vref_source 0 {vref}",
             "rreference vref_source vref 10", "vtest test 0 0", "rseqstrobe seqstrobe 0 500"]
    lines += [f"rtcode{bit} tcode{bit} 0 500" for bit in range(BITS)]
    return lines + ["xdut vdd 0 vref code0 code1 code2 code3 code4 en pd track test strobe wl tbus",
                    "+ vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog"]


def track_tap_deck():
    """Operating point of the whole circuit with TRACK high, which puts every tap of the ladder between the
    ends that the track block drives."""
    nodes = ["v(xdut.t1)"] + [f"v(xdut.xcore.t{k})" for k in range(2, TAPS + 1)] + ["v(xdut.top)", "v(xdut.ready)"]
    lines = ["denlog model bench: whole circuit with TRACK high", *preamble(), *circuit_lines(), "",
             "vtbus tbus 0 0", "ven en 0 {vdd}", "vpd pd 0 0", "vtrack track 0 {vdd}"]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(BITS)]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "op",
              "write track_ends.raw " + " ".join(nodes), ".endc", ".end"]
    return lines


def output_deck(taps, vdd, track=False):
    """Tree, decode, output stage and test block with the taps held by ideal sources. An AC current into
    WL gives the admittance of every code. With TRACK the decode sees TRACK and READY high."""
    logic = "{vdd}" if track else "0"
    lines = ["denlog model bench: output resistance and capacitance", *preamble(), *includes(WIRES), "",
             "vsupply vdd 0 {vdd}", "vtbus tbus 0 {vdd}", "ven en 0 {vdd}", "vpd pd 0 0", "vtest test 0 0",
             f"vtrack track 0 {logic}", f"vready ready 0 {logic}", "vreference vref 0 {vref}",
             "rseqstrobe seqstrobe 0 500"]
    lines += [f"vtap{k} t{k} 0 {taps[k]:.9g}" for k in range(1, TAPS + 1)]
    steps = " ".join(f"{when:g} {level}" for when, level in DECODE_STEPS)
    lines += [f"vcode{bit} code{bit} 0 dc 0 pwl({steps})" for bit in range(BITS)]
    lines += [f"rtcode{bit} tcode{bit} 0 500" for bit in range(BITS)]
    lines += ["iprobe 0 wl dc 0 ac 1",
              "xdecode code0 code1 code2 code3 code4 tcode0 tcode1 tcode2 tcode3 tcode4 test en pd track ready",
              "+ s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 foot hold vdd 0 denlog_decode",
              "xtree " + " ".join(f"t{k}" for k in range(1, TAPS + 1)),
              "+ wl s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 0 denlog_tree",
              "xout wl hold 0 denlog_out",
              "xtest wl tbus test seqstrobe strobe vddt vdd 0 denlog_test",
              "xwires vref vref_far wl s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4 foot hold vss_core 0 denlog_wires", "",
              ".control", "set num_threads=1", "set filetype=binary",
              "setplot new", "set results = $curplot",
              f"let code = vector({CODES})", f"let level = vector({CODES})",
              f"let resistance = vector({CODES})", f"let capacitance = vector({CODES})"]
    for k in range(CODES):
        lines += select_sources("vcode", k, vdd)
        lines += ["op", "set point = $curplot", "setplot $results",
                  f"let code[{k}] = {k}", f"let level[{k}] = {{$point}}.v(wl)", "destroy $point",
                  f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}", "set point = $curplot", "setplot $results",
                  "let admittance = 1 / {$point}.v(wl)",
                  f"let resistance[{k}] = 1 / real(admittance)",
                  f"let capacitance[{k}] = imag(admittance) / {2 * np.pi * PROBE_FREQUENCY:.9g}",
                  "destroy $point"]
    lines += [f"write {'track_' if track else ''}output.raw code level resistance capacitance"]
    if not track:
        # every bit up and down once, for the delay from each code pin to its select line
        lines += [f"tran 10p {DECODE_STEPS[-1][0] + 20e-9:g}",
                  "write decode.raw " + " ".join(f"v(code{bit}) v(s{bit})" for bit in range(BITS))]
    return lines + [".endc", ".end"]
    return lines


def model_card(normal, track, timing, vdd):
    """The model card: NORMAL and TRACK are each (taps, resistance per code, capacitance), TIMING holds
    the code delays d0 to d4, tau_wake, v_asleep, t_ready and ready_error."""
    taps, resistance, capacitance = normal
    track_taps, track_resistance, track_capacitance = track
    values = [f"v{k}={volts:.9g}" for k, volts in enumerate(taps)]
    values += [f"t{k}={volts:.9g}" for k, volts in enumerate(track_taps)]
    values += [f"r{k}={ohms:.6g}" for k, ohms in enumerate(resistance)]
    values += [f"rt{k}={ohms:.6g}" for k, ohms in enumerate(track_resistance)]
    values += [f"c_out={capacitance:.6g}", f"c_track={track_capacitance:.6g}"]
    values += [f"{name}={timing[name]:.6g}" for name in [f"d{bit}" for bit in range(BITS)] +
               ["tau_wake", "v_asleep", "t_ready", "ready_error"]]
    return f".model {MODEL} denlog " + " ".join(values) + f" vdd={vdd:g}"


def model_instance():
    return [f"ndut code0 code1 code2 code3 code4 en pd track wl 0 {MODEL}"]


def stimulus(path, title, head, dut=None, control=(), params=None, drop=()):
    """The deck at PATH under a new TITLE with HEAD after it, the project's paths made absolute, its DUT swapped
    for the lines of DUT if given, the instances in DROP left out, the values of PARAMS set on its .param lines
    and the lines of CONTROL first in its control section. A swapped DUT has no inner nodes, so they leave the
    save and write lines."""
    with open(path) as handle:
        source = handle.read().replace("$ROOT", ROOT).splitlines()
    params = dict(params or {})
    body = []
    found = {"dut": 0, "control": 0}
    skipping = False
    for line in source[1:]:
        if skipping and line.startswith("+"):
            continue
        skipping = False
        words = line.split()
        if dut is not None and words[:1] == ["xdut"]:
            found["dut"] += 1
            body += dut
            skipping = True
            continue
        if words[:1] and words[0] in drop:
            skipping = True
            continue
        if words[:1] == [".param"]:
            settings = []
            for word in words[1:]:
                name, _, value = word.partition("=")
                settings.append(f"{name}={params.pop(name, value)}")
            line = " ".join([".param"] + settings)
        if dut is not None and words[:1] in (["save"], ["write"]):
            line = " ".join(word for word in words if not word.startswith("v(xdut."))
        body.append(line)
        if line.strip().lower() == ".control":
            found["control"] += 1
            body += list(control)
    if found["control"] != 1 or (dut is not None and found["dut"] != 1) or params:
        raise SimulationError(f"{path}: expected one xdut and one .control, found {found}, and parameters "
                              f"{sorted(params)} not found")
    return [title, *head, *body]


def law_stimulus(title, head, dut=None, control=()):
    return stimulus(LAW_DECK, title, head, dut, control)


def settle_stimulus(title, head, track, dut=None, control=()):
    """The settle bench's deck with TRACK set. A model leaves out the unpowered sequencer."""
    return stimulus(SETTLE_DECK, title, head, dut, control, {"track": int(track)}, ["xseq"] if dut else ())


def pwl(changes, initial):
    """PWL text of a logic level that starts at INITIAL and takes the levels of CHANGES (time, level) with
    200 ps edges."""
    points = [f"0 {'{vdd}' if initial else 0}"]
    level = initial
    for when, new in changes:
        if new != level:
            points += [f"{when:.6g} {'{vdd}' if level else 0}", f"{when + 200e-12:.6g} {'{vdd}' if new else 0}"]
            level = new
    return f"pwl({' '.join(points)})"


def wake_deck(title, head, dut, control, track):
    """Normal mode: PD high for ASLEEP, then released at WAKE_CODE. Track mode, TRACK high throughout: every code
    in turn for STAIR each, then PD high for TRACK_ASLEEP, during which the code moves to WAKE_CODE, and released
    for TRACK_AWAKE. The word line carries the benches' load."""
    if track:
        stair = CODES * STAIR
        codes = [(k * STAIR, k) for k in range(1, CODES)] + [(stair + TRACK_ASLEEP / 2, WAKE_CODE)]
        sleep = [(stair, 1), (stair + TRACK_ASLEEP, 0)]
        initial, end, step, raw = 0, stair + TRACK_ASLEEP + TRACK_AWAKE, "5n", "track_wake.raw"
    else:
        codes, sleep = [], [(ASLEEP, 0)]
        initial, end, step, raw = WAKE_CODE, ASLEEP + AWAKE, "1n", "wake.raw"
    lines = [title, *head, *includes(WL_LOAD), "", "vdrain vd 0 {vdd/2}", "vtbus tbus 0 0",
             "ven en_source 0 {vdd}", "ren en_source en 500",
             f"vpd pd_source 0 {pwl(sleep, 0 if track else 1)}", "rpd pd_source pd 500",
             f"vtrack track_source 0 {'{vdd}' if track else 0}", "rtrack track_source track 500"]
    for bit in range(BITS):
        changes = [(when, (code >> bit) & 1) for when, code in codes]
        lines += [f"vcode{bit} code{bit}_source 0 {pwl(changes, (initial >> bit) & 1)}",
                  f"rcode{bit} code{bit}_source code{bit} 500"]
    nodes = ["v(wl)", "v(pd)", "v(track)"] + [f"v(code{bit})" for bit in range(BITS)]
    if dut is None:
        lines += circuit_lines()
        nodes += ["v(xdut.ready)", "v(xdut.t1)", "v(xdut.top)"]
    else:
        lines += ["vsupply vdd 0 {vdd}", *dut]
    lines += ["xload wl vd 0 wl_load", "", f".tran 0.1n {end:.6g} 0 {step}", "", ".control", *control,
              "set num_threads=1", "set filetype=binary", "save time " + " ".join(nodes), "run",
              f"write {raw} " + " ".join(nodes), ".endc", ".end"]
    return lines


def column_control(sources, currents, levels, codes, vdd, raw):
    """Operating points of the unit vector (every row at code 1) and then of each vector of CODES."""
    count = len(codes) + 1
    lines = ["option abstol=1e-18", "setplot new", "set results = $curplot", f"let column = vector({count})"]
    lines += [f"let level{row + 1} = vector({count})" for row in range(len(sources))]
    applied = np.vstack([np.ones((1, codes.shape[1]), dtype=int), codes])
    previous = np.zeros_like(applied[0])
    for index, vector_codes in enumerate(applied):
        for row, code in enumerate(vector_codes):
            for bit in range(BITS):
                level = (code >> bit) & 1
                if index == 0 or level != (previous[row] >> bit) & 1:
                    lines.append(f"alter {sources[row]}{bit} dc = {vdd * level:g}")
        previous = vector_codes
        lines += ["op", "set point = $curplot", "setplot $results",
                  f"let column[{index}] = " + " + ".join(currents)]
        lines += [f"let level{row + 1}[{index}] = {{$point}}.{net}" for row, net in enumerate(levels)]
        lines.append("destroy $point")
    lines.append(f"write {raw} column " + " ".join(f"level{row + 1}" for row in range(len(sources))))
    return lines


def model_column_deck(card, codes, vdd):
    lines = ["denlog model bench: MAC column of models", *preamble(), card, "", "vbitline bitline 0 {vdd/2}",
             "ven en 0 {vdd}"]
    for row in range(1, ROWS + 1):
        lines += [f"vrow{row}bit{bit} row{row}code{bit} 0 0" for bit in range(BITS)]
        lines.append(f"nrow{row} " + " ".join(f"row{row}code{bit}" for bit in range(BITS)) +
                     f" en 0 0 row{row}wl 0 {MODEL}")
        lines.append(f"xrow{row}cell bitline row{row}wl 0 0 {ACCESS}")
    lines += ["", ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set filetype=binary"]
    lines += column_control([f"vrow{row}bit" for row in range(1, ROWS + 1)],
                            [f"@m.xrow{row}cell.msky130_fd_pr__nfet_01v8[id]" for row in range(1, ROWS + 1)],
                            [f"v(row{row}wl)" for row in range(1, ROWS + 1)], codes, vdd, "column.raw")
    lines += [".endc", ".end"]
    return lines


def circuit_column_deck(codes, vdd, rows, raw):
    """Whole macros on ROWS of the column, each with its own VREF behind 10 Ohm as on the law bench."""
    lines = ["denlog model bench: MAC column of whole circuits", *preamble(), *includes(*PARENTS), "",
             "vsupply vdd 0 {vdd}", "vtbus tbus 0 {vdd}", "ven en 0 {vdd}", "vpd pd 0 0", "vtest test 0 0",
             "vtrack track 0 0", "rseqstrobe seqstrobe 0 500", "vbitline bitline 0 {vdd/2}"]
    lines += [f"rtcode{bit} tcode{bit} 0 500" for bit in range(BITS)]
    for row in rows:
        lines += [f"vrow{row}ref row{row}source 0 {{vref}}", f"rrow{row}ref row{row}source row{row}vref 10"]
        lines += [f"vrow{row}bit{bit} row{row}code{bit} 0 0" for bit in range(BITS)]
        lines += [f"xrow{row} vdd 0 row{row}vref " + " ".join(f"row{row}code{bit}" for bit in range(BITS)) +
                  f" en pd track test row{row}strobe row{row}wl tbus",
                  f"+ row{row}vddt tcode0 tcode1 tcode2 tcode3 tcode4 seqstrobe denlog",
                  f"xrow{row}cell bitline row{row}wl 0 0 {ACCESS}"]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    lines += column_control([f"vrow{row}bit" for row in rows],
                            [f"@m.xrow{row}cell.msky130_fd_pr__nfet_01v8[id]" for row in rows],
                            [f"v(row{row}wl)" for row in rows], codes[:, [row - 1 for row in rows]], vdd, raw)
    lines += [".endc", ".end"]
    return lines


# RUNS

FATAL = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|"
                   r"no such vector|unknown (model|subckt|parameter)|could not find", re.IGNORECASE)


def simulate(folder, name, lines, outputs):
    """Write deck NAME in FOLDER, run it and check that it wrote OUTPUTS."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or fatal:
        reason = fatal[0] if fatal else f"exit status {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}), see {log}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise SimulationError(f"{name}: ngspice wrote no {output}, see {log}")
    print(f"model: {name} took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return [os.path.join(folder, output) for output in outputs]


def write_csv(path, codes, ideal, column, circuit_ideal=None, circuit=None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vector", "code_sum", "ideal_a", "column_a", "circuit_ideal_a", "circuit_a"])
        for index, row in enumerate(codes):
            extra = ["", ""]
            if circuit is not None and index < len(circuit):
                extra = [f"{circuit_ideal[index]:.6e}", f"{circuit[index]:.6e}"]
            writer.writerow([index, int(row.sum()), f"{ideal[index]:.6e}", f"{column[index]:.6e}", *extra])


def bench(folder, corner, vref, vdd):
    if not os.path.exists(OSDI):
        raise SimulationError(f"{OSDI} is missing, run make model")
    figures = {}

    # LADDER TAPS
    tap_raw, source_raw = simulate(folder, "taps", tap_deck(), ["taps.raw", "sources.raw"])
    taps = read_taps(tap_raw)
    source = read_sources(source_raw)

    # TRACK-MODE TAPS
    # One operating point of the whole circuit gives the taps, and the ladder between those ends gives their
    # source resistance.
    track_taps, ends = read_track_taps(*simulate(folder, "track_ends", track_tap_deck(), ["track_ends.raw"]), vdd)
    _, track_source_raw = simulate(folder, "track_taps", tap_deck(ends),
                                   ["track_taps.raw", "track_sources.raw"])
    track_source = read_sources(track_source_raw, held=True)

    # OUTPUT RESISTANCE AND CAPACITANCE
    # The resistance is kept per code, because it spans 0.7 to 32 kOhm. The capacitance moves by a few
    # percent, so its mean serves every code.
    output_raw, decode_raw = simulate(folder, "output", output_deck(taps, vdd), ["output.raw", "decode.raw"])
    tree, capacitance = read_output(output_raw, taps)
    delays = read_decode(decode_raw, vdd)
    track_tree, track_capacitance = read_output(
        *simulate(folder, "track_output", output_deck(track_taps, vdd, track=True), ["track_output.raw"]),
        track_taps)
    normal = (taps, source + tree, float(np.mean(capacitance)))
    track = (track_taps, track_source + track_tree, float(np.mean(track_capacitance)))
    figures["r_out_kohm"] = float(np.max(normal[1])) * 1e-3
    figures["c_out_ff"] = normal[2] * 1e15
    figures["r_track_kohm"] = float(np.max(track[1])) * 1e-3
    figures["c_track_ff"] = track[2] * 1e15

    # WAKE OF THE CIRCUIT
    model_folder = os.path.join(folder, "model")
    circuit_folder = os.path.join(folder, "circuit")
    os.makedirs(model_folder, exist_ok=True)
    os.makedirs(circuit_folder, exist_ok=True)
    deck = wake_deck("denlog model bench: whole circuit woken from PD", preamble(), None, (), False)
    wake_plot = read_raw(*simulate(circuit_folder, "wake", deck, ["wake.raw"]))
    circuit_wake = wake_time(wake_plot, vdd, lambda end: law(WAKE_CODE, vref))[2]
    deck = wake_deck("denlog model bench: whole circuit with TRACK high, every code, then woken from PD",
                     preamble(), None, (), True)
    circuit_track, circuit_track_wake = track_run(read_raw(*simulate(circuit_folder, "track_wake", deck,
                                                                     ["track_wake.raw"])), vdd)
    timing = {f"d{bit}": delay for bit, delay in enumerate(delays)}
    timing |= {"tau_wake": wake_constant(circuit_wake, taps[WAKE_CODE], vref), "v_asleep": vref,
              "t_ready": circuit_track_wake["ready"],
              "ready_error": ready_error(circuit_track_wake["ready"], circuit_track_wake["wake"],
                                         circuit_track_wake["sign"])}
    figures["wake_ns"] = circuit_wake * 1e9
    figures["track_wake_ns"] = circuit_track_wake["wake"] * 1e9
    figures["ready_ns"] = circuit_track_wake["ready"] * 1e9

    # MODEL CARD
    card = model_card(normal, track, timing, vdd)
    with open(os.path.join(folder, "denlog_model.lib"), "w") as handle:
        handle.write(card + "\n")
    head = [*preamble(), card]
    control = [f"pre_osdi {OSDI}"]

    # LAW STIMULUS
    deck = law_stimulus("denlog model bench: model on the law stimulus", head, model_instance(), control)
    model_raw, _ = simulate(model_folder, "law", deck, ["law.raw", "law_op.raw"])
    model_level = law_levels(read_raw(model_raw), vdd)
    deck = law_stimulus("denlog model bench: whole circuit on the law stimulus", preamble())
    circuit_raw, circuit_op = simulate(circuit_folder, "law", deck, ["law.raw", "law_op.raw"])
    circuit_level = law_levels(read_raw(circuit_raw), vdd)
    figures["agreement_mv"] = agreement_mv(model_level, circuit_level, vref)
    figures["error_mv"] = error_mv(model_level, vref)
    figures.update(access_figures(read_raw(circuit_op), circuit_level))

    # SETTLE STIMULUS, BOTH MODES
    for mode, tracking in (("", False), ("track_", True)):
        settled = {}
        for name, dut, where in (("model", model_instance(), model_folder), ("circuit", None, circuit_folder)):
            deck = settle_stimulus(f"denlog model bench: {name} on the settle stimulus", head if dut else preamble(),
                                   tracking, dut, control if dut else ())
            plot = read_raw(*simulate(where, f"{mode}settle", deck, ["settle.raw"]))
            if dut and tracking:
                plot = with_ends(plot, ends, vdd)
            settled[name] = settle_figures(plot, vref, vdd)
            for figure in DYNAMICS:
                figures[f"{mode}{name}_{figure}"] = settled[name][figure]
        figures[f"{mode}dynamics_pct"] = dynamics_pct(settled["model"], settled["circuit"])

    # WAKE AND TRACK-MODE LEVELS OF THE MODEL
    deck = wake_deck("denlog model bench: model woken from PD", head, model_instance(), control, False)
    model_wake = wake_time(read_raw(*simulate(model_folder, "wake", deck, ["wake.raw"])), vdd,
                           lambda end: law(WAKE_CODE, vref))[2]
    deck = wake_deck("denlog model bench: model with TRACK high, every code, then woken from PD", head,
                     model_instance(), control, True)
    model_track, model_track_wake = track_run(read_raw(*simulate(model_folder, "track_wake", deck,
                                                                 ["track_wake.raw"])), vdd, ends)
    figures["model_wake_ns"] = model_wake * 1e9
    figures["model_track_wake_ns"] = model_track_wake["wake"] * 1e9
    figures["track_agreement_mv"] = track_agreement_mv(model_track, circuit_track)

    # MAC COLUMN OF MODELS
    codes = code_vectors()
    column_raw, = simulate(folder, "column", model_column_deck(card, codes, vdd), ["column.raw"])
    unit, column = read_column(column_raw, codes, taps)
    ideal = codes.sum(axis=1) * unit
    for name, value in mac_errors(ideal, column).items():
        figures[f"mac_{name}"] = value

    # MAC COLUMN OF WHOLE CIRCUITS
    circuit_ideal = circuit = None
    if corner == CIRCUIT_CORNER:
        first = codes[:CIRCUIT_VECTORS]
        circuit_unit = 0.0
        circuit = np.zeros(CIRCUIT_VECTORS)
        # ngspice expands subcircuits in a time that grows with the square of the deck (64 s for 16 macros,
        # 4 s for 4), so the rows run in decks of GROUP. The bit line is an ideal source, so the column
        # current is the sum over the decks.
        for start in range(0, ROWS, GROUP):
            rows = list(range(start + 1, start + GROUP + 1))
            name = f"circuit_rows{rows[0]}to{rows[-1]}"
            raw, = simulate(folder, name, circuit_column_deck(first, vdd, rows, f"{name}.raw"), [f"{name}.raw"])
            unit, current = read_column(raw, first[:, start:start + GROUP], circuit_level)
            circuit_unit += unit * GROUP / ROWS
            circuit += current
        circuit_ideal = first.sum(axis=1) * circuit_unit
        for name, value in mac_errors(circuit_ideal, circuit).items():
            figures[f"mac_circuit_{name}"] = value
        for name, value in mac_errors(ideal[:CIRCUIT_VECTORS], column[:CIRCUIT_VECTORS]).items():
            figures[f"mac_model10_{name}"] = value

    write_csv(os.path.join(folder, "mac.csv"), codes, ideal, column, circuit_ideal, circuit)
    return figures


def main():
    started = time.monotonic()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vref = float(os.environ["SIGNOFF_VREF"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = bench(folder, corner, vref, vdd)
    except KeyError as error:
        print(f"model: environment variable {error} is not set", file=sys.stderr)
        return 1
    except (RawError, MeasureError, SimulationError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {corner} took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
