#!/usr/bin/env python3

import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mac_column  # noqa: E402
from measure import BAND, CODES, MeasureError, access_figures, law, law_levels  # noqa: E402
from ngraw import RawError, read_raw, vector  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
OSDI = os.path.join(ROOT, "build", "model", "denlog.osdi")
LAW_DECK = os.path.join(ROOT, "benches", "law.sp")
WIRES = os.path.join(ROOT, "spice", "denlog_wires.sp")

BITS = 5
TAPS = 31
PROBE_FREQUENCY = 1e6  # Hz, far below the output pole
MODEL = "denlog_va"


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


# RESULT FILES

def read_taps(path):
    """Tap voltages of codes 0 to 31 from the ladder's operating point. Code 0 is ground through the tree."""
    plot = read_raw(path)
    taps = [0.0] + [float(vector(plot, f"v(t{k})")[0]) for k in range(1, TAPS + 1)]
    if any(b <= a for a, b in zip(taps[1:], taps[2:])):
        raise MeasureError(f"taps not rising: {[round(v * 1e3, 3) for v in taps]} mV")
    return taps


def read_sources(path):
    """Source resistance of every tap, Ohm, with code 0 on ground."""
    source = vector(read_raw(path), "source")
    if len(source) != TAPS:
        raise MeasureError(f"{len(source)} tap resistances, expected {TAPS}")
    if np.any(source <= 0):
        raise MeasureError(f"tap resistance not positive at codes {(np.nonzero(source <= 0)[0] + 1).tolist()}")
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


# DECKS

def includes(*paths):
    return [f".include {path}" for path in paths]


def preamble():
    return includes(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def select_sources(prefix, code, vdd):
    return [f"alter {prefix}{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(BITS)]


def tap_deck():
    """Operating point of the ladder and footer, then the source resistance of every tap from an AC current
    into that tap alone."""
    taps = range(1, TAPS + 1)
    lines = ["denlog model bench: taps of the ladder, footer and top switch", *preamble(), "",
             "vreference vref_source 0 {vref}", "rreference vref_source vref 10", "vfoot foot 0 {vdd}",
             "vtrack track 0 0", "xtrack vref top top top t1 t1 t1 track 0 ready foot 0 denlog_track",
             "xladder top bot " + " ".join(f"t{k}" for k in taps) + " 0 denlog_ladder",
             "xfooter bot foot 0 denlog_footer"]
    lines += [f"iprobe{k} 0 t{k} dc 0 ac 0" for k in taps]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "op",
              "write taps.raw " + " ".join(f"v(t{k})" for k in taps),
              "setplot new", "set results = $curplot", f"let source = vector({TAPS})"]
    for k in taps:
        lines += [f"alter iprobe{k} acmag = 1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                  "set point = $curplot", "setplot $results",
                  f"let source[{k - 1}] = real({{$point}}.v(t{k}))", "destroy $point", f"alter iprobe{k} acmag = 0"]
    lines += ["write sources.raw source", ".endc", ".end"]
    return lines


def output_deck(taps, vdd):
    """Tree, decode, output stage and test block with the taps held by ideal sources. An AC current into
    WL gives the admittance of every code."""
    lines = ["denlog model bench: output resistance and capacitance", *preamble(), *includes(WIRES), "",
             "vsupply vdd 0 {vdd}", "vtbus tbus 0 {vdd}", "ven en 0 {vdd}", "vpd pd 0 0", "vtest test 0 0",
             "vtrack track 0 0", "vready ready 0 0", "vreference vref 0 {vref}", "rseqstrobe seqstrobe 0 500"]
    lines += [f"vtap{k} t{k} 0 {taps[k]:.9g}" for k in range(1, TAPS + 1)]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(BITS)]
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
    lines += ["write output.raw code level resistance capacitance", ".endc", ".end"]
    return lines


def model_card(taps, resistance, capacitance, vdd):
    values = " ".join(f"v{k}={volts:.9g}" for k, volts in enumerate(taps))
    return f".model {MODEL} denlog {values} r_out={resistance:.6g} c_out={capacitance:.6g} vdd={vdd:g}"


def law_stimulus(title, head, dut=None, control=()):
    """The law bench's deck under a new TITLE with HEAD after it, the project's paths made absolute, its
    DUT swapped for the lines of DUT if given, and the lines of CONTROL first in its control section."""
    with open(LAW_DECK) as handle:
        source = handle.read().replace("$ROOT", ROOT).splitlines()
    body = []
    found = {"dut": 0, "control": 0}
    skipping = False
    for line in source[1:]:
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if dut is not None and line.split()[:1] == ["xdut"]:
            found["dut"] += 1
            body += dut
            skipping = True
            continue
        body.append(line)
        if line.strip().lower() == ".control":
            found["control"] += 1
            body += list(control)
    if found["control"] != 1 or (dut is not None and found["dut"] != 1):
        raise SimulationError(f"{LAW_DECK}: expected one xdut and one .control, found {found}")
    return [title, *head, *body]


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


def bench(folder, corner, vref, vdd):
    if not os.path.exists(OSDI):
        raise SimulationError(f"{OSDI} is missing, run make model")
    figures = {}

    # LADDER TAPS
    tap_raw, source_raw = simulate(folder, "taps", tap_deck(), ["taps.raw", "sources.raw"])
    taps = read_taps(tap_raw)
    source = read_sources(source_raw)

    # OUTPUT RESISTANCE AND CAPACITANCE
    # One pair serves every code, so it is taken at the code with the longest time constant.
    tree, capacitance = read_output(*simulate(folder, "output", output_deck(taps, vdd), ["output.raw"]), taps)
    resistance = source + tree
    worst = int(np.argmax(resistance * capacitance))
    card = model_card(taps, resistance[worst], capacitance[worst], vdd)
    with open(os.path.join(folder, "denlog_model.lib"), "w") as handle:
        handle.write(card + "\n")
    figures["r_out_kohm"] = resistance[worst] * 1e-3
    figures["c_out_ff"] = capacitance[worst] * 1e15

    # MODEL ON THE LAW STIMULUS
    instance = ["ndut code0 code1 code2 code3 code4 wl 0 " + MODEL]
    deck = law_stimulus("denlog model bench: model on the law stimulus", [*preamble(), card], instance,
                        [f"pre_osdi {OSDI}"])
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    model_raw, _ = simulate(model_folder, "law", deck, ["law.raw", "law_op.raw"])
    model_level = law_levels(read_raw(model_raw), vdd)

    # WHOLE CIRCUIT ON THE LAW STIMULUS
    deck = law_stimulus("denlog model bench: whole circuit on the law stimulus", preamble())
    circuit_folder = os.path.join(folder, "circuit")
    os.makedirs(circuit_folder, exist_ok=True)
    circuit_raw, circuit_op = simulate(circuit_folder, "law", deck, ["law.raw", "law_op.raw"])
    circuit_level = law_levels(read_raw(circuit_raw), vdd)

    figures["agreement_mv"] = agreement_mv(model_level, circuit_level, vref)
    figures["error_mv"] = error_mv(model_level, vref)
    figures.update(access_figures(read_raw(circuit_op), circuit_level))

    # MAC COLUMN IN BOTH MODES
    figures.update(mac_column.bench(folder, corner, vdd, card, taps, simulate, OSDI))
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
