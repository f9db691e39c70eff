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


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VREF", "0.4"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    assert model_bench.main(["dynamic"]) == 2
    assert "unknown bench dynamic" in capsys.readouterr().err
