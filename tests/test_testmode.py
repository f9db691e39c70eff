import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import testmode  # noqa: E402
from rawwrite import write_raw as write_vectors  # noqa: E402

VDD = 1.8
VREF = 0.4
STEP = 5e-9
TEST_ON = 0.2e-6
RESET_OFF = 1.0e-6
DWELL = 1.6e-6
STROBE_DELAY = 1.2e-6
TAU = 100e-9
NAMES = ["time", "v(tbus)", "v(strobe)", "v(test)", "v(wl)"] + [f"v(tcode{bit})" for bit in range(5)]


def law(code, vref=VREF):
    return 0.0 if code == 0 else vref * (0.6875 + 0.3125 * math.log(code) / math.log(32))


def write_raw(path, vectors, names=NAMES):
    return write_vectors(path, {name: vectors[name] for name in names})


def waveform(dwells=32, codes=None, levels=None, tau=TAU, vdd=VDD):
    """Tester view of an ideal ladder: TBUS settles with time constant tau to the level of each dwell's code."""
    codes = [index % 32 for index in range(dwells)] if codes is None else codes
    levels = [law(code) for code in codes] if levels is None else levels
    stop = RESET_OFF + dwells * DWELL - 50e-9
    time = np.arange(0.0, stop, STEP)

    test = np.where(time >= TEST_ON, vdd, 0.0)
    strobe = np.zeros_like(time)
    tbus = np.zeros_like(time)
    bits = np.zeros((5, len(time)))
    start = 0.0
    for index in range(dwells):
        change = RESET_OFF + index * DWELL
        inside = (time >= change) & (time < change + DWELL)
        elapsed = time[inside] - change
        tbus[inside] = levels[index] + (start - levels[index]) * np.exp(-elapsed / tau)
        start = levels[index] + (start - levels[index]) * math.exp(-DWELL / tau)
        strobe[inside & (time >= change + STROBE_DELAY)] = vdd
        for bit in range(5):
            if codes[index] >> bit & 1:
                bits[bit, inside] = vdd

    vectors = {"time": time, "v(tbus)": tbus, "v(strobe)": strobe, "v(test)": test, "v(wl)": tbus.copy()}
    vectors.update({f"v(tcode{bit})": bits[bit] for bit in range(5)})
    return vectors


def offset_levels(offsets):
    return [law(code) + offsets.get(code, 0.0) for code in range(32)]


def run(path, monkeypatch, capsys, vref=VREF, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_VREF", str(vref))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    status = testmode.main([str(path)])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures


# KNOWN ANSWERS
def test_ideal_ladder_settled(tmp_path, monkeypatch, capsys):
    status, figures = run(write_raw(tmp_path / "testmode.raw", waveform()), monkeypatch, capsys)
    assert status == 0
    assert figures["error_mv"] < 0.005


def test_known_offset(tmp_path, monkeypatch, capsys):
    levels = offset_levels({13: 1.25e-3})
    status, figures = run(write_raw(tmp_path / "testmode.raw", waveform(levels=levels)), monkeypatch, capsys)
    assert status == 0
    assert figures["error_mv"] == pytest.approx(1.25, abs=0.002)


def test_negative_offset_counts_by_magnitude(tmp_path, monkeypatch, capsys):
    levels = offset_levels({7: -1.1e-3, 22: 0.6e-3})
    status, figures = run(write_raw(tmp_path / "testmode.raw", waveform(levels=levels)), monkeypatch, capsys)
    assert status == 0
    assert figures["error_mv"] == pytest.approx(1.1, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.8e-3, -1.7e-3), (-1.7e-3, 0.8e-3)])
def test_worst_in_either_order(tmp_path, first, second):
    plot = waveform(levels=offset_levels({2: first, 20: second}))
    error_mv, code, _ = testmode.measure(plot, VREF, VDD)
    assert error_mv == pytest.approx(1.7, abs=0.002)
    assert code == (20 if abs(second) > abs(first) else 2)


def test_corner_vref_and_vdd_are_used(tmp_path, monkeypatch, capsys):
    vref, vdd = 0.310711, 1.62
    levels = [law(code, vref) for code in range(32)]
    levels[1] += 0.7e-3
    path = write_raw(tmp_path / "testmode.raw", waveform(levels=levels, vdd=vdd))
    status, figures = run(path, monkeypatch, capsys, vref, vdd)
    assert status == 0
    assert figures["error_mv"] == pytest.approx(0.7, abs=0.002)


def test_tbus_stuck_at_code_zero(tmp_path, monkeypatch, capsys):
    levels = [0.0] * 32
    status, figures = run(write_raw(tmp_path / "testmode.raw", waveform(levels=levels)), monkeypatch, capsys)
    assert status == 0
    assert figures["error_mv"] == pytest.approx(law(31) * 1e3, abs=0.01)


def test_unsettled_bus_shows(tmp_path):
    fast, _, _ = testmode.measure(waveform(), VREF, VDD)
    slow, code, _ = testmode.measure(waveform(tau=400e-9), VREF, VDD)
    # the largest step is 0 to 1 at 275 mV, so e^-3 of it remains by the strobe
    assert slow == pytest.approx(275.0 * math.exp(-STROBE_DELAY / 400e-9), rel=0.01)
    assert code == 1
    assert fast < 0.005


# ORDER IS FIXED
def test_swapped_levels_show(tmp_path, monkeypatch, capsys):
    levels = offset_levels({})
    levels[3], levels[4] = levels[4], levels[3]
    status, figures = run(write_raw(tmp_path / "testmode.raw", waveform(levels=levels)), monkeypatch, capsys)
    assert status == 0
    assert figures["error_mv"] == pytest.approx((law(4) - law(3)) * 1e3, abs=0.002)


def test_swapped_codes_fail(tmp_path, monkeypatch, capsys):
    codes = list(range(32))
    codes[3], codes[4] = codes[4], codes[3]
    levels = [law(code) for code in codes]
    path = write_raw(tmp_path / "testmode.raw", waveform(codes=codes, levels=levels))
    status, figures = run(path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


# STROBE COUNT
@pytest.mark.parametrize("dwells", [31, 33])
def test_wrong_strobe_count_fails(tmp_path, monkeypatch, capsys, dwells):
    status, figures = run(write_raw(tmp_path / "testmode.raw", waveform(dwells=dwells)), monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def test_strobe_before_test_is_not_counted(tmp_path):
    plot = waveform()
    early = (plot["time"] > 50e-9) & (plot["time"] < 100e-9)
    plot["v(strobe)"][early] = VDD
    error_mv, _, _ = testmode.measure(plot, VREF, VDD)
    assert error_mv < 0.005


def test_test_never_rises_fails(tmp_path):
    plot = waveform()
    plot["v(test)"][:] = 0.0
    with pytest.raises(testmode.MeasureError):
        testmode.measure(plot, VREF, VDD)


def test_dead_code_bit_fails(tmp_path):
    plot = waveform()
    plot["v(tcode2)"][:] = 0.5 * VDD
    with pytest.raises(testmode.MeasureError):
        testmode.measure(plot, VREF, VDD)


# BROKEN INPUTS
def test_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    path = write_raw(tmp_path / "testmode.raw", waveform())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    status, figures = run(path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def test_missing_raw_fails(tmp_path, monkeypatch, capsys):
    status, figures = run(tmp_path / "testmode.raw", monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    names = [name for name in NAMES if name != "v(tcode4)"]
    path = write_raw(tmp_path / "testmode.raw", waveform(), names=names)
    status, figures = run(path, monkeypatch, capsys)
    assert status != 0
    assert figures == {}


def test_missing_vref_fails(tmp_path, monkeypatch, capsys):
    path = write_raw(tmp_path / "testmode.raw", waveform())
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert testmode.main([str(path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_default_path_is_run_folder(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "testmode.raw", waveform(levels=offset_levels({9: 0.9e-3})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert testmode.main([]) == 0
    assert "error_mv = 0.9" in capsys.readouterr().out
