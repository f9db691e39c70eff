import csv
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import mac_column  # noqa: E402
from measure import MeasureError, law  # noqa: E402
from ngraw import RawError  # noqa: E402
from rawwrite import write_raw  # noqa: E402

VREF = 0.4
VDD = 1.8
TAPS = [0.0] + [law(k, VREF) for k in range(1, 32)]
TRACK_TAPS = [0.0] + [0.30 + 0.13 * np.log(k) / np.log(32) for k in range(1, 32)]


def card(taps=TAPS):
    values = " ".join(f"v{k}={volts:.9g}" for k, volts in enumerate(taps))
    return f".model denlog_va denlog {values} r_out=32117 c_out=1.728e-14 vdd=1.8"


# ERRORS

def test_mac_known_answer():
    figures = mac_column.mac_errors([100e-12, 200e-12], [110e-12, 190e-12])
    assert figures["worst_pct"] == pytest.approx(10, rel=1e-9)
    assert figures["rms_pct"] == pytest.approx(np.sqrt((0.1 ** 2 + 0.05 ** 2) / 2) * 100, rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_mac_worst_in_both_orders(order):
    ideal = np.array([100e-12, 200e-12])[order]
    column = np.array([85e-12, 204e-12])[order]
    figures = mac_column.mac_errors(ideal, column)
    assert figures["worst_pct"] == pytest.approx(15, rel=1e-9)
    assert figures["rms_pct"] == pytest.approx(np.sqrt((0.15 ** 2 + 0.02 ** 2) / 2) * 100, rel=1e-9)


def test_mac_fails_without_an_ideal_current():
    with pytest.raises(MeasureError):
        mac_column.mac_errors([0.0, 1e-12], [1e-12, 1e-12])


def test_mac_fails_on_unequal_lengths():
    with pytest.raises(MeasureError):
        mac_column.mac_errors([1e-12, 2e-12], [1e-12])


def test_agreement_known_answer():
    # model +2 % and -1 %, circuit +5 % and -1 %
    figure = mac_column.mac_agreement_pct([100e-12, 200e-12], [102e-12, 198e-12],
                                          [50e-12, 80e-12], [52.5e-12, 79.2e-12])
    assert figure == pytest.approx(3, rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_agreement_worst_in_both_orders(order):
    ideal = np.array([100e-12, 200e-12])[order]
    model = np.array([101e-12, 200e-12])[order]
    circuit = np.array([99e-12, 208e-12])[order]
    assert mac_column.mac_agreement_pct(ideal, model, ideal, circuit) == pytest.approx(4, rel=1e-9)
    assert mac_column.mac_agreement_pct(ideal, circuit, ideal, model) == pytest.approx(4, rel=1e-9)


def test_agreement_fails_on_unequal_lengths():
    with pytest.raises(MeasureError):
        mac_column.mac_agreement_pct([1e-12, 2e-12], [1e-12, 2e-12], [1e-12], [1e-12])
    with pytest.raises(MeasureError):
        mac_column.mac_agreement_pct([1e-12, 2e-12], [1e-12], [1e-12, 2e-12], [1e-12, 2e-12])


def test_code_vectors_are_fixed():
    codes = mac_column.code_vectors()
    assert codes.shape == (mac_column.VECTORS, mac_column.ROWS)
    assert codes.min() >= 0 and codes.max() <= 31
    assert np.array_equal(codes, mac_column.code_vectors())


def test_column_sums_known_answer():
    codes = np.array([[3, 0, 31], [1, 1, 2]])
    current = {0: 1e-15, 1: 2e-12, 2: 4.1e-12, 3: 6e-12, 31: 60e-12}
    assert mac_column.column_sums(codes, current) == pytest.approx([66.000001e-12, 8.1e-12], rel=1e-12)


def test_column_sums_fail_on_a_missing_code():
    with pytest.raises(MeasureError, match=r"\[7\]"):
        mac_column.column_sums(np.array([[3, 7]]), {3: 6e-12})


# CARD

def test_track_card_known_answer():
    text = mac_column.track_card(card(), TRACK_TAPS)
    fields = dict(field.split("=") for field in text.split()[3:])
    assert float(fields["v1"]) == pytest.approx(0.30, abs=1e-9)
    assert float(fields["v10"]) == pytest.approx(TRACK_TAPS[10], abs=1e-9)
    assert float(fields["v31"]) == pytest.approx(TRACK_TAPS[31], abs=1e-9)
    assert fields["r_out"] == "32117" and fields["vdd"] == "1.8"
    assert text.split()[:3] == [".model", "denlog_va", "denlog"]


def test_track_card_fails_on_a_wrong_tap_count():
    with pytest.raises(ValueError):
        mac_column.track_card(card(), TRACK_TAPS[:31])


def test_track_card_fails_on_a_card_without_a_tap():
    with pytest.raises(ValueError, match="v17"):
        mac_column.track_card(card().replace(" v17=", " w17="), TRACK_TAPS)


# RESULT FILES

def column_vectors(codes, unit, expected):
    """Column currents of an exactly linear column, unit vector first, and the rows' levels."""
    applied = np.vstack([np.ones((1, codes.shape[1]), dtype=int), codes])
    vectors = {"column": applied.sum(axis=1) * unit}
    for row in range(codes.shape[1]):
        vectors[f"level{row + 1}"] = np.array([expected[k] for k in applied[:, row]])
    return vectors


def test_column_known_answer(tmp_path):
    codes = np.array([[3, 0, 31, 7], [1, 1, 2, 0]])
    path = write_raw(tmp_path / "column.raw", column_vectors(codes, 2e-12, TAPS))
    unit, column = mac_column.read_column(path, codes, TAPS)
    assert unit == pytest.approx(2e-12, rel=1e-12)
    assert column == pytest.approx([82e-12, 8e-12], rel=1e-12)


def test_column_fails_on_a_wrong_level(tmp_path):
    codes = np.array([[3, 0, 31, 7], [1, 1, 2, 0]])
    vectors = column_vectors(codes, 2e-12, TAPS)
    vectors["level3"][2] += 1e-3
    with pytest.raises(MeasureError, match="row 3"):
        mac_column.read_column(write_raw(tmp_path / "column.raw", vectors), codes, TAPS)


def test_column_fails_on_a_missing_vector(tmp_path):
    codes = np.array([[3, 0, 31, 7], [1, 1, 2, 0]])
    path = write_raw(tmp_path / "column.raw", column_vectors(codes[:1], 2e-12, TAPS))
    with pytest.raises(MeasureError):
        mac_column.read_column(path, codes, TAPS)


def test_column_fails_on_a_truncated_file(tmp_path):
    codes = np.array([[3, 0, 31, 7], [1, 1, 2, 0]])
    path = write_raw(tmp_path / "column.raw", column_vectors(codes, 2e-12, TAPS), truncate=8)
    with pytest.raises(RawError):
        mac_column.read_column(path, codes, TAPS)


def circuit_vectors(codes, taps=TRACK_TAPS, unit=50e-12, ready=VDD):
    """One macro's points at CODES: a cell current of k*UNIT, WL on its tap, the taps the same at every code."""
    vectors = {"code": np.array(codes, dtype=float), "current": np.array(codes) * unit + 1e-15,
               "level": np.array([taps[k] for k in codes]), "ready": np.full(len(codes), ready)}
    for k in range(1, 32):
        vectors[f"tap{k}"] = np.full(len(codes), taps[k])
    return vectors


@pytest.mark.parametrize("codes", [[1, 5, 31, 0], [31, 0, 5, 1]])
def test_circuit_known_answer(tmp_path, codes):
    path = write_raw(tmp_path / "circuit.raw", circuit_vectors(codes))
    current, taps = mac_column.read_circuit(path, codes, VDD, True)
    assert current[5] == pytest.approx(250.001e-12, rel=1e-9)
    assert current[0] == pytest.approx(1e-15, rel=1e-9)
    assert taps == pytest.approx(TRACK_TAPS, abs=1e-12)


def test_circuit_taps_come_from_code_one(tmp_path):
    vectors = circuit_vectors([5, 1])
    for k in range(1, 32):
        vectors[f"tap{k}"][0] += 0.3e-3
    vectors["level"][0] += 0.3e-3
    _, taps = mac_column.read_circuit(write_raw(tmp_path / "circuit.raw", vectors), [1, 5], VDD, True)
    assert taps == pytest.approx(TRACK_TAPS, abs=1e-12)


def test_circuit_fails_on_a_missing_file(tmp_path):
    with pytest.raises(RawError):
        mac_column.read_circuit(tmp_path / "circuit.raw", [1], VDD, True)


def test_circuit_fails_on_a_truncated_file(tmp_path):
    path = write_raw(tmp_path / "circuit.raw", circuit_vectors([1, 2]), truncate=8)
    with pytest.raises(RawError):
        mac_column.read_circuit(path, [1, 2], VDD, True)


def test_circuit_fails_on_a_missing_code(tmp_path):
    path = write_raw(tmp_path / "circuit.raw", circuit_vectors([1, 2]))
    with pytest.raises(MeasureError, match="once each"):
        mac_column.read_circuit(path, [1, 2, 3], VDD, True)


def test_circuit_fails_without_code_one(tmp_path):
    path = write_raw(tmp_path / "circuit.raw", circuit_vectors([2, 3]))
    with pytest.raises(MeasureError, match="code 1"):
        mac_column.read_circuit(path, [2, 3], VDD, True)


def test_circuit_fails_off_its_tap(tmp_path):
    vectors = circuit_vectors([1, 9])
    vectors["level"][1] += 1e-3
    with pytest.raises(MeasureError, match="code 9"):
        mac_column.read_circuit(write_raw(tmp_path / "circuit.raw", vectors), [1, 9], VDD, True)


def test_circuit_fails_on_taps_not_rising(tmp_path):
    vectors = circuit_vectors([1, 9])
    vectors["tap12"], vectors["tap13"] = vectors["tap13"], vectors["tap12"]
    with pytest.raises(MeasureError, match="not rising"):
        mac_column.read_circuit(write_raw(tmp_path / "circuit.raw", vectors), [1, 9], VDD, True)


def test_circuit_ready_counts_in_track_mode_only(tmp_path):
    path = write_raw(tmp_path / "circuit.raw", circuit_vectors([1, 9], TAPS, ready=0.0))
    current, _ = mac_column.read_circuit(path, [1, 9], VDD, False)
    assert current[9] == pytest.approx(450.001e-12, rel=1e-9)
    with pytest.raises(MeasureError, match="READY"):
        mac_column.read_circuit(path, [1, 9], VDD, True)


def test_csv_holds_every_vector(tmp_path):
    codes = np.array([[3, 0], [1, 2], [5, 5]])
    path = tmp_path / "mac.csv"
    mac_column.write_csv(path, codes, [3e-12, 3e-12, 10e-12], [3.1e-12, 2.9e-12, 10.5e-12], [3e-12], [3.2e-12])
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert [row["code_sum"] for row in rows] == ["3", "3", "10"]
    assert float(rows[2]["column_a"]) == pytest.approx(10.5e-12)
    assert rows[0]["circuit_a"] != "" and rows[1]["circuit_a"] == ""


# DECKS

@pytest.fixture
def environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


def test_model_column_takes_the_model_from_its_card(environment):
    codes = np.array([[3] * 16, [0] * 16])
    deck = mac_column.model_column_deck(card().replace("denlog_va", "denlog_track"), codes, VDD, "x.osdi", "c.raw")
    assert sum(line.startswith("nrow") and line.endswith(" 0 denlog_track") for line in deck) == 16
    assert deck[deck.index(".control") + 1] == "pre_osdi x.osdi"
    assert deck[-3].startswith("write c.raw column level1 ")


def test_model_column_fails_without_a_card(environment):
    with pytest.raises(ValueError):
        mac_column.model_column_deck("* no card", np.array([[1] * 16]), VDD, "x.osdi", "c.raw")


@pytest.mark.parametrize("track", [False, True])
def test_circuit_deck_sets_the_mode(environment, track):
    deck = mac_column.circuit_deck([1, 6], VDD, track, "p.raw")
    assert ("vtrack track 0 {vdd}" in deck) == track and ("vtrack track 0 0" in deck) != track
    assert ("optran 0 1 1 100n 10u 0" in deck) == track
    assert deck.count("op") == 2
    second = deck[deck.index("let code[0] = 1"):].index("alter vcode0 dc = 0")
    assert second > 0 and "alter vcode1 dc = 1.8" in deck and "alter vcode2 dc = 1.8" in deck
    assert "let tap31[1] = {$point}.v(xdut.xcore.t31)" in deck and "let tap1[0] = {$point}.v(xdut.t1)" in deck


# BENCH

def fake_simulate(unit, bow=None):
    """Writes what each deck would write for cells whose current is k*UNIT, times 1 + BOW[k] in the model's
    column, and logs the decks it was given."""
    bow = bow or {}
    log = []

    def simulate(folder, name, lines, outputs):
        log.append(name)
        path = os.path.join(folder, outputs[0])
        if name.startswith("circuit"):
            codes = [int(line.split("] = ")[1]) for line in lines if line.startswith("let code[")]
            taps = TRACK_TAPS if name.endswith("track") else TAPS
            write_raw(path, circuit_vectors(codes, taps, unit))
        else:
            codes = mac_column.code_vectors()
            taps = [float(field.split("=")[1]) for field in lines[3].split()[3:35]]
            vectors = column_vectors(codes, unit, taps)
            applied = np.vstack([np.ones((1, codes.shape[1]), dtype=int), codes])
            vectors["column"] = np.array([sum(k * unit * (1 + bow.get(k, 0)) for k in row) for row in applied])
            write_raw(path, vectors)
        return [path]
    return simulate, log


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_bench_known_answer(tmp_path, environment, corner):
    simulate, log = fake_simulate(50e-12, {31: 0.05})
    figures = mac_column.bench(str(tmp_path), corner, VDD, card(), TAPS, simulate, "x.osdi")
    codes = mac_column.code_vectors()
    expected = max(np.count_nonzero(row == 31) * 31 * 0.05 / row.sum() for row in codes) * 100
    for prefix in ("", "track_"):
        assert figures[f"{prefix}worst_pct"] == pytest.approx(expected, rel=1e-6)
    if corner == "tt":
        assert log == ["circuit_normal", "column_normal", "circuit_track", "column_track"]
        assert figures["track_circuit_worst_pct"] < 0.01
        first = codes[:mac_column.CIRCUIT_VECTORS]
        expected = max(np.count_nonzero(row == 31) * 31 * 0.05 / row.sum() for row in first) * 100
        assert figures["track_agreement_pct"] == pytest.approx(expected, abs=0.005)
    else:
        assert log == ["column_normal", "circuit_track", "column_track"]
        assert "track_circuit_worst_pct" not in figures
    for name in ("mac.csv", "mac_track.csv"):
        with open(tmp_path / name) as handle:
            assert len(list(csv.DictReader(handle))) == mac_column.VECTORS


def test_bench_takes_the_track_taps_from_the_circuit(tmp_path, environment):
    decks = {}
    simulate, _ = fake_simulate(50e-12)

    def keep(folder, name, lines, outputs):
        decks[name] = lines
        return simulate(folder, name, lines, outputs)
    mac_column.bench(str(tmp_path), "ff_hot", VDD, card(), TAPS, keep, "x.osdi")
    assert decks["column_normal"][3] == card()
    assert decks["column_track"][3] == mac_column.track_card(card(), TRACK_TAPS)
