import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import CODES  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
LAW_DECK = os.path.join(ROOT, "benches", "law.sp")
SETTLE_DECK = os.path.join(ROOT, "benches", "settle.sp")
WL_LOAD = os.path.join(ROOT, "benches", "wl_load.sp")
WIRES = os.path.join(ROOT, "spice", "denlog_wires.sp")
PARENTS = [os.path.join(ROOT, "spice", "denlog_core.sp"), WIRES, os.path.join(ROOT, "spice", "denlog.sp")]
BITS = 5
TAPS = 31
PROBE_FREQUENCY = 1e6  # Hz, far below the output pole
MODEL = "denlog_va"
WAKE_CODE = 1           # the slowest wake in both modes
ASLEEP = 200e-9         # PD high before the normal-mode wake, s
AWAKE = 600e-9          # normal-mode wake window, s
TRACK_ASLEEP = 300e-9   # PD high before the track-mode wake, s
TRACK_AWAKE = 10e-6     # track-mode wake window, longer than the slowest wake and its tail, s
STAIR = 200e-9          # dwell of each code on the track-mode staircase, s
DECODE_STEPS = [(0, "0"), (5e-9, "0"), (5.2e-9, "{vdd}"), (25e-9, "{vdd}"), (25.2e-9, "0")]


class SimulationError(Exception):
    pass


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
    WL gives the admittance of every code, and of code 0 once more with the pull-down's gate on ground. With
    TRACK the decode sees TRACK and READY high."""
    logic = "{vdd}" if track else "0"
    prefix = "track_" if track else ""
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
              "xout wl pull 0 denlog_out", "rpull hold pull 1m", "rground pull 0 1e15",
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

    lines += [f"write {prefix}output.raw code level resistance capacitance"]

    # code 0 through the tree alone
    lines += select_sources("vcode", 0, vdd)
    lines += ["alter rpull = 1e15", "alter rground = 1m", "setplot new", "set opened = $curplot",
              "op", "set point = $curplot", "setplot $opened", "let level = {$point}.v(wl)", "settype notype level",
              "destroy $point", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}", "set point = $curplot",
              "setplot $opened", "let resistance = 1 / real(1 / {$point}.v(wl))", "destroy $point",
              f"write {prefix}open.raw level resistance", "alter rpull = 1m", "alter rground = 1e15"]
    if not track:
        # every bit up and down once, for the delay from each code pin to its select lines and to HOLD
        lines += [f"tran 10p {DECODE_STEPS[-1][0] + 20e-9:g}",
                  "write decode.raw " + " ".join(f"v(code{bit}) v(s{bit}) v(sb{bit})" for bit in range(BITS))
                  + " v(hold)"]
    return lines + [".endc", ".end"]


DECODE = [f"{line}{bit}_{edge}" for bit in range(BITS) for line in ("s", "sb") for edge in ("up", "down")]
DECODE += ["hold_up", "hold_down"]
TIMING = DECODE + ["tau_wake", "v_asleep", "t_ready", "ready_error"]


def model_card(normal, track, timing, vdd):
    """The model card: NORMAL is (taps, resistance per code, capacitance, pull-down resistance) and TRACK
    (taps, resistance per code, capacitance), with code 0 through the tree alone. TIMING holds the decode
    delays (DECODE), tau_wake, v_asleep, t_ready and ready_error. A card for the normal mode alone has TRACK
    None and only the decode delays, and the wake and READY timing keep the model's defaults."""
    taps, resistance, capacitance, pull = normal
    values = [f"v{k}={volts:.9g}" for k, volts in enumerate(taps)]
    values += [f"r{k}={ohms:.6g}" for k, ohms in enumerate(resistance)]
    values += [f"c_out={capacitance:.6g}", f"r_pull={pull:.6g}"]
    if track is not None:
        track_taps, track_resistance, track_capacitance = track
        values += [f"t{k}={volts:.9g}" for k, volts in enumerate(track_taps)]
        values += [f"rt{k}={ohms:.6g}" for k, ohms in enumerate(track_resistance)]
        values.append(f"c_track={track_capacitance:.6g}")
    needed = TIMING if track is not None else DECODE
    values += [f"{name}={timing[name]:.6g}" for name in needed]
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
    """The settle bench's deck with TRACK set, without its unpowered sequencer, whose outputs are tied low
    through 500 Ohm as on the law bench."""
    # Three of these decks in d_cosim at once left one ngspice waiting on Icarus for over 15 minutes in CI.
    ties = [f"rtcode{bit} tcode{bit} 0 500" for bit in range(BITS)] + ["rseqstrobe seqstrobe 0 500"]
    lines = stimulus(SETTLE_DECK, title, head, dut, control, {"track": int(track)}, ["xseq"])
    return lines[:1 + len(head)] + ties + lines[1 + len(head):]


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
