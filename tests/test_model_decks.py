import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_decks  # noqa: E402
from measure import law  # noqa: E402
from model_decks import SimulationError  # noqa: E402

VREF = 0.4
VDD = 1.8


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
