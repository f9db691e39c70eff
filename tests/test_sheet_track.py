import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import sheet_track  # noqa: E402
from sheet_runs import DatasheetError  # noqa: E402


# PROPORTIONALITY

def test_proportion_known_answer():
    codes = np.arange(1, 32)
    current = 1e-10 * codes * (1 + 0.01 * codes)
    found, ratio = sheet_track.proportion(codes, current)
    assert found.tolist() == list(range(1, 32))
    assert ratio[0] == pytest.approx(1.0)
    assert ratio[30] == pytest.approx(1.31 / 1.01)


def test_proportion_takes_codes_in_any_order_and_leaves_out_code_0():
    codes = np.array([0] + list(range(31, 0, -1)))
    current = np.array([1e-15] + [2e-10 * k for k in range(31, 0, -1)])
    current[codes == 7] *= 1.05
    found, ratio = sheet_track.proportion(codes, current)
    assert ratio[6] == pytest.approx(1.05)
    assert np.delete(ratio, 6) == pytest.approx(np.ones(30))


def test_proportion_needs_every_code_once():
    codes = np.arange(1, 32)
    with pytest.raises(DatasheetError, match="expected 1 to 31"):
        sheet_track.proportion(np.delete(codes, 4), np.ones(30))
    with pytest.raises(DatasheetError, match="expected 1 to 31"):
        sheet_track.proportion(np.append(codes, 5), np.ones(32))


def test_proportion_fails_without_current_at_code_1():
    with pytest.raises(DatasheetError, match="code 1"):
        sheet_track.proportion(np.arange(1, 32), np.concatenate(([0.0], np.ones(30))))


# WAKE

def wake_run(codes_at_edges):
    """PD pulses low with TRACK high, one pulse a code, then TRACK falls."""
    time = np.arange(0, 4e-6, 1e-9)
    pd = np.full_like(time, 1.8)
    code = np.zeros(len(time), dtype=int)
    for index, value in enumerate(codes_at_edges):
        start = (1 + 2 * index) * 0.5e-6
        pd[(time >= start) & (time < start + 0.5e-6)] = 0.0
        code[time >= start - 0.1e-6] = value
    plot = {"time": time, "v(pd)": pd, "v(track)": np.where(time < 3.5e-6, 1.8, 0.0)}
    for bit in range(5):
        plot[f"v(code{bit})"] = 1.8 * ((code >> bit) & 1)
    return plot


def test_wake_window_finds_the_wake_at_its_code():
    start, end = sheet_track.wake_window(wake_run([1, 31]), 1.8, 31)
    assert start == pytest.approx(1.5e-6, abs=2e-9)
    assert end == pytest.approx(2.0e-6, abs=2e-9)
    start, _ = sheet_track.wake_window(wake_run([31, 1]), 1.8, 31)
    assert start == pytest.approx(0.5e-6, abs=2e-9)


def test_wake_window_without_the_code_fails():
    with pytest.raises(DatasheetError, match="code 31"):
        sheet_track.wake_window(wake_run([1, 2]), 1.8, 31)
