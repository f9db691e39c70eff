#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mac_column  # noqa: E402
from measure import (BAND, CODES, GUARD, MeasureError, access_figures, crossings, law,  # noqa: E402
                     law_levels, power_down_windows, settle_figures, settling_time, track_target)
from measure_track import TRACK_TAIL, first_rise  # noqa: E402
from ngraw import RawError, read_raw, vector  # noqa: E402
from model_decks import (BITS, DECODE, ROOT, STAIR, TAPS, WAKE_CODE, SimulationError, law_stimulus,  # noqa: E402
                         model_card, model_instance, output_deck, preamble, settle_stimulus, tap_deck,
                         track_tap_deck, wake_deck)

OSDI = os.path.join(ROOT, "build", "model", "denlog.osdi")

DYNAMICS = ("rise_ns", "fall_ns", "carry_ns")
HELD_LIMIT = 1.0        # source resistance of a tap on an ideal source, Ohm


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


def read_open(path, held):
    """Resistance of code 0 through the tree alone, with the pull-down's gate on ground, and the pull-down's
    own resistance from it and HELD, code 0's resistance with HOLD asserted, Ohm."""
    plot = read_raw(path)
    level = vector(plot, "level")
    tree = vector(plot, "resistance")
    if len(level) != 1 or len(tree) != 1 or abs(level[0]) > BAND:
        raise MeasureError(f"code 0 through the tree alone: {len(tree)} points, WL at {level[0] * 1e3:.3f} mV")
    if not 0 < held < tree[0]:
        raise MeasureError(f"code 0 reads {held:.1f} Ohm with the pull-down and {tree[0]:.1f} Ohm without it")
    return float(tree[0]), 1 / (1 / held - 1 / float(tree[0]))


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


def edge_delay(time, pin, line, vdd, pin_rising, line_rising, name):
    """Delay from the one edge of PIN to the one edge of LINE at VDD/2, which must follow it, s."""
    start = crossings(time, pin, vdd / 2, pin_rising)
    end = crossings(time, line, vdd / 2, line_rising)
    if len(start) != 1 or len(end) != 1 or end[0] <= start[0]:
        raise MeasureError(f"{name}: {len(start)} pin edges and {len(end)} edges {'up' if line_rising else 'down'}, "
                           f"expected one each in order")
    return float(end[0] - start[0])


def read_decode(path, vdd):
    """Delays of every select line and its complement (S0 to S4, SB0 to SB4) from its pin, each edge on its
    own, and of HOLD from the pins leaving and reaching code 0, s, as the card names them (DECODE)."""
    plot = read_raw(path)
    time = vector(plot, "time")
    delays = {}
    for bit in range(BITS):
        pin = vector(plot, f"v(code{bit})")
        for line, inverted in (("s", False), ("sb", True)):
            wave = vector(plot, f"v({line}{bit})")
            for edge, rising in (("up", True), ("down", False)):
                delays[f"{line}{bit}_{edge}"] = edge_delay(time, pin, wave, vdd, rising != inverted, rising,
                                                           f"{line.upper()}{bit}")
    pin = vector(plot, "v(code0)")
    hold = vector(plot, "v(hold)")
    delays["hold_up"] = edge_delay(time, pin, hold, vdd, False, True, "HOLD")
    delays["hold_down"] = edge_delay(time, pin, hold, vdd, True, False, "HOLD")
    return {name: delays[name] for name in DECODE}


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


def measure_normal(folder, vdd):
    """The normal mode's (taps, resistance per code, capacitance, pull-down resistance) and the decode delays.
    The resistance is kept per code, because it spans 0.7 to 32 kOhm, and the capacitance moves by a few percent,
    so its mean serves every code. Code 0 is kept through the tree alone, because the pull-down joins only once
    the zero detect has asserted HOLD, and the pull-down is a resistance of its own."""
    tap_raw, source_raw = simulate(folder, "taps", tap_deck(), ["taps.raw", "sources.raw"])
    taps = read_taps(tap_raw)
    output_raw, open_raw, decode_raw = simulate(folder, "output", output_deck(taps, vdd),
                                                ["output.raw", "open.raw", "decode.raw"])
    tree, capacitance = read_output(output_raw, taps)
    tree[0], pull = read_open(open_raw, tree[0])
    normal = (taps, read_sources(source_raw) + tree, float(np.mean(capacitance)), pull)
    return normal, read_decode(decode_raw, vdd)


def bench(folder, corner, vref, vdd):
    figures = {}

    # NORMAL MODE
    normal, delays = measure_normal(folder, vdd)
    taps = normal[0]

    # TRACK-MODE TAPS
    # One operating point of the whole circuit gives the taps, and the ladder between those ends gives their
    # source resistance.
    track_taps, ends = read_track_taps(*simulate(folder, "track_ends", track_tap_deck(), ["track_ends.raw"]), vdd)
    _, track_source_raw = simulate(folder, "track_taps", tap_deck(ends),
                                   ["track_taps.raw", "track_sources.raw"])
    track_source = read_sources(track_source_raw, held=True)

    # TRACK-MODE OUTPUT RESISTANCE AND CAPACITANCE
    track_raw, track_open_raw = simulate(folder, "track_output", output_deck(track_taps, vdd, track=True),
                                         ["track_output.raw", "track_open.raw"])
    track_tree, track_capacitance = read_output(track_raw, track_taps)
    track_tree[0], _ = read_open(track_open_raw, track_tree[0])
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
    timing = dict(delays)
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

    return figures


def normal_card(folder, vdd):
    """The normal-mode card alone, with the decode delays, and the taps in it."""
    normal, delays = measure_normal(folder, vdd)
    return model_card(normal, None, delays, vdd), normal[0]


def settle_bench(folder, corner, vref, vdd):
    """dynamics_pct: the worst relative difference of the rise, fall and worst carry settling times between the
    model and the whole circuit on the settle bench's stimulus, TRACK low, with each side's times."""
    card, _ = normal_card(folder, vdd)
    with open(os.path.join(folder, "denlog_model.lib"), "w") as handle:
        handle.write(card + "\n")
    figures = {}
    settled = {}
    runs = (("model", [*preamble(), card], model_instance(), [f"pre_osdi {OSDI}"]),
            ("circuit", preamble(), None, ()))
    for name, head, dut, control in runs:
        where = os.path.join(folder, name)
        os.makedirs(where, exist_ok=True)
        deck = settle_stimulus(f"denlog model bench: {name} on the settle stimulus", head, False, dut, control)
        settled[name] = settle_figures(read_raw(*simulate(where, "settle", deck, ["settle.raw"])), vref, vdd)
        for figure in DYNAMICS:
            figures[f"{name}_{figure}"] = settled[name][figure]
    figures["dynamics_pct"] = dynamics_pct(settled["model"], settled["circuit"])
    return figures


def mac_bench(folder, corner, vref, vdd):
    """The MAC column in both modes on the normal-mode card, which the track mode's column gives the circuit's
    track-mode taps."""
    card, taps = normal_card(folder, vdd)
    return mac_column.bench(folder, corner, vdd, card, taps, simulate, OSDI)


BENCHES = {"model": bench, "settle": settle_bench, "mac": mac_bench}


def main(argv=None):
    started = time.monotonic()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vref = float(os.environ["SIGNOFF_VREF"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        arguments = sys.argv[1:] if argv is None else argv
        kind = arguments[0] if arguments else "model"
        if kind not in BENCHES:
            print(f"model: unknown bench {kind}, expected {' or '.join(BENCHES)}", file=sys.stderr)
            return 2
        if not os.path.exists(OSDI):
            raise SimulationError(f"{OSDI} is missing, run make model")
        figures = BENCHES[kind](folder, corner, vref, vdd)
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
