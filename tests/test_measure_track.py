import json
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import measure_loop  # noqa: E402
import measure_track  # noqa: E402
from measure import MeasureError, law  # noqa: E402
from ngraw import RawError, read_raw  # noqa: E402
from rawwrite import write_raw  # noqa: E402

VREF = 0.4
VDD = 1.8
STEP = 0.5e-9
T1 = 0.33
TOP = 0.46


def run(tmp_path, bench, vectors, **options):
    path = tmp_path / f"{bench}.raw"
    write_raw(path, vectors, **options)
    return measure_track.BENCHES[bench](read_raw(path), VREF, VDD)


# TRACK MODE

T1_TT = 0.324
TOP_TT = 0.452
UNIT = 50e-12
UNIT_BLOCK = os.path.join(HERE, "cases", "track", "unit_block.sp")


def track_case(order=range(1, 32), unit=None, error=None):
    """Operating points with an ideal cell, I(k) = k*UNIT, the word line on its tap and READY high. ERROR
    (code, fraction) scales one code's current."""
    unit = UNIT if unit is None else unit
    codes = np.array(list(order), dtype=float)
    current = codes * unit
    if error:
        code, fraction = error
        current = np.where(codes == code, current * (1 + fraction), current)
    level = T1_TT + (TOP_TT - T1_TT) * np.log(codes) / np.log(32)
    return {"code": codes, "level": level, "current": current, "bottom": np.full(len(codes), T1_TT),
            "top": np.full(len(codes), TOP_TT), "ready": np.full(len(codes), VDD)}


def track(tmp_path, vectors, truncate=0):
    path = write_raw(tmp_path / "track_op.raw", vectors, truncate=truncate)
    return measure_track.track_figures(read_raw(path), VREF, VDD, unit=UNIT)


def test_track_ideal_cell(tmp_path):
    figures = track(tmp_path, track_case(unit=0.5 * UNIT))
    assert figures["prop_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["unit_ratio"] == pytest.approx(0.5, rel=1e-9)


def test_track_known_error(tmp_path):
    assert track(tmp_path, track_case(error=(31, 0.03)))["prop_pct"] == pytest.approx(3.0, rel=1e-6)
    assert track(tmp_path, track_case(error=(17, -0.02)))["prop_pct"] == pytest.approx(2.0, rel=1e-6)


def test_track_error_at_code_one_scales_every_ratio(tmp_path):
    figures = track(tmp_path, track_case(error=(1, 0.04)))
    assert figures["prop_pct"] == pytest.approx((1 - 1 / 1.04) * 100, rel=1e-6)
    assert figures["unit_ratio"] == pytest.approx(1.04, rel=1e-9)


def test_track_same_in_both_orders(tmp_path):
    up = track(tmp_path, track_case(range(1, 32), error=(9, 0.025)))
    down = track(tmp_path, track_case(range(31, 0, -1), error=(9, 0.025)))
    assert up == pytest.approx(down, rel=1e-12)
    assert up["prop_pct"] == pytest.approx(2.5, rel=1e-6)


def test_track_fails_on_a_missing_code(tmp_path):
    with pytest.raises(MeasureError, match="expected 1 to 31"):
        track(tmp_path, track_case([k for k in range(1, 32) if k != 20]))


def test_track_fails_when_ready_is_low(tmp_path):
    vectors = track_case()
    vectors["ready"][7] = 0.0
    with pytest.raises(MeasureError, match="READY is low at code 8"):
        track(tmp_path, vectors)


def test_track_fails_off_the_tap(tmp_path):
    vectors = track_case()
    vectors["level"][4] += 3e-3
    with pytest.raises(MeasureError, match="code 5"):
        track(tmp_path, vectors)


def test_track_fails_with_the_ends_swapped(tmp_path):
    vectors = track_case()
    vectors["bottom"], vectors["top"] = vectors["top"], vectors["bottom"]
    with pytest.raises(MeasureError, match="not above T1"):
        track(tmp_path, vectors)


def test_track_fails_without_current(tmp_path):
    vectors = track_case()
    vectors["current"][0] = 0.0
    with pytest.raises(MeasureError, match="no cell current"):
        track(tmp_path, vectors)


def test_track_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        track(tmp_path, track_case(), truncate=12)


def test_track_fails_on_a_garbled_file(tmp_path):
    path = write_raw(tmp_path / "track_op.raw", track_case())
    text = path.read_bytes().replace(b"No. Points: 31", b"No. Points: 3l")
    path.write_bytes(text)
    with pytest.raises(ValueError):
        measure_track.track_figures(read_raw(path), VREF, VDD, unit=UNIT)


def test_track_fails_without_a_vector(tmp_path):
    vectors = track_case()
    del vectors["ready"]
    with pytest.raises(RawError, match="ready"):
        track(tmp_path, vectors)


def test_track_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "track_op.raw", track_case(error=(31, 0.01)))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure_track.main(["measure_track.py", "track"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"prop_pct", "unit_ratio"}
    assert float(printed["prop_pct"]) == pytest.approx(1.0, rel=1e-4)


def test_track_ratio_against_the_block_law(tmp_path):
    path = write_raw(tmp_path / "track_op.raw", track_case(unit=0.9 * measure_track.unit_current_tt()))
    figures = measure_track.track_figures(read_raw(path), VREF, VDD)
    assert figures["unit_ratio"] == pytest.approx(0.9, rel=1e-9)


# UNIT CURRENT LAW

def unit_block(tmp_path, *edits):
    text = open(UNIT_BLOCK).read()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "unit_block.sp"
    path.write_text(text)
    return str(path)


def test_unit_current_known_answer():
    # 0.4 V over 8 x 78070.9 Ohm, over the master's 2 units and replica A's 6400
    assert measure_track.unit_current_tt(UNIT_BLOCK) == pytest.approx(50.034e-12, rel=2e-4)


def test_unit_current_follows_each_count(tmp_path):
    base = measure_track.unit_current_tt(UNIT_BLOCK)
    master = unit_block(tmp_path, ("l=20 m=2 mult=2", "l=20 m=4 mult=4"))
    assert measure_track.unit_current_tt(master) == pytest.approx(base / 2, rel=1e-9)
    mirror = unit_block(tmp_path, ("xpa DA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20",
                                   "xpa DA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=3 mult=3"))
    assert measure_track.unit_current_tt(mirror) == pytest.approx(base * 3, rel=1e-9)
    replica = unit_block(tmp_path, ("m=6400 mult=6400", "m=3200 mult=3200"))
    assert measure_track.unit_current_tt(replica) == pytest.approx(base * 2, rel=1e-9)


def test_unit_current_follows_the_string(tmp_path):
    base = measure_track.unit_current_tt(UNIT_BLOCK)
    longer = unit_block(tmp_path, ("xru3 RU3 RU4 VSS sky130_fd_pr__res_high_po_0p35 l=77.5",
                                   "xru3 RU3 RU4 VSS sky130_fd_pr__res_high_po_0p35 l=155.247"))
    # one piece twice its body: 9 x 78070.9 - 717.6 Ohm in all
    assert measure_track.unit_current_tt(longer) == pytest.approx(base * 8 * 78070.9 / (9 * 78070.9 - 717.6),
                                                                  rel=2e-4)


@pytest.mark.parametrize("edit, message", [
    (("xra DA GA", "xrx DA GA"), "xra is missing"),
    (("m=6400 mult=6400", "m=6400 mult=1"), "xra has m=6400 and mult=1"),
    (("xru5 RU5 RU6", "xru5 RU5 RU9"), "0 resistors of xru leave RU9"),
    (("xru2 RU2 RU3 VSS sky130_fd_pr__res_high_po_0p35 l=77.5",
      "xru2 RU2 RU3 VSS sky130_fd_pr__res_high_po_0p35 l=77.5\nxru8 RU2 RU3 VSS sky130_fd_pr__res_high_po_0p35 l=9"),
     "2 resistors of xru leave RU2"),
    (("xru6 RU6 RU7 VSS sky130_fd_pr__res_high_po_0p35 l=77.5", "xru6 RU6 RU7 VSS sky130_fd_pr__res_high_po_0p35"),
     "xru6 is sky130_fd_pr__res_high_po_0p35, not"),
    (("xpa DA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20",
      "xpa DA PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10"), "differs from replica A"),
    (("l=77.5\nxru1", "l=7x.5\nxru1"), "l=7x.5 is not a number"),
])
def test_unit_current_fails_on_a_broken_block(tmp_path, edit, message):
    with pytest.raises(MeasureError, match=message):
        measure_track.unit_current_tt(unit_block(tmp_path, edit))


def test_unit_current_fails_without_the_block(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        measure_track.unit_current_tt(str(tmp_path / "missing.sp"))


def test_track_command_fails_without_the_block(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "track_op.raw", track_case())
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(measure_track, "TRACK_BLOCK", str(tmp_path / "missing.sp"))
    assert measure_track.main(["measure_track.py", "track"]) == 1
    assert capsys.readouterr().out == ""


# TRACK WAKE

WAKE_DWELL = 1.5e-6
WAKE_LOW = 100e-9  # PD high or TRACK low at the start of each window


def track_wake_case(order=measure_track.TRACK_WAKE_CODES, ready_after=None, taus=None, bumps=None, early_ready=()):
    """PD windows with TRACK high, then TRACK windows with PD low, each code of ORDER once in each. WL sits
    at 0 (at its normal-mode level before TRACK rises, then falls with 1 ns) until READY, READY_AFTER[kind]
    after the edge, and then rises onto its tap with TAUS[kind][code]. BUMPS[(kind, code)] is a 5 ns bump of
    WL halfway to READY. Codes in EARLY_READY have READY high at the PD edge."""
    ready_after = ready_after or {"pd": 150e-9, "track": 200e-9}
    taus = taus or {kind: {k: 20e-9 for k in range(32)} for kind in ("pd", "track")}
    bumps = bumps or {}
    step = 1e-9
    time = np.arange(0, 2 * len(order) * WAKE_DWELL + step / 2, step)
    wave = np.zeros_like(time)
    pd = np.zeros_like(time)
    track = np.full_like(time, VDD)
    ready = np.zeros_like(time)
    codes = np.zeros(len(time), dtype=int)
    for half, kind in enumerate(("pd", "track")):
        for index, code in enumerate(order):
            begin = (half * len(order) + index) * WAKE_DWELL
            window = (time >= begin) & (time < begin + WAKE_DWELL)
            if half == 1 and index == len(order) - 1:
                window |= time >= begin
            codes[window] = code
            edge = begin + WAKE_LOW
            low = window & (time < edge)
            (pd if kind == "pd" else track)[low] = VDD if kind == "pd" else 0.0
            rise = edge + ready_after[kind]
            ready[window & (time >= rise)] = VDD
            if kind == "pd" and code in early_ready:
                ready[window & (time < edge + 5e-9)] = VDD
            if kind == "track":
                wave[low] = law(code, VREF)
                falling = window & (time >= edge) & (time < rise)
                wave[falling] = law(code, VREF) * np.exp(-(time[falling] - edge) / 1e-9)
            target = measure_track.track_law(code, T1, TOP)
            rising = window & (time >= rise)
            wave[rising] = target * (1 - np.exp(-(time[rising] - rise) / taus[kind][code]))
            if (kind, code) in bumps:
                middle = (edge + rise) / 2
                wave[window] += bumps[(kind, code)] * np.exp(-(((time[window] - middle) / 5e-9) ** 2))
    vectors = {"time": time, "v(wl)": wave, "v(pd)": pd, "v(track)": track, "v(xdut.ready)": ready,
               "v(xdut.t1)": np.full_like(time, T1), "v(xdut.top)": np.full_like(time, TOP)}
    for bit in range(5):
        vectors[f"v(code{bit})"] = VDD * ((codes >> bit) & 1)
    return vectors


def expected_track_wake(code, ready_after, tau):
    return (ready_after + tau * math.log(measure_track.track_law(code, T1, TOP) / measure_track.BAND)) * 1e9


def test_track_wake_known_answer(tmp_path):
    taus = {"pd": {k: 20e-9 for k in range(32)}, "track": {k: 20e-9 for k in range(32)}}
    taus["track"][1] = 60e-9
    figures = run(tmp_path, "track_wake", track_wake_case(taus=taus, bumps={("pd", 1): 0.4e-3}))
    assert figures["pd_time_ns"] == pytest.approx(expected_track_wake(31, 150e-9, 20e-9), abs=1.2)
    assert figures["pd_worst_code"] == 31
    assert figures["track_time_ns"] == pytest.approx(expected_track_wake(1, 200e-9, 60e-9), abs=1.2)
    assert figures["track_worst_code"] == 1
    assert figures["time_ns"] == figures["track_time_ns"]
    assert figures["early_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["ready_ns"] == pytest.approx(200, abs=1.2)


def test_track_wake_same_in_both_orders(tmp_path):
    taus = {"pd": {1: 60e-9, 31: 20e-9}, "track": {1: 15e-9, 31: 45e-9}}
    bumps = {("pd", 1): 0.2e-3, ("track", 31): 0.7e-3}
    up = run(tmp_path, "track_wake", track_wake_case(taus=taus, bumps=bumps))
    down = run(tmp_path, "track_wake", track_wake_case((31, 1), taus=taus, bumps=bumps))
    assert up == pytest.approx(down, abs=1.2)
    assert up["early_mv"] == pytest.approx(0.7, abs=1e-3)
    assert up["pd_worst_code"] == 1 and up["track_worst_code"] == 31
    assert up["pd_time_ns"] == pytest.approx(expected_track_wake(1, 150e-9, 60e-9), abs=1.2)


def test_track_wake_ignores_the_pull_down_after_track_rises(tmp_path):
    figures = run(tmp_path, "track_wake", track_wake_case())
    assert figures["early_mv"] < 1e-3


def test_track_wake_judges_no_hold_when_ready_comes_at_once(tmp_path):
    vectors = track_wake_case(ready_after={"pd": 150e-9, "track": 10e-9}, bumps={("pd", 31): 0.3e-3})
    figures = run(tmp_path, "track_wake", vectors)
    assert figures["early_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["track_time_ns"] == pytest.approx(expected_track_wake(31, 10e-9, 20e-9), abs=1.2)


def test_track_wake_fails_when_ready_is_high_in_power_down(tmp_path):
    with pytest.raises(MeasureError, match="already high"):
        run(tmp_path, "track_wake", track_wake_case(early_ready=(31,)))


def test_track_wake_fails_when_ready_never_rises(tmp_path):
    vectors = track_wake_case()
    vectors["v(xdut.ready)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="never rises"):
        run(tmp_path, "track_wake", vectors)


def test_track_wake_fails_on_a_flat_line(tmp_path):
    vectors = track_wake_case()
    vectors["v(wl)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="from the law"):
        run(tmp_path, "track_wake", vectors)


def test_track_wake_fails_on_a_slow_tail(tmp_path):
    taus = {"pd": {k: 20e-9 for k in range(32)}, "track": {k: 20e-9 for k in range(32)}}
    taus["pd"][31] = 300e-9
    with pytest.raises(MeasureError, match="moving|from the law"):
        run(tmp_path, "track_wake", track_wake_case(taus=taus))


def test_track_wake_fails_on_a_creeping_tail(tmp_path):
    # 1 mV more over 2 us moves by under 0.01 mV in 20 ns, but far more over the loops' longer tail
    vectors = track_wake_case()
    time = vectors["time"]
    begin = 2 * WAKE_DWELL + WAKE_LOW + 200e-9
    creeping = (time >= begin) & (time < 3 * WAKE_DWELL)
    vectors["v(wl)"][creeping] += 1e-3 * (1 - np.exp(-(time[creeping] - begin) / 2e-6))
    with pytest.raises(MeasureError, match="moving"):
        run(tmp_path, "track_wake", vectors)


def test_track_wake_fails_on_a_missing_code(tmp_path):
    with pytest.raises(MeasureError, match="never woken"):
        run(tmp_path, "track_wake", track_wake_case((31,)))


def test_track_wake_fails_on_a_code_outside_the_chosen_ones(tmp_path):
    with pytest.raises(MeasureError, match="code 16 woken"):
        run(tmp_path, "track_wake", track_wake_case((1, 16, 31)))


def test_track_wake_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        run(tmp_path, "track_wake", track_wake_case(), truncate=11)


# TRACK TEST MODE

TEST_ON = 1e-6
STROBES = [2.85e-6 + 1.6e-6 * k for k in range(4)]


def track_test_case(offsets=None, codes=(0, 1, 2, 3), t1_dip=0.0, strobes=STROBES):
    """TEST rises at TEST_ON with the ladder ends at T1 and TOP; TCODE steps to each of CODES 1.2 us before its
    strobe, and TBUS sits on the tap of the code plus OFFSETS[index] (V) from then on. T1_DIP lowers T1 and
    TBUS together from the first code change on, as a bus draw would."""
    offsets = offsets or [0.0] * len(codes)
    time = np.arange(0, 8e-6, 5e-9)
    test = np.where(time >= TEST_ON, VDD, 0.0)
    strobe = np.zeros_like(time)
    tbus = np.zeros_like(time)
    t1 = np.full_like(time, T1)
    code = np.zeros(len(time), dtype=int)
    for index, instant in enumerate(strobes):
        change = instant - 1.2e-6
        after = time >= change
        code[after] = codes[index]
        tbus[after] = measure_track.track_law(codes[index], T1, TOP) + offsets[index] - (t1_dip if index else 0)
        strobe[(time >= instant) & (time < instant + 100e-9)] = VDD
    t1[time >= strobes[0] - 1.2e-6] -= t1_dip
    vectors = {"time": time, "v(test)": test, "v(strobe)": strobe, "v(tbus)": tbus, "v(wl)": tbus,
               "v(xdut.t1)": t1, "v(xdut.top)": np.full_like(time, TOP), "v(xdut.ready)": np.full_like(time, VDD)}
    for bit in range(5):
        vectors[f"v(tcode{bit})"] = VDD * ((code >> bit) & 1)
    return vectors


def test_track_test_known_answer(tmp_path):
    figures = run(tmp_path, "track_test", track_test_case(offsets=[0.2e-3, -0.3e-3, 1.5e-3, 0.1e-3]))
    assert figures["error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["worst_code"] == 2
    assert figures["level_mv"] == pytest.approx((measure_track.track_law(2, T1, TOP) + 1.5e-3) * 1e3, abs=1e-6)


def test_track_test_worst_in_both_orders_and_signs(tmp_path):
    low = run(tmp_path, "track_test", track_test_case(offsets=[0.0, -1.2e-3, 0.0, 0.6e-3]))
    high = run(tmp_path, "track_test", track_test_case(offsets=[0.0, 0.6e-3, 0.0, -1.2e-3]))
    assert low["error_mv"] == pytest.approx(1.2, abs=1e-6) and low["worst_code"] == 1
    assert high["error_mv"] == pytest.approx(1.2, abs=1e-6) and high["worst_code"] == 3


def test_track_test_target_is_the_ladder_before_test(tmp_path):
    # T1 pulled down by the bus and the bus on the pulled T1: the error is the pull, not zero
    figures = run(tmp_path, "track_test", track_test_case(t1_dip=3e-3))
    assert figures["error_mv"] == pytest.approx(3.0, abs=1e-6)


def test_track_test_fails_when_the_ends_move_before_test(tmp_path):
    vectors = track_test_case()
    time = vectors["time"]
    vectors["v(xdut.t1)"] = vectors["v(xdut.t1)"] + 1e-3 * time / TEST_ON
    with pytest.raises(MeasureError, match="moving"):
        run(tmp_path, "track_test", vectors)


def test_track_test_fails_on_a_missing_strobe(tmp_path):
    with pytest.raises(MeasureError, match="3 rising strobe edges"):
        run(tmp_path, "track_test", track_test_case(codes=(0, 1, 2), strobes=STROBES[:3]))


def test_track_test_fails_on_a_wrong_code(tmp_path):
    with pytest.raises(MeasureError, match="strobe 2 found TCODE at 5"):
        run(tmp_path, "track_test", track_test_case(codes=(0, 1, 5, 3)))


def test_track_test_fails_when_ready_is_low_before_test(tmp_path):
    vectors = track_test_case()
    vectors["v(xdut.ready)"][vectors["time"] < 0.5e-6] = 0.0
    with pytest.raises(MeasureError, match="READY is low"):
        run(tmp_path, "track_test", vectors)


def test_track_test_fails_when_test_falls(tmp_path):
    vectors = track_test_case()
    vectors["v(test)"][(vectors["time"] > 5e-6) & (vectors["time"] < 5.1e-6)] = 0.0
    with pytest.raises(MeasureError, match="TEST"):
        run(tmp_path, "track_test", vectors)


def test_track_test_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        run(tmp_path, "track_test", track_test_case(), truncate=11)


# START-UP

def startup_case(ready_at=(12e-6,), falls=(), level=None, tau=50e-9, t1=T1, top=TOP):
    """VDD ramps from 0 over 10 us with code 31 on inputs that follow it; READY rises at each of READY_AT and
    falls at each of FALLS, and WL rises with TAU onto LEVEL (the tap by default) from the last rise."""
    time = np.arange(0, 20e-6, 5e-9)
    supply = VDD * np.minimum(time / 10e-6, 1)
    ready = np.zeros_like(time)
    for when, state in sorted([(rise, VDD) for rise in ready_at] + [(fall, 0.0) for fall in falls]):
        ready[time >= when] = state
    level = measure_track.track_law(31, t1, top) if level is None else level
    wave = np.zeros_like(time)
    if ready_at:
        after = time >= ready_at[-1]
        wave[after] = level * (1 - np.exp(-(time[after] - ready_at[-1]) / tau))
    vectors = {"time": time, "v(vdd)": supply, "v(wl)": wave, "v(xdut.ready)": ready,
               "v(xdut.t1)": np.full_like(time, t1), "v(xdut.top)": np.full_like(time, top)}
    for bit in range(5):
        vectors[f"v(code{bit})"] = supply
    return vectors


def test_startup_known_answer(tmp_path):
    figures = run(tmp_path, "startup", startup_case())
    assert figures["failed"] == 0
    assert figures["ready_us"] == pytest.approx(12, abs=0.01)


def test_startup_takes_the_last_ready(tmp_path):
    figures = run(tmp_path, "startup", startup_case(ready_at=(11e-6, 14e-6), falls=(12e-6,)))
    assert figures["failed"] == 0
    assert figures["ready_us"] == pytest.approx(14, abs=0.01)


def test_startup_fails_without_ready(tmp_path):
    assert run(tmp_path, "startup", startup_case(ready_at=()))["failed"] == 1


def test_startup_fails_when_ready_falls_again(tmp_path):
    assert run(tmp_path, "startup", startup_case(falls=(15e-6,)))["failed"] == 1


def test_startup_fails_off_the_tap(tmp_path):
    assert run(tmp_path, "startup", startup_case(level=measure_track.track_law(31, T1, TOP) - 3e-3))["failed"] == 1


def test_startup_fails_on_a_slow_tail(tmp_path):
    assert run(tmp_path, "startup", startup_case(ready_at=(19e-6,), tau=400e-9))["failed"] == 1


def test_startup_fails_on_dead_loops(tmp_path):
    assert run(tmp_path, "startup", startup_case(level=0.0, t1=0.0, top=0.0))["failed"] == 1


def test_startup_fails_without_the_ramp(tmp_path):
    vectors = startup_case()
    vectors["v(vdd)"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(MeasureError, match="not from 0"):
        run(tmp_path, "startup", vectors)


def test_startup_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        run(tmp_path, "startup", startup_case(), truncate=9)


# LOOP GAIN

with open(os.path.join(HERE, "cases", "loop", "two_pole.json")) as handle:
    LOOPS = json.load(handle)["loops"]

FREQUENCY = np.logspace(0, 10, 201)


def two_pole(loop, frequency=FREQUENCY):
    p1, p2 = loop["poles_hz"]
    return loop["dc_gain"] / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))


def loop_runs(loop, name, driver=1e3, load=1e3, gain=None):
    """The voltage and current runs of the loop broken at NAME, whose driving side is an inverting source of
    output resistance DRIVER into a LOAD to ground, scaled so that the loop gain itself is two_pole(LOOP), or
    GAIN where given."""
    driven, driving = measure_loop.LOOP_BREAKS[name]
    ratio = driver / load
    gain = (two_pole(loop) if gain is None else gain) * (1 + ratio)
    forward = 1 / (1 + gain + ratio)
    node = 1 / ((1 + gain) / driver + 1 / load)
    into_force = node * (1 + gain) / driver
    voltage_run = {"frequency": FREQUENCY, f"v({driven})": forward, f"v({driving})": forward - 1,
                   f"i(vbreak{name})": -forward / load}
    current_run = {"frequency": FREQUENCY, f"v({driven})": node, f"v({driving})": node,
                   f"i(vbreak{name})": into_force}
    return voltage_run, current_run


def loop_plots(tmp_path, voltage_run, current_run, name):
    paths = [write_raw(tmp_path / f"{name}_{run}.raw", run_vectors)
             for run, run_vectors in (("v", voltage_run), ("i", current_run))]
    return [read_raw(path) for path in paths]


def band_pass(unity, pole, low=3e5, frequency=FREQUENCY):
    """A buffer's loop gain with the slow loop closed: zero gain at DC, a double pole at LOW, then an
    integrator of unity-gain frequency near UNITY and one more POLE."""
    s = 1j * frequency
    return unity / low * (s / low) / (1 + s / low) ** 2 / (1 + s / pole)


def band_pass_answer(unity, pole, low=3e5):
    """Falling unity crossing and phase margin of band_pass, from a dense grid."""
    dense = np.logspace(6, 9, 300001)
    gain = band_pass(unity, pole, low, dense)
    crossing = np.nonzero((np.abs(gain[:-1]) > 1) & (np.abs(gain[1:]) <= 1))[0][0]
    return dense[crossing], 180 + np.degrees(np.angle(gain[crossing]))


def test_phase_margin_known_answer():
    for loop in LOOPS:
        margin, unity = measure_loop.phase_margin(FREQUENCY, two_pole(loop))
        assert margin == pytest.approx(loop["margin_deg"], abs=0.05)
        assert unity == pytest.approx(loop["unity_hz"], rel=2e-3)


def test_loop_gain_by_both_injections(tmp_path):
    loop = LOOPS[0]
    voltage_plot, current_plot = loop_plots(tmp_path, *loop_runs(loop, "t1"), "t1")
    frequency, gain = measure_loop.loop_gain(voltage_plot, current_plot, "t1")
    assert gain == pytest.approx(two_pole(loop), rel=1e-9)
    # the voltage injection alone would read twice the gain here, the driver being as stiff as the load
    voltage_only = -voltage_plot["v(t1_force)"] / voltage_plot["v(t1)"]
    assert abs(voltage_only[0]) == pytest.approx(2 * loop["dc_gain"] + 1, rel=1e-6)


def test_phase_margin_fails_without_gain():
    with pytest.raises(MeasureError, match="below unity"):
        measure_loop.phase_margin(FREQUENCY, two_pole(LOOPS[0]) / 5000)


def test_phase_margin_fails_on_positive_feedback():
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure_loop.phase_margin(FREQUENCY, -two_pole(LOOPS[0]))


def test_phase_margin_fails_without_a_crossing():
    with pytest.raises(MeasureError, match="stays above unity"):
        measure_loop.phase_margin(FREQUENCY[:100], two_pole(LOOPS[0], FREQUENCY[:100]))


def test_phase_margin_takes_the_worst_crossing():
    # a zero pair lifts the gain back over unity after its first crossing, and the third crossing is the worst
    def gain(frequency):
        s = 1j * frequency
        return 1000 / (1 + s / 1e3) * (1 + s / 2e6) ** 2 / (1 + s / 2e7) ** 2 / (1 + s / 5e7)
    margin, unity = measure_loop.phase_margin(FREQUENCY, gain(FREQUENCY))
    dense = np.logspace(0, 10, 20001)
    magnitude, phase = np.abs(gain(dense)), np.degrees(np.unwrap(np.angle(gain(dense))))
    crossing = np.nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))[0]
    assert len(crossing) == 3
    assert unity == pytest.approx(dense[crossing[0]], rel=0.01)
    assert margin == pytest.approx(180 + phase[crossing[-1]], abs=0.5)
    assert margin < 180 + phase[crossing[0]] - 60


def test_buffer_margin_known_answer():
    for unity, pole in ((12e6, 20e6), (8e6, 60e6)):
        margin, crossing = measure_loop.buffer_margin(FREQUENCY, band_pass(unity, pole))
        expected_unity, expected_margin = band_pass_answer(unity, pole)
        assert crossing == pytest.approx(expected_unity, rel=0.01)
        assert margin == pytest.approx(expected_margin, abs=0.5)
    # by hand: the crossing falls to 10.6 MHz, where the pole at 20 MHz takes 27.9 degrees of the integrator's
    # 90 and the double pole at 0.3 MHz gives back 3.2
    margin, crossing = measure_loop.buffer_margin(FREQUENCY, band_pass(12e6, 20e6))
    assert crossing == pytest.approx(10.6e6, rel=0.01)
    assert margin == pytest.approx(65.3, abs=0.5)


def test_buffer_margin_reads_an_inverted_loop_as_unstable():
    margin, _ = measure_loop.buffer_margin(FREQUENCY, -band_pass(12e6, 20e6))
    assert margin == pytest.approx(band_pass_answer(12e6, 20e6)[1] - 180, abs=0.5)


def test_buffer_margin_skips_the_rising_crossing():
    # the gain rises through unity near the slow loop's crossover, where the phase leads by about 90 degrees
    gain = band_pass(12e6, 20e6)
    rising = np.nonzero((np.abs(gain[:-1]) <= 1) & (np.abs(gain[1:]) > 1))[0]
    assert len(rising) == 1
    assert measure_loop.buffer_margin(FREQUENCY, gain)[0] < 70


def test_buffer_margin_takes_the_worst_falling_crossing():
    # a resonance above the first crossing lifts the gain over unity again and crosses at a worse phase
    s = 1j * FREQUENCY
    peak = 1 / (1 + s * 0.01 / 2e8 + (s / 2e8) ** 2)
    gain = band_pass(12e6, 60e6) * peak
    index = np.nonzero((np.abs(gain[:-1]) > 1) & (np.abs(gain[1:]) <= 1))[0]
    assert len(index) == 2
    margin, unity = measure_loop.buffer_margin(FREQUENCY, gain)
    first = measure_loop.buffer_margin(FREQUENCY[:index[0] + 2], gain[:index[0] + 2])
    assert unity == pytest.approx(first[1], rel=1e-9)
    assert margin < first[0] - 30


def test_buffer_margin_fails_without_gain():
    with pytest.raises(MeasureError, match="below unity"):
        measure_loop.buffer_margin(FREQUENCY, band_pass(12e6, 20e6) / 100)


def test_buffer_margin_fails_above_unity_at_the_top():
    short = FREQUENCY < 5e6
    with pytest.raises(MeasureError, match="stays above unity"):
        measure_loop.buffer_margin(FREQUENCY[short], band_pass(12e6, 20e6, frequency=FREQUENCY[short]))


def test_loop_gain_of_a_buffer_break(tmp_path):
    gain = band_pass(12e6, 20e6)
    plots = loop_plots(tmp_path, *loop_runs(None, "bufferb", driver=50, load=1e6, gain=gain), "bufferb")
    assert measure_loop.loop_gain(*plots, "bufferb")[1] == pytest.approx(gain, rel=1e-9)


def supply_case(corner=1e6, level=0.5, frequency=np.logspace(1, 7, 61)):
    """WL against VDD rising as a first-order high pass of CORNER to LEVEL."""
    s = 1j * frequency
    return {"frequency": frequency, "v(wl)": level * (s / corner) / (1 + s / corner),
            "v(vdd)": np.ones(len(frequency))}


def supply(tmp_path, vectors, truncate=0):
    return measure_loop.supply_figures(read_raw(write_raw(tmp_path / "loop_supply.raw", vectors,
                                                           truncate=truncate)))


def test_supply_known_answer(tmp_path):
    figures = supply(tmp_path, supply_case())
    assert figures["supply_100khz"] == pytest.approx(0.5 * 0.1 / math.sqrt(1.01), rel=1e-3)
    assert figures["supply_1mhz"] == pytest.approx(0.5 / math.sqrt(2), rel=1e-3)
    assert figures["supply_10mhz"] == pytest.approx(0.5 * 10 / math.sqrt(101), rel=1e-3)
    assert figures["supply_worst"] == pytest.approx(figures["supply_10mhz"], rel=1e-9)


@pytest.mark.parametrize("falling", [False, True])
def test_supply_worst_in_both_orders(tmp_path, falling):
    vectors = supply_case()
    # a resonance at 200 kHz, rising or falling across the band, and a larger value above 10 MHz that is out
    frequency = np.logspace(1, 8, 71)
    level = np.interp(np.log10(frequency), [1, 5.3, 7, 8], [0.01, 0.8, 0.2, 5] if falling else [0.2, 0.8, 0.01, 5])
    vectors = {"frequency": frequency, "v(wl)": level, "v(vdd)": np.ones(len(frequency))}
    figures = supply(tmp_path, vectors)
    assert figures["supply_worst"] == pytest.approx(np.max(level[frequency <= 1.0001e7]), rel=1e-9)
    assert figures["supply_worst"] < 1


def test_supply_fails_short_of_the_band(tmp_path):
    with pytest.raises(MeasureError, match="covers"):
        supply(tmp_path, supply_case(frequency=np.logspace(1, 6, 51)))


def test_supply_fails_without_vdd(tmp_path):
    vectors = supply_case()
    del vectors["v(vdd)"]
    with pytest.raises(RawError, match="v\\(vdd\\)"):
        supply(tmp_path, vectors)


def test_supply_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        supply(tmp_path, supply_case(), truncate=30)


def loop_folder(tmp_path, loops, ready=VDD, step=None):
    """Every file of the loop bench, with LOOPS[case] as each case's loop gain, and the response STEP to a step
    of VREF: (T1 overshoot share, TOP time constant)."""
    for point in measure_loop.LOOP_POINTS:
        code = int(point.split("_")[0][4:])
        write_raw(tmp_path / f"loop_{point}_op.raw", {"v(t1)": [T1], "v(top)": [TOP],
                                                     "v(wl)": [measure_track.track_law(code, T1, TOP)],
                                                     "v(ready)": [ready]})
    for case in measure_loop.LOOP_CASES:
        voltage_run, current_run = loop_runs(None, case.split("_")[0], gain=loops[case])
        write_raw(tmp_path / f"loop_{case}_v.raw", voltage_run)
        write_raw(tmp_path / f"loop_{case}_i.raw", current_run)
    write_raw(tmp_path / "loop_supply.raw", supply_case())
    write_raw(tmp_path / "loop_step.raw", step_case(*(step or (0.163, 1e-6))))
    return tmp_path


SLOW_CASES = [case for case in measure_loop.LOOP_CASES if case.split("_")[0] in measure_loop.SLOW_BREAKS]
BUFFER_CASES = [case for case in measure_loop.LOOP_CASES if case.split("_")[0] in measure_loop.BUFFER_BREAKS]


def loop_gains(slow=None, buffer=None):
    """Each case's loop gain: two_pole(LOOPS[0]) for the slow loops and band_pass(12 MHz, 20 MHz) for the
    buffers, or the gains that SLOW and BUFFER name for single cases."""
    gains = {case: two_pole(LOOPS[0]) for case in SLOW_CASES}
    gains.update({case: band_pass(12e6, 20e6) for case in BUFFER_CASES})
    gains.update(slow or {})
    gains.update(buffer or {})
    return gains


def step_case(overshoot, tau, size=4e-3):
    """VREF steps by 10 % at 2 us; T1 answers as a second-order loop with the given OVERSHOOT share, TOP as a
    first-order one with TAU."""
    time = np.arange(0, 20e-6, 2e-9)
    after = np.maximum(time - 2e-6, 0)
    zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    natural = 2 * math.pi * 1e6
    damped = natural * math.sqrt(1 - zeta ** 2)
    second = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after)
                                                    + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return {"time": time, "v(vref)": np.where(time < 2e-6, VREF, 1.1 * VREF),
            "v(t1)": T1 + size * second, "v(top)": TOP + size * (1 - np.exp(-after / tau)),
            "v(wl)": np.full_like(time, TOP)}


def loop_command(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure_track.main(["measure_track.py", "loop"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


def test_loop_known_answer(tmp_path, monkeypatch, capsys):
    status, figures = loop_command(loop_folder(tmp_path, loop_gains()), monkeypatch, capsys)
    assert status == 0
    assert figures["margin_deg"] == pytest.approx(LOOPS[0]["margin_deg"], abs=0.05)
    assert figures["unity_mhz"] == pytest.approx(LOOPS[0]["unity_hz"] * 1e-6, rel=2e-3)
    unity, margin = band_pass_answer(12e6, 20e6)
    assert figures["buffer_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["buffer_unity_mhz"] == pytest.approx(unity * 1e-6, rel=0.01)
    assert figures["supply_1mhz"] == pytest.approx(0.5 / math.sqrt(2), rel=1e-3)
    assert figures["step_t1_mv"] == pytest.approx(4, rel=1e-3)
    assert figures["step_t1_overshoot_pct"] == pytest.approx(16.3, abs=0.1)
    assert figures["step_top_overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["step_top_settle_us"] == pytest.approx(math.log(10), abs=0.01)


@pytest.mark.parametrize("worst", [SLOW_CASES[0], SLOW_CASES[-1]])
def test_loop_worst_case_in_both_orders(tmp_path, monkeypatch, capsys, worst):
    gains = loop_gains(slow={worst: two_pole(LOOPS[1])})
    status, figures = loop_command(loop_folder(tmp_path, gains), monkeypatch, capsys)
    assert status == 0
    assert figures["margin_deg"] == pytest.approx(LOOPS[1]["margin_deg"], abs=0.05)
    assert figures["unity_mhz"] == pytest.approx(LOOPS[1]["unity_hz"] * 1e-6, rel=2e-3)
    assert figures[f"{worst}_margin_deg"] == pytest.approx(LOOPS[1]["margin_deg"], abs=0.05)
    assert figures["buffer_margin_deg"] == pytest.approx(band_pass_answer(12e6, 20e6)[1], abs=0.5)


@pytest.mark.parametrize("worst", [BUFFER_CASES[0], BUFFER_CASES[-1]])
def test_loop_worst_buffer_in_both_orders(tmp_path, monkeypatch, capsys, worst):
    gains = loop_gains(buffer={worst: band_pass(8e6, 8e6)})
    status, figures = loop_command(loop_folder(tmp_path, gains), monkeypatch, capsys)
    assert status == 0
    unity, margin = band_pass_answer(8e6, 8e6)
    assert figures["buffer_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["buffer_unity_mhz"] == pytest.approx(unity * 1e-6, rel=0.01)
    assert figures[f"{worst}_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["margin_deg"] == pytest.approx(LOOPS[0]["margin_deg"], abs=0.05)


def test_loop_fails_when_not_ready(tmp_path, monkeypatch, capsys):
    status, figures = loop_command(loop_folder(tmp_path, loop_gains(), ready=0.0), monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    folder = loop_folder(tmp_path, loop_gains())
    os.remove(folder / f"loop_{BUFFER_CASES[3]}_i.raw")
    status, figures = loop_command(folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_without_the_supply_run(tmp_path, monkeypatch, capsys):
    folder = loop_folder(tmp_path, loop_gains())
    os.remove(folder / "loop_supply.raw")
    status, figures = loop_command(folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    folder = loop_folder(tmp_path, loop_gains())
    path = folder / f"loop_{measure_loop.LOOP_CASES[5]}_v.raw"
    data = path.read_bytes()
    path.write_bytes(data.replace(b"No. Variables: 4", b"No. Variables: 5"))
    status, figures = loop_command(folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_on_a_truncated_file(tmp_path, monkeypatch, capsys):
    folder = loop_folder(tmp_path, loop_gains())
    case = measure_loop.LOOP_CASES[2]
    write_raw(folder / f"loop_{case}_i.raw", loop_runs(LOOPS[0], case.split("_")[0])[1], truncate=40)
    status, figures = loop_command(folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_on_runs_of_other_frequencies(tmp_path):
    voltage_run, current_run = loop_runs(LOOPS[0], "top")
    current_run["frequency"] = FREQUENCY * 1.01
    with pytest.raises(MeasureError, match="differ in frequency"):
        measure_loop.loop_gain(*loop_plots(tmp_path, voltage_run, current_run, "top"), "top")


def test_loop_fails_without_a_step_response(tmp_path):
    vectors = step_case(0.163, 1e-6)
    vectors["v(top)"] = np.full_like(vectors["time"], TOP)
    with pytest.raises(MeasureError, match="TOP moves by"):
        measure_loop.step_figures(read_raw(write_raw(tmp_path / "loop_step.raw", vectors)))


def test_loop_fails_on_a_slow_step_response(tmp_path):
    with pytest.raises(MeasureError, match="moving"):
        measure_loop.step_figures(read_raw(write_raw(tmp_path / "loop_step.raw", step_case(0.163, 8e-6))))


def test_reader_reads_a_complex_plot(tmp_path):
    vectors = {"frequency": FREQUENCY, "v(x)": two_pole(LOOPS[0])}
    plot = read_raw(write_raw(tmp_path / "ac.raw", vectors))
    assert plot["frequency"].dtype == float
    assert plot["v(x)"] == pytest.approx(vectors["v(x)"], rel=1e-12)
