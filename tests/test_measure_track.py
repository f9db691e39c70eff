import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import measure_track  # noqa: E402
from measure import BAND, MeasureError, law  # noqa: E402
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
    return (ready_after + tau * math.log(measure_track.track_law(code, T1, TOP) / BAND)) * 1e9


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
