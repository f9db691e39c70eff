import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import measure  # noqa: E402
from measure import MeasureError, law  # noqa: E402
from ngraw import RawError, read_raw  # noqa: E402
from rawwrite import write_raw  # noqa: E402

VREF = 0.4
VDD = 1.8
STEP = 0.5e-9


def bits(code):
    return {f"v(code{bit})": VDD * ((code >> bit) & 1) for bit in range(5)}


def stepped(order, dwell, tau, start_level=None):
    """WL visiting the codes of ORDER, each for DWELL, settling exponentially with TAU from the previous level."""
    time = np.arange(0, len(order) * dwell + STEP / 2, STEP)
    wave = np.zeros_like(time)
    codes = np.zeros(len(time), dtype=int)
    level = law(order[0], VREF) if start_level is None else start_level
    for index, code in enumerate(order):
        inside = (time >= index * dwell) & (time < (index + 1) * dwell)
        if index == len(order) - 1:
            inside |= time >= index * dwell
        target = law(code, VREF)
        elapsed = time[inside] - index * dwell
        wave[inside] = target + (level - target) * np.exp(-elapsed / tau)
        codes[inside] = code
        level = wave[inside][-1]
    vectors = {"time": time, "v(wl)": wave}
    for bit in range(5):
        vectors[f"v(code{bit})"] = VDD * ((codes >> bit) & 1)
    return vectors


def run(tmp_path, bench, vectors, **options):
    path = tmp_path / f"{bench}.raw"
    write_raw(path, vectors, **options)
    return measure.BENCHES[bench](read_raw(path), VREF, VDD)


# LAW

def law_case(order, offset=None):
    vectors = stepped(order, 200e-9, 2e-9)
    codes = sum(((vectors[f"v(code{bit})"] > VDD / 2).astype(int) << bit) for bit in range(5))
    vectors["i(vdrain)"] = -1e-9 * np.maximum(codes, 0.01) ** 1.0
    if offset:
        code, volts = offset
        vectors["v(wl)"] = vectors["v(wl)"] + volts * (codes == code)
    return vectors


def test_law_ideal_ladder(tmp_path):
    figures = run(tmp_path, "law", law_case(list(range(32))))
    assert figures["error_mv"] < 1e-3
    assert figures["min_step_mv"] == pytest.approx((law(31, VREF) - law(30, VREF)) * 1e3, rel=1e-3)
    assert figures["exponent"] == pytest.approx(1.0, abs=1e-6)


def test_law_same_in_both_orders(tmp_path):
    up = run(tmp_path, "law", law_case(list(range(32)), offset=(5, 1.5e-3)))
    down = run(tmp_path, "law", law_case(list(range(31, -1, -1)), offset=(5, 1.5e-3)))
    assert up["error_mv"] == pytest.approx(1.5, abs=1e-3)
    for name in up:
        assert down[name] == pytest.approx(up[name], abs=1e-6)


def test_law_catches_a_high_code_zero(tmp_path):
    assert run(tmp_path, "law", law_case(list(range(32)), offset=(0, 3e-3)))["error_mv"] == pytest.approx(3.0, abs=1e-3)


def test_law_catches_a_missing_step(tmp_path):
    vectors = law_case(list(range(32)), offset=(20, -(law(20, VREF) - law(19, VREF))))
    assert run(tmp_path, "law", vectors)["min_step_mv"] == pytest.approx(0.0, abs=1e-6)


def test_law_fails_on_a_missing_code(tmp_path):
    with pytest.raises(MeasureError, match="never held"):
        run(tmp_path, "law", law_case([k for k in range(32) if k != 17]))


def test_law_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        run(tmp_path, "law", law_case(list(range(32))), truncate=100)


# WAKE

def wake_case(order, taus, floor=None):
    """PD high for 200 ns, then low for 400 ns, per code; WL falls from VREF with the code's own tau."""
    dwell, asleep = 600e-9, 200e-9
    time = np.arange(0, len(order) * dwell + STEP / 2, STEP)
    wave = np.zeros_like(time)
    pd = np.full_like(time, VDD)
    codes = np.zeros(len(time), dtype=int)
    for index, code in enumerate(order):
        begin = index * dwell
        segment = (time >= begin) & (time < begin + dwell)
        codes[segment] = code
        awake = segment & (time >= begin + asleep)
        pd[awake] = 0
        target = law(code, VREF) if floor is None else floor
        elapsed = time[awake] - begin - asleep
        wave[awake] = target + (VREF - target) * np.exp(-elapsed / taus[code]) if code else 0
    codes[time >= len(order) * dwell] = order[-1]
    vectors = {"time": time, "v(wl)": wave, "v(pd)": pd}
    for bit in range(5):
        vectors[f"v(code{bit})"] = VDD * ((codes >> bit) & 1)
    return vectors


def expected_wake(code, tau):
    return tau * math.log((VREF - law(code, VREF)) / measure.BAND)


def test_wake_known_answer(tmp_path):
    taus = {k: 5e-9 for k in range(32)}
    taus[1] = 12e-9
    figures = run(tmp_path, "wake", wake_case(list(range(32)), taus))
    assert figures["worst_code"] == 1
    assert figures["time_ns"] == pytest.approx(expected_wake(1, 12e-9) * 1e9, abs=0.6)


def test_wake_same_in_both_orders(tmp_path):
    taus = {k: 4e-9 + 0.2e-9 * k for k in range(32)}
    up = run(tmp_path, "wake", wake_case(list(range(32)), taus))
    down = run(tmp_path, "wake", wake_case(list(range(31, -1, -1)), taus))
    assert up == pytest.approx(down)
    worst = max(range(1, 32), key=lambda k: expected_wake(k, taus[k]))
    assert up["worst_code"] == worst


def test_wake_fails_on_a_flat_line(tmp_path):
    vectors = wake_case(list(range(32)), {k: 5e-9 for k in range(32)})
    vectors["v(wl)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="from the law"):
        run(tmp_path, "wake", vectors)


def test_wake_fails_on_a_slow_tail(tmp_path):
    taus = {k: 5e-9 for k in range(32)}
    taus[9] = 150e-9
    with pytest.raises(MeasureError, match="moving|from the law"):
        run(tmp_path, "wake", wake_case(list(range(32)), taus))


def test_wake_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "wake", wake_case(list(range(32)), {k: 5e-9 for k in range(32)}), truncate=8)


# SETTLE

def settle_case(order=(0, 31, 0), rise_tau=3e-9, fall_tau=6e-9):
    dwell = 400e-9
    time = np.arange(0, len(order) * dwell + STEP / 2, STEP)
    wave = np.zeros_like(time)
    codes = np.zeros(len(time), dtype=int)
    level = law(order[0], VREF)
    for index, code in enumerate(order):
        inside = (time >= index * dwell) & ((time < (index + 1) * dwell) | (index == len(order) - 1))
        target = law(code, VREF)
        tau = rise_tau if target > level else fall_tau
        wave[inside] = target + (level - target) * np.exp(-(time[inside] - index * dwell) / tau)
        codes[inside] = code
        level = wave[inside][-1]
    vectors = {"time": time, "v(wl)": wave}
    for bit in range(5):
        vectors[f"v(code{bit})"] = VDD * ((codes >> bit) & 1)
    return vectors


def test_settle_known_answer_and_edges_not_swapped(tmp_path):
    figures = run(tmp_path, "settle", settle_case())
    span = law(31, VREF) / measure.BAND
    assert figures["rise_ns"] == pytest.approx(3 * math.log(span), abs=0.6)
    assert figures["fall_ns"] == pytest.approx(6 * math.log(span), abs=0.6)


def test_settle_same_in_both_orders(tmp_path):
    up = run(tmp_path, "settle", settle_case((0, 31, 0)))
    down = run(tmp_path, "settle", settle_case((31, 0, 31)))
    assert up == pytest.approx(down, abs=0.6)


def test_settle_fails_on_a_flat_line(tmp_path):
    vectors = settle_case()
    vectors["v(wl)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="from the law"):
        run(tmp_path, "settle", vectors)


def test_settle_fails_on_a_slow_tail(tmp_path):
    with pytest.raises(MeasureError, match="moving|from the law"):
        run(tmp_path, "settle", settle_case(rise_tau=80e-9))


def test_settle_fails_without_both_steps(tmp_path):
    with pytest.raises(MeasureError, match="no fall step"):
        run(tmp_path, "settle", settle_case((0, 31)))


def test_settle_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "settle", settle_case(), truncate=1)


# SUPPLY

def supply_case(active=12e-6, sleep=40e-9, reference_share=0.8):
    time = np.arange(0, 7e-6 + 1e-9, 2e-9)
    drawn = np.where(time < 3e-6, active, sleep)
    pd = np.where(time < 3e-6, 0.0, VDD)
    return {"time": time, "v(pd)": pd,
            "i(vsupply)": -(1 - reference_share) * drawn, "i(vreference)": -reference_share * drawn}


def test_supply_known_answer(tmp_path):
    figures = run(tmp_path, "supply", supply_case())
    assert figures["active_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["sleep_na"] == pytest.approx(40.0, rel=1e-2)


def test_supply_counts_both_sources(tmp_path):
    half = run(tmp_path, "supply", supply_case(reference_share=0.5))
    assert half["active_ua"] == pytest.approx(12.0, rel=1e-3)


def test_supply_fails_without_power_down(tmp_path):
    vectors = supply_case()
    vectors["v(pd)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="rising edge"):
        run(tmp_path, "supply", vectors)


def test_supply_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "supply", supply_case(), truncate=50)


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")


# STROBE

def strobe_case(decay=2e-6, test_off=2.3e-6, strobe_on=2.15e-6):
    time = np.arange(0, 6.3e-6, 1e-9)
    test = np.where((time > 0.2e-6) & (time < test_off), VDD, 0.0)
    seq = np.where(time >= strobe_on, VDD * np.exp(-np.maximum(time - test_off, 0) / decay), 0.0)
    return {"time": time, "v(test)": test, "v(strobe)": seq}


def test_strobe_driven_low(tmp_path):
    vectors = strobe_case()
    vectors["v(strobe)"] = np.where(vectors["time"] < 2.3e-6, vectors["v(strobe)"], 0.002)
    assert run(tmp_path, "strobe", vectors)["idle_mv"] == pytest.approx(2.0, abs=1e-6)


def test_strobe_catches_a_slow_decay(tmp_path):
    figures = run(tmp_path, "strobe", strobe_case())
    assert figures["idle_mv"] == pytest.approx(VDD * math.exp(-20e-9 / 2e-6) * 1e3, rel=1e-2)


def test_strobe_fails_when_never_high(tmp_path):
    with pytest.raises(MeasureError, match="never high"):
        run(tmp_path, "strobe", strobe_case(strobe_on=3e-6))


def test_strobe_fails_without_test_falling(tmp_path):
    with pytest.raises(MeasureError, match="falling edge of TEST"):
        run(tmp_path, "strobe", strobe_case(test_off=9e-6))


def test_strobe_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "strobe", strobe_case(), truncate=3)
