import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)

import model_bench  # noqa: E402
import model_decks  # noqa: E402
from measure import MeasureError, law  # noqa: E402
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
