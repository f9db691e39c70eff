import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import model_bench  # noqa: E402
import model_decks  # noqa: E402
from measure import MeasureError, law  # noqa: E402
from model_bench import SimulationError  # noqa: E402
from ngraw import RawError  # noqa: E402
from rawwrite import write_raw  # noqa: E402

VREF = 0.4
VDD = 1.8


def levels(offsets=None):
    """Ideal word-line levels with OFFSETS (code -> V) added."""
    level = {k: law(k, VREF) for k in range(32)}
    for code, volts in (offsets or {}).items():
        level[code] += volts
    return level


# AGREEMENT

def test_agreement_known_answer():
    model = levels({5: 0.3e-3})
    circuit = levels({5: -0.2e-3})
    assert model_bench.agreement_mv(model, circuit, VREF) == pytest.approx(0.5, abs=1e-9)


def test_agreement_same_error_is_zero():
    assert model_bench.agreement_mv(levels({9: 1e-3}), levels({9: 1e-3}), VREF) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_agreement_worst_in_both_orders(first, second):
    model = levels({first: 0.2e-3, second: -0.4e-3})
    assert model_bench.agreement_mv(model, levels(), VREF) == pytest.approx(0.4, abs=1e-9)
    assert model_bench.agreement_mv(levels(), model, VREF) == pytest.approx(0.4, abs=1e-9)


def test_agreement_fails_on_a_missing_code():
    model = levels()
    del model[17]
    with pytest.raises(MeasureError, match="17"):
        model_bench.agreement_mv(model, levels(), VREF)


# MODEL ERROR

def test_error_known_answer_with_code_zero_against_ground():
    assert model_bench.error_mv(levels({0: 1.5e-3}), VREF) == pytest.approx(1.5, abs=1e-9)
    assert model_bench.error_mv(levels({12: -0.8e-3}), VREF) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("first, second", [(2, 30), (30, 2)])
def test_error_worst_in_both_orders(first, second):
    assert model_bench.error_mv(levels({first: 0.3e-3, second: -0.7e-3}), VREF) == pytest.approx(0.7, abs=1e-9)


def test_error_scales_with_vref():
    level = {k: law(k, 0.31) for k in range(32)}
    assert model_bench.error_mv(level, 0.31) == pytest.approx(0, abs=1e-9)
    assert model_bench.error_mv(level, VREF) > 50


# RESULT FILES

def tap_vectors(shift=0.0):
    return {f"v(t{k})": [law(k, VREF) + shift] for k in range(1, 32)}


def test_taps_known_answer(tmp_path):
    taps = model_bench.read_taps(write_raw(tmp_path / "taps.raw", tap_vectors(1e-4)))
    assert taps[0] == 0
    assert taps[1] == pytest.approx(0.2751, abs=1e-12)
    assert taps[31] == pytest.approx(law(31, VREF) + 1e-4, abs=1e-12)


def test_taps_fail_on_a_missing_file(tmp_path):
    with pytest.raises(RawError):
        model_bench.read_taps(tmp_path / "taps.raw")


def test_taps_fail_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        model_bench.read_taps(write_raw(tmp_path / "taps.raw", tap_vectors(), truncate=8))


def test_taps_fail_on_a_missing_tap(tmp_path):
    vectors = tap_vectors()
    del vectors["v(t31)"]
    with pytest.raises(RawError, match="t31"):
        model_bench.read_taps(write_raw(tmp_path / "taps.raw", vectors))


def test_taps_fail_when_not_rising(tmp_path):
    vectors = tap_vectors()
    vectors["v(t8)"], vectors["v(t9)"] = vectors["v(t9)"], vectors["v(t8)"]
    with pytest.raises(MeasureError):
        model_bench.read_taps(write_raw(tmp_path / "taps.raw", vectors))


def test_sources_with_held_ends(tmp_path):
    source = np.arange(0, 31) * 1e3
    path = write_raw(tmp_path / "sources.raw", {"source": source})
    assert model_bench.read_sources(path, held=True)[1] == 0
    with pytest.raises(MeasureError, match="codes \\[1\\]"):
        model_bench.read_sources(path)
    source[0], source[1] = 1e3, 0.0
    with pytest.raises(MeasureError, match="codes \\[1, 2\\]"):
        model_bench.read_sources(write_raw(tmp_path / "swapped.raw", {"source": source}), held=True)


def test_sources_known_answer_and_length(tmp_path):
    source = model_bench.read_sources(write_raw(tmp_path / "sources.raw", {"source": np.arange(1, 32) * 1e3}))
    assert source[0] == 0 and source[3] == 3e3 and len(source) == 32
    with pytest.raises(MeasureError):
        model_bench.read_sources(write_raw(tmp_path / "short.raw", {"source": np.arange(1, 31) * 1e3}))


def output_vectors(order, offset=None):
    taps = [0.0] + [law(k, VREF) for k in range(1, 32)]
    level = np.array([taps[k] for k in order])
    if offset:
        level[order.index(offset[0])] += offset[1]
    return taps, {"code": np.array(order, dtype=float), "level": level,
                  "resistance": 5e3 + 10.0 * np.array(order), "capacitance": np.full(len(order), 17e-15)}


@pytest.mark.parametrize("order", [list(range(32)), list(range(31, -1, -1))])
def test_output_sorted_by_code(tmp_path, order):
    taps, vectors = output_vectors(order)
    resistance, capacitance = model_bench.read_output(write_raw(tmp_path / "output.raw", vectors), taps)
    assert resistance[0] == 5e3 and resistance[31] == 5310
    assert capacitance[7] == 17e-15


def test_output_fails_on_a_failed_operating_point(tmp_path):
    taps, vectors = output_vectors(list(range(32)), (12, 2e-3))
    with pytest.raises(MeasureError, match="code 12"):
        model_bench.read_output(write_raw(tmp_path / "output.raw", vectors), taps)


def test_output_fails_on_a_truncated_file(tmp_path):
    taps, vectors = output_vectors(list(range(32)))
    with pytest.raises(RawError):
        model_bench.read_output(write_raw(tmp_path / "output.raw", vectors, truncate=16), taps)


def test_open_known_answer(tmp_path):
    path = write_raw(tmp_path / "open.raw", {"level": np.array([1e-9]), "resistance": np.array([5e3])})
    tree, pull = model_bench.read_open(path, 700.0)
    assert tree == 5e3 and pull == pytest.approx(1 / (1 / 700 - 1 / 5e3))


def test_open_fails_when_the_pull_down_stays_on(tmp_path):
    path = write_raw(tmp_path / "open.raw", {"level": np.array([1e-9]), "resistance": np.array([700.0])})
    with pytest.raises(MeasureError, match="without it"):
        model_bench.read_open(path, 700.0)


def test_open_fails_on_a_failed_operating_point(tmp_path):
    path = write_raw(tmp_path / "open.raw", {"level": np.array([0.2]), "resistance": np.array([5e3])})
    with pytest.raises(MeasureError, match="200.000 mV"):
        model_bench.read_open(path, 700.0)


def test_open_fails_on_a_missing_vector(tmp_path):
    path = write_raw(tmp_path / "open.raw", {"level": np.array([1e-9])})
    with pytest.raises(RawError, match="resistance"):
        model_bench.read_open(path, 700.0)


def ramp(time, start, delay, rising):
    """Logic level that crosses VDD/2 DELAY after START, 200 ps edge."""
    up = np.clip((time - start - delay + 100e-12) / 200e-12, 0, 1)
    return VDD * (up if rising else 1 - up)


def decode_vectors(delays, hold=(2e-9, 0.5e-9), step=10e-12):
    """Every pin up at 5 ns and down at 25 ns, each line following by the delays of DELAYS (name -> s), its
    complement going the other way, and HOLD high at code 0."""
    time = np.arange(0, 45e-9, step)
    vectors = {"time": time}
    for bit in range(5):
        vectors[f"v(code{bit})"] = np.minimum(ramp(time, 5e-9, 0, True), ramp(time, 25.2e-9, 0, False))
        vectors[f"v(s{bit})"] = np.minimum(ramp(time, 5e-9, delays[f"s{bit}_up"], True),
                                           ramp(time, 25.2e-9, delays[f"s{bit}_down"], False))
        vectors[f"v(sb{bit})"] = np.maximum(ramp(time, 5e-9, delays[f"sb{bit}_down"], False),
                                            ramp(time, 25.2e-9, delays[f"sb{bit}_up"], True))
    vectors["v(hold)"] = np.maximum(ramp(time, 5e-9, hold[1], False), ramp(time, 25.2e-9, hold[0], True))
    return vectors


def known_delays():
    return {f"{line}{bit}_{edge}": (0.2 + 0.1 * bit + (0.05 if line == "sb" else 0) + (0.5 if edge == "up" else 0))
            * 1e-9 for bit in range(5) for line in ("s", "sb") for edge in ("up", "down")}


def test_decode_known_answer(tmp_path):
    delays = known_delays()
    found = model_bench.read_decode(write_raw(tmp_path / "decode.raw", decode_vectors(delays)), VDD)
    assert list(found) == model_decks.DECODE
    for name, delay in delays.items():
        assert found[name] == pytest.approx(delay, abs=5e-12), name
    assert found["hold_up"] == pytest.approx(2e-9, abs=5e-12)
    assert found["hold_down"] == pytest.approx(0.5e-9, abs=5e-12)


def test_decode_fails_on_a_select_line_ahead_of_its_pin(tmp_path):
    vectors = decode_vectors(known_delays())
    vectors["v(s2)"] = np.roll(vectors["v(s2)"], -100)
    with pytest.raises(MeasureError, match="S2"):
        model_bench.read_decode(write_raw(tmp_path / "decode.raw", vectors), VDD)


def test_decode_fails_on_a_stuck_complement(tmp_path):
    vectors = decode_vectors(known_delays())
    vectors["v(sb4)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="SB4"):
        model_bench.read_decode(write_raw(tmp_path / "decode.raw", vectors), VDD)


def test_decode_fails_without_hold(tmp_path):
    vectors = decode_vectors(known_delays())
    del vectors["v(hold)"]
    with pytest.raises(RawError, match="hold"):
        model_bench.read_decode(write_raw(tmp_path / "decode.raw", vectors), VDD)


# DECKS AND RUNS

def test_law_stimulus_swaps_the_dut_only():
    deck = model_decks.law_stimulus("title", [".include head"], ["ndut a b"], ["pre_osdi x.osdi"])
    text = "\n".join(deck)
    assert deck[:2] == ["title", ".include head"]
    assert "$ROOT" not in text and "xdut" not in text and "+ vddt" not in text
    assert text.count("ndut a b") == 1
    assert deck[deck.index(".control") + 1] == "pre_osdi x.osdi"
    assert "xload wl vd 0 wl_load" in deck


def test_law_stimulus_keeps_the_circuit():
    text = "\n".join(model_decks.law_stimulus("title", []))
    assert "xdut vdd 0 vref" in text and "+ vddt" in text


def test_law_stimulus_fails_without_its_dut(tmp_path, monkeypatch):
    deck = tmp_path / "law.sp"
    deck.write_text("title\nvsupply vdd 0 1.8\n.control\nrun\n.endc\n.end\n")
    monkeypatch.setattr(model_decks, "LAW_DECK", str(deck))
    with pytest.raises(SimulationError):
        model_decks.law_stimulus("title", [], ["ndut a b"])


def fake_ngspice(log, status=0, writes=()):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        for name in writes:
            with open(os.path.join(cwd, name), "w") as handle:
                handle.write("data")
        return subprocess.CompletedProcess(command, status)
    return run


def test_simulate_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice("Error: unknown subckt: xwires\n", writes=["a.raw"]))
    with pytest.raises(SimulationError, match="unknown subckt"):
        model_bench.simulate(str(tmp_path), "deck", ["title", ".end"], ["a.raw"])


def test_simulate_fails_without_its_output(tmp_path, monkeypatch):
    (tmp_path / "a.raw").write_text("stale")
    monkeypatch.setattr(subprocess, "run", fake_ngspice("Note: done\n"))
    with pytest.raises(SimulationError, match="wrote no a.raw"):
        model_bench.simulate(str(tmp_path), "deck", ["title", ".end"], ["a.raw"])


def test_simulate_fails_on_an_exit_status(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_ngspice("Note: done\n", status=1, writes=["a.raw"]))
    with pytest.raises(SimulationError, match="exit status 1"):
        model_bench.simulate(str(tmp_path), "deck", ["title", ".end"], ["a.raw"])


def test_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VREF", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_fails_without_the_compiled_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "OSDI", str(tmp_path / "denlog.osdi"))
    monkeypatch.setattr(subprocess, "run", fake_ngspice("Note: done\n"))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VREF", "0.4"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    assert model_bench.main([]) == 1
    assert "denlog.osdi is missing" in capsys.readouterr().err


# MODEL DYNAMICS

def settling(rise, fall, carry):
    return {"rise_ns": rise, "fall_ns": fall, "carry_ns": carry, "skew_ns": 99.0}


def test_dynamics_known_answer():
    model = settling(3.0, 4.0, 8.0)
    circuit = settling(2.0, 4.0, 8.0)
    assert model_bench.dynamics_pct(model, circuit) == pytest.approx(50, rel=1e-9)


@pytest.mark.parametrize("slow, fast", [("rise_ns", "carry_ns"), ("carry_ns", "rise_ns")])
def test_dynamics_worst_in_both_orders(slow, fast):
    circuit = settling(4.0, 4.0, 4.0)
    model = dict(circuit, **{slow: 5.0, fast: 3.6})
    assert model_bench.dynamics_pct(model, circuit) == pytest.approx(25, rel=1e-9)
    assert model_bench.dynamics_pct(circuit, model) == pytest.approx(20, rel=1e-9)


def test_dynamics_ignores_skew_but_catches_a_slow_fall():
    circuit = settling(4.0, 4.0, 4.0)
    assert model_bench.dynamics_pct(dict(circuit, skew_ns=1.0), circuit) == pytest.approx(0, abs=1e-12)
    assert model_bench.dynamics_pct(dict(circuit, fall_ns=40.0), circuit) == pytest.approx(900, rel=1e-9)


def test_dynamics_fails_on_a_missing_time():
    model = settling(3.0, 4.0, 8.0)
    del model["fall_ns"]
    with pytest.raises(MeasureError, match="fall_ns"):
        model_bench.dynamics_pct(model, settling(3.0, 4.0, 8.0))


def test_dynamics_fails_on_a_zero_circuit_time():
    with pytest.raises(MeasureError):
        model_bench.dynamics_pct(settling(3.0, 4.0, 8.0), settling(0.0, 4.0, 8.0))


# TRACK-MODE AGREEMENT

def track_levels(offsets=None):
    level = {k: 0.324 + 0.128 * np.log(k) / np.log(32) for k in range(1, 32)}
    for code, volts in (offsets or {}).items():
        level[code] += volts
    return level


def test_track_agreement_known_answer():
    assert model_bench.track_agreement_mv(track_levels({4: 0.3e-3}), track_levels({4: -0.1e-3})) == \
        pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1, 31), (31, 1)])
def test_track_agreement_worst_in_both_orders(first, second):
    model = track_levels({first: 0.2e-3, second: -0.6e-3})
    assert model_bench.track_agreement_mv(model, track_levels()) == pytest.approx(0.6, abs=1e-9)
    assert model_bench.track_agreement_mv(track_levels(), model) == pytest.approx(0.6, abs=1e-9)


def test_track_agreement_fails_on_a_missing_code():
    circuit = track_levels()
    del circuit[23]
    with pytest.raises(MeasureError, match="23"):
        model_bench.track_agreement_mv(track_levels(), circuit)


# WAKE AND READY

def test_wake_constant_known_answer():
    tau = model_bench.wake_constant(30e-9, 0.275, 0.4)
    assert tau == pytest.approx(30e-9 / np.log(0.125 / 0.5e-3), rel=1e-12)
    assert 0.125 * np.exp(-30e-9 / tau) == pytest.approx(0.5e-3, rel=1e-9)


def test_wake_constant_fails_without_a_step():
    with pytest.raises(MeasureError):
        model_bench.wake_constant(30e-9, 0.3999, 0.4)
    with pytest.raises(MeasureError):
        model_bench.wake_constant(0.0, 0.275, 0.4)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ready_error_known_answer_and_sign(sign):
    error = model_bench.ready_error(4e-6, 8e-6, sign)
    assert error == pytest.approx(sign * 1e-3, rel=1e-12)
    # decaying from READY on READY's own time constant, the error reaches the band at the wake
    assert abs(error) * np.exp(-(8e-6 - 4e-6) * np.log(2) / 4e-6) == pytest.approx(0.5e-3, rel=1e-9)


def test_ready_error_fails_on_a_wake_before_ready():
    with pytest.raises(MeasureError):
        model_bench.ready_error(4e-6, 3e-6, 1.0)
    with pytest.raises(MeasureError):
        model_bench.ready_error(0.0, 3e-6, 1.0)
    with pytest.raises(MeasureError):
        model_bench.ready_error(4e-6, 5e-6, 0.0)


def wake_plot(start=200e-9, end=800e-9, level=0.275, tau=5e-9, asleep=0.4, step=0.1e-9):
    """A word line held at ground until START, then coming down from ASLEEP to LEVEL on TAU, at code 1."""
    time = np.arange(0, end + step / 2, step)
    wave = np.where(time < start, 0.0, level + (asleep - level) * np.exp(-(time - start) / tau))
    pd = np.where(time < start - 100e-12, VDD, np.where(time > start + 100e-12, 0.0, VDD / 2))
    return {"time": time, "v(wl)": wave, "v(pd)": pd, "v(track)": np.zeros_like(time),
            **{f"v(code{bit})": np.full_like(time, VDD if bit == 0 else 0.0) for bit in range(5)}}


def test_wake_time_known_answer():
    start, end, wake, sign = model_bench.wake_time(wake_plot(), VDD, lambda end: 0.275)
    assert start == pytest.approx(200e-9, abs=0.2e-9)
    assert start + wake == pytest.approx(200e-9 + 5e-9 * np.log(0.125 / 0.5e-3), abs=0.05e-9)
    assert sign == 1.0


def test_wake_time_sign_from_below():
    start, end, wake, sign = model_bench.wake_time(wake_plot(asleep=0.2), VDD, lambda end: 0.275)
    assert start + wake == pytest.approx(200e-9 + 5e-9 * np.log(0.075 / 0.5e-3), abs=0.05e-9)
    assert sign == -1.0


def test_wake_time_fails_without_a_wake():
    plot = wake_plot()
    plot["v(pd)"] = np.zeros_like(plot["time"])
    with pytest.raises(MeasureError, match="one wake"):
        model_bench.wake_time(plot, VDD, lambda end: 0.275)


def test_wake_time_fails_far_from_its_target():
    with pytest.raises(MeasureError):
        model_bench.wake_time(wake_plot(), VDD, lambda end: 0.280)


def track_plot(ends=(0.324, 0.452), ready_at=4e-6, error=1e-3, offsets=None):
    """The track-mode run as track_run reads it: every code for STAIR, then a wake at WAKE_CODE."""
    stair = model_bench.CODES * model_decks.STAIR
    asleep = model_decks.TRACK_ASLEEP
    step = 2e-9
    time = np.arange(0, stair + asleep + model_decks.TRACK_AWAKE + step / 2, step)
    code = np.minimum((time / model_decks.STAIR).astype(int), 31)
    code[time >= stair + asleep / 2] = model_decks.WAKE_CODE
    tap = np.array([0.0] + [ends[0] + (ends[1] - ends[0]) * np.log(k) / np.log(32) for k in range(1, 32)])
    for k, volts in (offsets or {}).items():
        tap[k] += volts
    wave = tap[code].copy()
    edge = stair + asleep
    pd = np.where((time > stair) & (time < edge), VDD, 0.0)
    ready = np.where((time > stair) & (time < edge + ready_at), 0.0, VDD)
    after = time >= edge + ready_at
    wave[(time > stair) & ~after] = 0.0
    wave[after] += error * np.exp(-(time[after] - edge - ready_at) * np.log(2) / ready_at)
    plot = {"time": time, "v(wl)": wave, "v(pd)": pd, "v(track)": np.full_like(time, VDD),
            "v(xdut.ready)": ready, "v(xdut.t1)": np.full_like(time, ends[0]),
            "v(xdut.top)": np.full_like(time, ends[1])}
    for bit in range(5):
        plot[f"v(code{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    return plot


def test_track_run_known_answer():
    level, wake = model_bench.track_run(track_plot(offsets={9: 0.2e-3}), VDD)
    assert level[9] == pytest.approx(0.324 + 0.128 * np.log(9) / np.log(32) + 0.2e-3, abs=1e-9)
    assert level[31] == pytest.approx(0.324 + 0.128 * np.log(31) / np.log(32), abs=1e-9)
    assert wake["ready"] == pytest.approx(4e-6, abs=3e-9)
    # the band is taken round the level at the end of the window, which still lies 2**-1.5 mV high
    expected = 4e-6 - 4e-6 * np.log2(0.5 + 2 ** -1.5)
    assert wake["wake"] == pytest.approx(expected, abs=5e-9)
    assert wake["sign"] == 1.0


def test_track_run_of_a_model_takes_its_ends():
    plot = track_plot(error=-1e-3)
    for name in ("v(xdut.ready)", "v(xdut.t1)", "v(xdut.top)"):
        del plot[name]
    level, wake = model_bench.track_run(plot, VDD, (0.324, 0.452))
    assert wake["ready"] is None and wake["sign"] == -1.0
    assert len(level) == 32


def test_track_run_fails_when_ready_falls_on_the_staircase():
    plot = track_plot()
    plot["v(xdut.ready)"][100] = 0.0
    with pytest.raises(MeasureError, match="READY"):
        model_bench.track_run(plot, VDD)


def test_track_run_fails_on_a_missing_code():
    plot = track_plot()
    stair = plot["time"] < model_bench.CODES * model_decks.STAIR
    for bit in range(5):
        wave = plot[f"v(code{bit})"]
        wave[stair & (np.abs(plot["time"] - 12.5 * model_decks.STAIR) < model_decks.STAIR / 2)] = \
            VDD if (11 >> bit) & 1 else 0.0
    with pytest.raises(MeasureError):
        model_bench.track_run(plot, VDD)


def end_vectors(ready=VDD, swap=False):
    taps = [0.324 + 0.128 * np.log(k) / np.log(32) for k in range(1, 32)]
    if swap:
        taps[4], taps[5] = taps[5], taps[4]
    vectors = {"v(xdut.t1)": [taps[0]]}
    vectors.update({f"v(xdut.xcore.t{k})": [taps[k - 1]] for k in range(2, 32)})
    vectors.update({"v(xdut.top)": [0.452], "v(xdut.ready)": [ready]})
    return vectors


def test_track_taps_known_answer(tmp_path):
    taps, ends = model_bench.read_track_taps(write_raw(tmp_path / "ends.raw", end_vectors()), VDD)
    assert taps[0] == 0 and taps[1] == pytest.approx(0.324, abs=1e-12)
    assert taps[16] == pytest.approx(0.324 + 0.128 * 0.8, abs=1e-12)
    assert ends == pytest.approx((0.324, 0.452), abs=1e-12)


def test_track_taps_fail_with_ready_low(tmp_path):
    with pytest.raises(MeasureError, match="READY"):
        model_bench.read_track_taps(write_raw(tmp_path / "ends.raw", end_vectors(ready=0.1)), VDD)


def test_track_taps_fail_when_not_rising(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_track_taps(write_raw(tmp_path / "ends.raw", end_vectors(swap=True)), VDD)


def test_track_taps_fail_on_a_missing_tap(tmp_path):
    vectors = end_vectors()
    del vectors["v(xdut.xcore.t17)"]
    with pytest.raises(RawError, match="t17"):
        model_bench.read_track_taps(write_raw(tmp_path / "ends.raw", vectors), VDD)


# CARD AND DECKS

def test_model_card_holds_both_modes():
    taps = [0.0] + [law(k, VREF) for k in range(1, 32)]
    timing = {name: 0.5e-9 for name in model_decks.DECODE} | {"sb0_up": 1.5e-9, "tau_wake": 5e-9,
                                                                "v_asleep": 0.4, "t_ready": 4e-6, "ready_error": -1e-3}
    card = model_decks.model_card((taps, np.full(32, 5e3), 17e-15, 815.0), (taps, np.full(32, 6e3), 18e-15),
                                  timing, VDD)
    words = dict(word.split("=") for word in card.split()[3:])
    assert card.startswith(".model denlog_va denlog ")
    assert float(words["v31"]) == pytest.approx(law(31, VREF)) and float(words["t0"]) == 0
    assert words["r7"] == "5000" and words["rt31"] == "6000"
    assert float(words["c_track"]) == pytest.approx(18e-15) and float(words["ready_error"]) == -1e-3
    assert float(words["sb0_up"]) == pytest.approx(1.5e-9) and words["r_pull"] == "815"
    assert len(words) == 4 * 32 + 2 + 22 + 4 + 2


def test_model_card_fails_without_a_delay():
    taps = [0.0] * 32
    with pytest.raises(KeyError):
        model_decks.model_card((taps, np.ones(32), 1e-15, 1.0), (taps, np.ones(32), 1e-15),
                               {name: 0 for name in model_decks.DECODE[:-1]} | {"tau_wake": 1e-9}, VDD)


def test_settle_stimulus_of_a_model_in_track_mode():
    deck = model_decks.settle_stimulus("title", [".include head"], True, ["ndut a b"], ["pre_osdi x.osdi"])
    text = "\n".join(deck)
    assert "track=1" in text and "track=0" not in text
    assert "xseq" not in text and "xdut" not in text and text.count("ndut a b") == 1
    assert deck[deck.index(".control") + 1] == "pre_osdi x.osdi"
    assert "v(wl)" in text and "xload wl vd 0 wl_load" in text


def test_settle_stimulus_keeps_the_circuit_without_the_sequencer():
    deck = model_decks.settle_stimulus("title", [".include head"], False)
    text = "\n".join(deck)
    assert "track=0" in text and "xdut " in text and "v(xdut.ready)" in text
    assert "xseq" not in text and deck[:3] == ["title", ".include head", "rtcode0 tcode0 0 500"]
    assert "rseqstrobe seqstrobe 0 500" in deck


def test_stimulus_fails_on_an_unknown_parameter():
    with pytest.raises(SimulationError, match="lag"):
        model_decks.stimulus(model_decks.SETTLE_DECK, "title", [], params={"lag": 1})


def test_pwl_known_answer():
    assert model_decks.pwl([(1e-6, 1), (2e-6, 1), (3e-6, 0)], 0) == \
        "pwl(0 0 1e-06 0 1.0002e-06 {vdd} 3e-06 {vdd} 3.0002e-06 0)"


@pytest.mark.parametrize("track", [False, True])
def test_wake_deck_of_a_model(track):
    deck = model_decks.wake_deck("title", [], ["ndut a b"], ["pre_osdi x.osdi"], track)
    text = "\n".join(deck)
    assert "ndut a b" in text and "xdut" not in text
    assert ("track_wake.raw" in text) == track and ("vtrack track_source 0 {vdd}" in text) == track
    assert deck.index("pre_osdi x.osdi") > deck.index(".control")


def test_wake_deck_of_the_circuit_saves_the_ends():
    text = "\n".join(model_decks.wake_deck("title", [], None, (), True))
    assert "v(xdut.ready) v(xdut.t1) v(xdut.top)" in text and "+ vddt" in text


def test_tap_deck_holds_the_track_ends(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = "\n".join(model_decks.tap_deck((0.3, 0.45)))
    assert "vlow t1 0 0.3" in text and "vhigh top 0 0.45" in text and "vfoot foot 0 0" in text
    assert "denlog_track" not in text and "write track_sources.raw source" in text


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VREF", "0.4"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    assert model_bench.main(["dynamic"]) == 2
    assert "unknown bench dynamic" in capsys.readouterr().err


def test_normal_card_needs_only_the_decode_delays():
    taps = [0.0] * 32
    card = model_decks.model_card((taps, np.ones(32), 1e-15, 1.0), None,
                                  {name: 1e-9 for name in model_decks.DECODE}, VDD)
    assert " sb4_down=1e-09" in card and " hold_up=1e-09" in card and "t1=" not in card and "tau_wake" not in card
    with pytest.raises(KeyError):
        model_decks.model_card((taps, np.ones(32), 1e-15, 1.0), None, {"s0_up": 1e-9}, VDD)


def test_output_deck_measures_code_zero_without_the_pull_down(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = model_decks.output_deck([0.0] + [0.3] * 31, VDD)
    text = "\n".join(lines)
    assert "xout wl pull 0 denlog_out" in text and "rpull hold pull 1m" in text
    opened = lines.index("alter rpull = 1e15")
    assert lines[opened - 5:opened] == model_decks.select_sources("vcode", 0, VDD)
    assert "write open.raw level resistance" in text and lines.index("alter rpull = 1m") > opened
    assert "v(sb3)" in text and text.count(" v(hold)") == 1
    assert "write track_open.raw" in "\n".join(model_decks.output_deck([0.0] + [0.3] * 31, VDD, track=True))
