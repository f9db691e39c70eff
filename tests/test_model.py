import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import model_bench  # noqa: E402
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


# DECKS AND RUNS

def test_law_stimulus_swaps_the_dut_only():
    deck = model_bench.law_stimulus("title", [".include head"], ["ndut a b"], ["pre_osdi x.osdi"])
    text = "\n".join(deck)
    assert deck[:2] == ["title", ".include head"]
    assert "$ROOT" not in text and "xdut" not in text and "+ vddt" not in text
    assert text.count("ndut a b") == 1
    assert deck[deck.index(".control") + 1] == "pre_osdi x.osdi"
    assert "xload wl vd 0 wl_load" in deck


def test_law_stimulus_keeps_the_circuit():
    text = "\n".join(model_bench.law_stimulus("title", []))
    assert "xdut vdd 0 vref" in text and "+ vddt" in text


def test_law_stimulus_fails_without_its_dut(tmp_path, monkeypatch):
    deck = tmp_path / "law.sp"
    deck.write_text("title\nvsupply vdd 0 1.8\n.control\nrun\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "LAW_DECK", str(deck))
    with pytest.raises(SimulationError):
        model_bench.law_stimulus("title", [], ["ndut a b"])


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
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_fails_without_the_compiled_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "OSDI", str(tmp_path / "denlog.osdi"))
    monkeypatch.setattr(subprocess, "run", fake_ngspice("Note: done\n"))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VREF", "0.4"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    assert model_bench.main() == 1
    assert "denlog.osdi is missing" in capsys.readouterr().err
