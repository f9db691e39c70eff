import json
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
    if offset:
        code, volts = offset
        codes = sum(((vectors[f"v(code{bit})"] > VDD / 2).astype(int) << bit) for bit in range(5))
        vectors["v(wl)"] = vectors["v(wl)"] + volts * (codes == code)
    return vectors


def test_law_ideal_ladder(tmp_path):
    figures = run(tmp_path, "law", law_case(list(range(32))))
    assert figures["error_mv"] < 1e-3
    assert figures["min_step_mv"] == pytest.approx((law(31, VREF) - law(30, VREF)) * 1e3, rel=1e-3)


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


# ACCESS CURRENT FROM THE OPERATING POINTS

def points_case(order=range(32), exponent=0.9, per_cell=1e-15):
    codes = np.array(list(order), dtype=float)
    current = 16 * per_cell * np.where(codes > 0, codes, 1e-3) ** exponent
    return {"code": codes, "level": np.array([law(int(k), VREF) for k in codes]), "current": current}


def levels():
    return {k: law(k, VREF) for k in range(32)}


def access(tmp_path, vectors, truncate=0):
    path = write_raw(tmp_path / "law_op.raw", vectors, truncate=truncate)
    return measure.access_figures(read_raw(path), levels())


def test_access_known_answer(tmp_path):
    figures = access(tmp_path, points_case(exponent=0.9, per_cell=2e-15))
    assert figures["exponent"] == pytest.approx(0.9, abs=1e-9)
    assert figures["current_1_fa"] == pytest.approx(2.0, rel=1e-9)
    assert figures["current_31_fa"] == pytest.approx(2.0 * 31 ** 0.9, rel=1e-9)


def test_access_same_in_both_orders(tmp_path):
    up = access(tmp_path, points_case(range(32), exponent=1.1))
    down = access(tmp_path, points_case(range(31, -1, -1), exponent=1.1))
    assert up == pytest.approx(down, rel=1e-12)
    assert up["exponent"] == pytest.approx(1.1, abs=1e-9)


def test_access_fails_on_a_missing_code(tmp_path):
    with pytest.raises(MeasureError, match="expected 0 to 31"):
        access(tmp_path, points_case([k for k in range(32) if k != 9]))


def test_access_fails_on_a_failed_operating_point(tmp_path):
    vectors = points_case()
    vectors["level"][12] += 3e-3
    with pytest.raises(MeasureError, match="code 12"):
        access(tmp_path, vectors)


def test_access_fails_without_current(tmp_path):
    vectors = points_case()
    vectors["current"][4] = 0.0
    with pytest.raises(MeasureError, match="no cell current"):
        access(tmp_path, vectors)


def test_access_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        access(tmp_path, points_case(), truncate=20)


def test_law_command_reads_both_files(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "law.raw", law_case(list(range(32))))
    write_raw(tmp_path / "law_op.raw", points_case(exponent=1.0))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "law"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"error_mv", "min_step_mv", "exponent", "current_1_fa", "current_31_fa"}
    assert float(printed["exponent"]) == pytest.approx(1.0, abs=1e-5)


def test_law_command_fails_without_the_operating_points(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "law.raw", law_case(list(range(32))))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert measure.main(["measure.py", "law", str(tmp_path / "law.raw")]) == 1
    assert capsys.readouterr().out == ""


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

ALIGNED = (0, 31, 0, 1, 0, 7, 8, 7, 15, 16, 15, 23, 24, 23)
SKEWED = ((24, 0), (23, 0), (24, 4), (23, 4), 16, (15, 0), (16, 0), (15, 4), (16, 4),
          8, (7, 0), (8, 0), (7, 4), (8, 4))
SEQUENCE = ALIGNED + SKEWED
SHUFFLED = ((0, 31, 0, 23, 24, 23, 15, 16, 15, 7, 8, 7, 0, 1, 0)
            + (7, (8, 4), (7, 4), (8, 0), (7, 0), 15, (16, 4), (15, 4), (16, 0), (15, 0),
               23, (24, 4), (23, 4), (24, 0), (23, 0)))
DWELL = 400e-9
FINE = 5e-12


def carry(elapsed, level, target, dip, kick, tau):
    """Down to DIP below TARGET at 1 ns, up to KICK above it at 2 ns, then back with TAU."""
    return np.where(elapsed < 1e-9, level + (target - dip - level) * elapsed / 1e-9,
                    np.where(elapsed < 2e-9, target - dip + (dip + kick) * (elapsed - 1e-9) / 1e-9,
                             target + kick * np.exp(-(elapsed - 2e-9) / tau)))


def entries(order):
    """(code, first bit) of each dwell; a bare code has its bits together."""
    return [item if isinstance(item, tuple) else (item, None) for item in order]


def bit_slot(bit, first):
    return 0 if first is None else (bit if first == 0 else 4 - bit)


def settle_case(order=SEQUENCE, rise_tau=3e-9, fall_tau=6e-9, carry_tau=0.5e-9, kicks=None, skew=measure.SKEW,
                level_of=None):
    """Exponential steps, except those in KICKS, which follow carry(). A key of KICKS is (before, after) for a
    step with its bits together and (before, after, first bit) for a skewed one. A skewed step's bits cross
    SKEW apart from the start of its dwell, and the word line moves from there. LEVEL_OF gives a code's level,
    the law of VREF by default."""
    kicks = kicks or {}
    level_of = level_of or (lambda code: law(code, VREF))
    steps = entries(order)
    edges = [index * DWELL for index in range(1, len(steps))]
    time = np.unique(np.concatenate([np.arange(0, len(steps) * DWELL + STEP / 2, STEP)]
                                    + [edge + np.arange(-0.5e-9, 2e-9, FINE) for edge in edges]))
    wave = np.zeros_like(time)
    bits = {bit: np.zeros(len(time)) for bit in range(5)}
    level = level_of(steps[0][0])
    for index, (code, first) in enumerate(steps):
        begin = index * DWELL
        inside = (time >= begin) & ((time < begin + DWELL) | (index == len(steps) - 1))
        target = level_of(code)
        elapsed = time[inside] - begin
        before = steps[index - 1][0] if index else code
        key = (before, code) if first is None else (before, code, first)
        if key in kicks:
            wave[inside] = carry(elapsed, level, target, *kicks[key])
        else:
            tau = carry_tau if first is not None or key in measure.CARRIES else (rise_tau if target > level else fall_tau)
            wave[inside] = target + (level - target) * np.exp(-elapsed / tau)
        for bit in range(5):
            crossed = elapsed >= bit_slot(bit, first) * skew
            bits[bit][inside] = VDD * np.where(crossed, (code >> bit) & 1, (before >> bit) & 1)
        level = wave[inside][-1]
    vectors = {"time": time, "v(wl)": wave, "v(track)": np.zeros_like(time)}
    for bit in range(5):
        vectors[f"v(code{bit})"] = bits[bit]
    return vectors


def before_edge(vectors, index, width=0.0):
    """Samples over WIDTH before dwell INDEX begins, or the last sample alone."""
    time = vectors["time"]
    begin = index * DWELL
    if width == 0:
        return np.searchsorted(time, begin) - 1
    return (time >= begin - width) & (time < begin)


KICKS = {(16, 15): (40e-3, 30e-3, 1e-9), (7, 8): (5e-3, 10e-3, 3e-9)}


def test_settle_known_answer_and_edges_not_swapped(tmp_path):
    figures = run(tmp_path, "settle", settle_case())
    span = law(31, VREF) / measure.BAND
    assert figures["rise_ns"] == pytest.approx(3 * math.log(span), abs=0.6)
    assert figures["fall_ns"] == pytest.approx(6 * math.log(span), abs=0.6)


def test_settle_carry_known_answer(tmp_path):
    figures = run(tmp_path, "settle", settle_case(kicks=KICKS))
    assert figures["carry_ns"] == pytest.approx(2 + 3 * math.log(10e-3 / measure.BAND), abs=0.6)
    # the dip of 16 to 15 lies beyond its final value, the kick on the side where the step began
    assert figures["carry_excursion_mv"] == pytest.approx(40.0, abs=0.05)


def test_settle_carry_undershoot_alone(tmp_path):
    figures = run(tmp_path, "settle", settle_case(kicks={(16, 15): (60e-3, 0.0, 1e-9)}))
    assert figures["carry_excursion_mv"] == pytest.approx(60.0, abs=0.05)


def test_settle_carry_dip_against_a_rising_step(tmp_path):
    figures = run(tmp_path, "settle", settle_case(kicks={(15, 16): (30e-3, 0.0, 1e-9)}))
    step = (law(16, VREF) - law(15, VREF)) * 1e3
    assert figures["carry_excursion_mv"] == pytest.approx(30.0 - step, abs=0.05)


def test_settle_plain_carries_do_not_stray(tmp_path):
    figures = run(tmp_path, "settle", settle_case())
    assert figures["carry_excursion_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["skew_excursion_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["carry_ns"] == pytest.approx(0.5 * math.log(law(1, VREF) / measure.BAND), abs=0.6)


def test_settle_same_in_both_orders(tmp_path):
    up = run(tmp_path, "settle", settle_case(SEQUENCE, kicks=KICKS))
    down = run(tmp_path, "settle", settle_case(SHUFFLED, kicks=KICKS))
    assert up == pytest.approx(down, abs=0.6)
    # the dip goes to another falling step, where it lies beyond the final value too
    swapped = {(24, 23): KICKS[(16, 15)], (16, 15): KICKS[(7, 8)]}
    assert run(tmp_path, "settle", settle_case(SHUFFLED, kicks=swapped)) == pytest.approx(up, abs=0.6)


def test_settle_drops_a_glitch_between_codes(tmp_path):
    clean = run(tmp_path, "settle", settle_case(kicks=KICKS))
    vectors = settle_case(kicks=KICKS)
    # one sample of code 31 where 15 turns into 16, as when bit 4 crosses first
    vectors["v(code4)"][before_edge(vectors, 9)] = VDD
    assert run(tmp_path, "settle", vectors) == pytest.approx(clean, abs=0.6)


def test_settle_fails_on_a_long_detour(tmp_path):
    vectors = settle_case(kicks=KICKS)
    vectors["v(code4)"][before_edge(vectors, 9, width=2e-9)] = VDD
    with pytest.raises(MeasureError, match="no step from code 15 to 16$"):
        run(tmp_path, "settle", vectors)


def test_settle_fails_on_a_flat_line(tmp_path):
    vectors = settle_case()
    vectors["v(wl)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="from the law"):
        run(tmp_path, "settle", vectors)


def test_settle_fails_on_a_slow_tail(tmp_path):
    with pytest.raises(MeasureError, match="moving|from the law"):
        run(tmp_path, "settle", settle_case(rise_tau=80e-9))


def test_settle_fails_without_both_steps(tmp_path):
    with pytest.raises(MeasureError, match="no step from code 31 to 0"):
        run(tmp_path, "settle", settle_case((0, 31) + SEQUENCE[3:]))


def test_settle_fails_without_a_carry(tmp_path):
    with pytest.raises(MeasureError, match="no step from code 24 to 23$"):
        run(tmp_path, "settle", settle_case(ALIGNED[:-1] + SKEWED))


def test_settle_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "settle", settle_case(), truncate=1)


# SETTLE ON A SKEWED BUS

def test_skew_path_known_answer():
    assert [code for code, _ in measure.skew_path(16, 15, 4)] == [0, 8, 12, 14]
    assert [code for code, _ in measure.skew_path(16, 15, 0)] == [17, 19, 23, 31]
    assert [code for code, _ in measure.skew_path(8, 7, 4)] == [0, 4, 6]
    assert [code for code, _ in measure.skew_path(24, 23, 0)] == [25, 27, 31]
    assert [length for _, length in measure.skew_path(8, 7, 0)] == pytest.approx([measure.SKEW] * 3)
    # a bit that stays keeps its slot, so the window across it is two skews long
    assert measure.skew_path(9, 0, 0) == [(8, pytest.approx(3 * measure.SKEW))]
    assert measure.skew_path(9, 0, 4) == [(1, pytest.approx(3 * measure.SKEW))]
    assert measure.skew_path(5, 0, 0) == [(4, pytest.approx(2 * measure.SKEW))]


PULL_DOWN = {(16, 15, 4): (90e-3, 20e-3, 2e-9), (8, 7, 4): (50e-3, 5e-3, 1e-9)}


def test_skew_known_answer(tmp_path):
    figures = run(tmp_path, "settle", settle_case(kicks=PULL_DOWN))
    assert figures["skew_excursion_mv"] == pytest.approx(90.0, abs=0.05)
    assert figures["skew_ns"] == pytest.approx(2 + 2 * math.log(20e-3 / measure.BAND), abs=0.6)


def test_skew_leaves_the_carries_alone(tmp_path):
    plain = run(tmp_path, "settle", settle_case(kicks=KICKS))
    skewed = run(tmp_path, "settle", settle_case(kicks=KICKS | PULL_DOWN))
    for name in ("rise_ns", "fall_ns", "carry_ns", "carry_excursion_mv"):
        assert skewed[name] == pytest.approx(plain[name], abs=1e-9)
    assert plain["skew_excursion_mv"] == pytest.approx(0.0, abs=1e-9)


def test_skew_same_in_both_orders(tmp_path):
    up = run(tmp_path, "settle", settle_case(SEQUENCE, kicks=PULL_DOWN))
    down = run(tmp_path, "settle", settle_case(SHUFFLED, kicks=PULL_DOWN))
    assert up == pytest.approx(down, abs=0.6)
    swapped = {(24, 23, 0): PULL_DOWN[(16, 15, 4)], (16, 15, 4): PULL_DOWN[(8, 7, 4)]}
    assert run(tmp_path, "settle", settle_case(SHUFFLED, kicks=swapped)) == pytest.approx(up, abs=0.6)


def test_skew_counts_from_the_first_bit(tmp_path):
    # 8 to 7 from bit 4 leaves bit 4 alone, so its first crossing is one skew into the dwell
    kicks = {(8, 7, 4): (50e-3, 40e-3, 3e-9)}
    figures = run(tmp_path, "settle", settle_case(kicks=kicks))
    expected = 2 + 3 * math.log(40e-3 / measure.BAND) - measure.SKEW * 1e9
    assert figures["skew_ns"] == pytest.approx(expected, abs=0.1)


def test_skew_fails_when_the_bits_move_together(tmp_path):
    with pytest.raises(MeasureError, match="step 23 to 24 found twice"):
        run(tmp_path, "settle", settle_case(ALIGNED + (24, 23) + SKEWED[2:]))


def test_skew_fails_without_a_skewed_step(tmp_path):
    with pytest.raises(MeasureError, match="no step from code 7 to 8 skewed from bit 4"):
        run(tmp_path, "settle", settle_case(SEQUENCE[:-1]))


def test_skew_fails_on_a_wrong_spacing(tmp_path):
    with pytest.raises(MeasureError, match="neither together nor 300 ps apart"):
        run(tmp_path, "settle", settle_case(skew=2 * measure.SKEW))


def test_skew_fails_on_a_bit_out_of_order(tmp_path):
    vectors = settle_case()
    # bit 1 of 16 to 15 from bit 0 crosses with bit 0, so the path skips code 17
    time = vectors["time"]
    vectors["v(code1)"][(time >= 19 * DWELL) & (time < 19 * DWELL + measure.SKEW)] = VDD
    with pytest.raises(MeasureError, match="step 16 to 15 passes through"):
        run(tmp_path, "settle", vectors)


def test_skew_fails_on_a_skewed_step_the_bench_never_asks_for(tmp_path):
    with pytest.raises(MeasureError, match="step 23 to 16 skewed from bit 0"):
        run(tmp_path, "settle", settle_case(SEQUENCE[:18] + ((16, 0),) + SEQUENCE[19:]))


def test_skew_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        run(tmp_path, "settle", settle_case(kicks=PULL_DOWN), truncate=4000)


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

def strobe_case(decay=2e-6, test_off=2.3e-6, strobe_on=2.15e-6, strobe_off=None):
    time = np.arange(0, 6.3e-6, 1e-9)
    test = np.where((time > 0.2e-6) & (time < test_off), VDD, 0.0)
    seq = np.where(time >= strobe_on, VDD * np.exp(-np.maximum(time - test_off, 0) / decay), 0.0)
    if strobe_off is not None:
        seq = np.where(time < strobe_off, seq, 0.0)
    return {"time": time, "v(test)": test, "v(strobe)": seq}


def test_strobe_driven_low(tmp_path):
    vectors = strobe_case()
    vectors["v(strobe)"] = np.where(vectors["time"] < 2.3e-6, vectors["v(strobe)"], 0.002)
    assert run(tmp_path, "strobe", vectors)["idle_mv"] == pytest.approx(2.0, abs=1e-6)


def test_strobe_catches_a_slow_decay(tmp_path):
    figures = run(tmp_path, "strobe", strobe_case())
    assert figures["idle_mv"] == pytest.approx(VDD * math.exp(-20e-9 / 2e-6) * 1e3, rel=1e-2)


def test_strobe_fails_when_never_high(tmp_path):
    with pytest.raises(MeasureError, match="not high when TEST falls"):
        run(tmp_path, "strobe", strobe_case(strobe_on=3e-6))


def test_strobe_fails_when_high_only_before_test_falls(tmp_path):
    with pytest.raises(MeasureError, match="not high when TEST falls at 2299.5 ns"):
        run(tmp_path, "strobe", strobe_case(strobe_on=2.15e-6, strobe_off=2.25e-6))


def test_strobe_fails_without_test_falling(tmp_path):
    with pytest.raises(MeasureError, match="falling edge of TEST"):
        run(tmp_path, "strobe", strobe_case(test_off=9e-6))


def test_strobe_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "strobe", strobe_case(), truncate=3)


# HOLD

def hold_case(pd_windows=((300e-9, 1.3e-6, 0.3e-3, 800e-9),), en_windows=((1.8e-6, 2.8e-6, 0.7e-3, 2.5e-6),),
              code=31, stop=3.2e-6):
    """PD high and EN low over the given (start, end, peak, peak time) windows. WL falls from the code's level
    with 1 ns, and a 5 ns wide bump of PEAK sits at its time; outside the windows WL holds the code's level."""
    time = np.arange(0, stop, 1e-9)
    pd = np.zeros_like(time)
    en = np.full_like(time, VDD)
    wave = np.full_like(time, law(code, VREF))
    for control, value, windows in ((pd, VDD, pd_windows), (en, 0.0, en_windows)):
        for start, end, peak, at in windows:
            inside = (time >= start) & (time < end)
            control[inside] = value
            wave[inside] = (law(code, VREF) * np.exp(-(time[inside] - start) / 1e-9)
                            + peak * np.exp(-(((time[inside] - at) / 5e-9) ** 2)))
    vectors = {"time": time, "v(wl)": wave, "v(pd)": pd, "v(en)": en}
    for bit in range(5):
        vectors[f"v(code{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return vectors


def test_hold_known_answer(tmp_path):
    figures = run(tmp_path, "hold", hold_case())
    assert figures["pd_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["en_mv"] == pytest.approx(0.7, abs=1e-3)


def test_hold_catches_a_floating_word_line(tmp_path):
    vectors = hold_case()
    vectors["v(wl)"] = np.full_like(vectors["time"], law(31, VREF))
    figures = run(tmp_path, "hold", vectors)
    assert figures["pd_mv"] == pytest.approx(law(31, VREF) * 1e3, abs=1e-6)
    assert figures["en_mv"] == pytest.approx(law(31, VREF) * 1e3, abs=1e-6)


def test_hold_ignores_the_first_20_ns(tmp_path):
    figures = run(tmp_path, "hold", hold_case(pd_windows=((300e-9, 1.3e-6, 0.3e-3, 310e-9),)))
    assert figures["pd_mv"] < 0.01


def test_hold_worst_window_in_both_orders(tmp_path):
    first = ((300e-9, 700e-9, 0.6e-3, 500e-9), (900e-9, 1.3e-6, 0.2e-3, 1.1e-6))
    second = ((300e-9, 700e-9, 0.2e-3, 500e-9), (900e-9, 1.3e-6, 0.6e-3, 1.1e-6))
    assert run(tmp_path, "hold", hold_case(pd_windows=first))["pd_mv"] == pytest.approx(0.6, abs=1e-3)
    assert run(tmp_path, "hold", hold_case(pd_windows=second))["pd_mv"] == pytest.approx(0.6, abs=1e-3)


def test_hold_fails_when_pd_never_falls(tmp_path):
    with pytest.raises(MeasureError, match="PD is never released"):
        run(tmp_path, "hold", hold_case(pd_windows=((300e-9, 4e-6, 0.3e-3, 800e-9),)))


def test_hold_fails_when_en_never_falls(tmp_path):
    with pytest.raises(MeasureError, match="EN is never asserted"):
        run(tmp_path, "hold", hold_case(en_windows=()))


def test_hold_fails_at_code_zero(tmp_path):
    with pytest.raises(MeasureError, match="code 0"):
        run(tmp_path, "hold", hold_case(code=0))


def test_hold_fails_on_overlapping_controls(tmp_path):
    with pytest.raises(MeasureError, match="EN is low"):
        run(tmp_path, "hold", hold_case(en_windows=((1.0e-6, 2.8e-6, 0.7e-3, 2.5e-6),)))


def test_hold_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        run(tmp_path, "hold", hold_case(), truncate=30)


# CORE

def core_case(order, offset=None, bottom=0.2e-3):
    vectors = law_case(order, offset)
    for bit in range(5):
        vectors[f"v(s{bit})"] = vectors.pop(f"v(code{bit})")
    vectors["v(xcore.bot)"] = np.full(len(vectors["time"]), bottom)
    return vectors


def test_core_known_answer(tmp_path):
    figures = run(tmp_path, "core", core_case(list(range(32)), offset=(1, -1.2e-3), bottom=0.3e-3))
    assert figures["error_mv"] == pytest.approx(1.2, abs=1e-3)
    assert figures["footer_pct"] == pytest.approx(0.075, rel=1e-6)


def test_core_same_in_both_orders(tmp_path):
    up = run(tmp_path, "core", core_case(list(range(32)), offset=(17, 0.8e-3)))
    down = run(tmp_path, "core", core_case(list(range(31, -1, -1)), offset=(17, 0.8e-3)))
    for name in up:
        assert down[name] == pytest.approx(up[name], abs=1e-6)


def test_core_fails_without_select_lines(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "core", law_case(list(range(32))))


def test_core_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "core", core_case(list(range(32))), truncate=1000)


# HEADER

def header_case(strobe_clock=12, change_clock=16, first_code=1, dips=((1.6e-6, 0.15),), clocks=17.5):
    """Sequencer waves after a reset release at 1 us, with clock edges at 50 ns + n * 100 ns. The strobe rises
    and the code changes 1 ns after the given clock edges counted from the release, and VDDT dips by each
    (time, depth) for 2 ns. VDDT rises from 0 V at 200 ns, ahead of the release."""
    release = 1e-6
    time = np.arange(0, release + clocks * 100e-9, 0.5e-9)
    clock = np.where(((time - 50e-9) % 100e-9 < 50e-9) & (time >= 50e-9), VDD, 0.0)
    edges = 50e-9 + 100e-9 * np.arange(1, 40)
    edges = edges[edges > release]
    strobe = np.where(time > edges[strobe_clock - 1] + 1e-9, VDD, 0.0)
    changed = time > edges[change_clock - 1] + 1e-9
    rail = np.where(time < 200e-9, 0.0, VDD)
    for at, depth in dips:
        rail = rail - depth * ((time >= at) & (time < at + 2e-9))
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vddt)": rail, "v(tclk)": clock,
               "v(rst_n)": np.where(time > release, VDD, 0.0), "v(strobe)": strobe}
    for bit in range(5):
        vectors[f"v(tcode{bit})"] = np.where(changed & bool((first_code >> bit) & 1), VDD, 0.0)
    return vectors


def test_header_known_answer(tmp_path):
    figures = run(tmp_path, "header", header_case())
    assert figures["sequence_errors"] == 0
    assert figures["droop_mv"] == pytest.approx(150, abs=1e-6)
    assert figures["vddt_min_v"] == pytest.approx(VDD - 0.15, abs=1e-9)


def test_header_counts_a_strobe_one_clock_early(tmp_path):
    assert run(tmp_path, "header", header_case(strobe_clock=11))["sequence_errors"] == 1


def test_header_counts_a_late_code_change(tmp_path):
    assert run(tmp_path, "header", header_case(change_clock=17, clocks=18.5))["sequence_errors"] == 1


def test_header_counts_a_wrong_first_code(tmp_path):
    assert run(tmp_path, "header", header_case(first_code=2))["sequence_errors"] == 1


def test_header_worst_dip_in_both_orders(tmp_path):
    first = run(tmp_path, "header", header_case(dips=((1.3e-6, 0.2), (2.1e-6, 0.05))))
    second = run(tmp_path, "header", header_case(dips=((1.3e-6, 0.05), (2.1e-6, 0.2))))
    assert first["droop_mv"] == pytest.approx(200, abs=1e-6)
    assert second["droop_mv"] == pytest.approx(200, abs=1e-6)
    assert first["vddt_min_v"] == second["vddt_min_v"] == pytest.approx(VDD - 0.2, abs=1e-9)


def test_header_ignores_the_rail_before_the_release(tmp_path):
    assert run(tmp_path, "header", header_case(dips=((0.5e-6, 0.4),)))["droop_mv"] == pytest.approx(0, abs=1e-6)


def test_header_fails_when_the_run_ends_before_the_change(tmp_path):
    with pytest.raises(MeasureError, match="clock edges"):
        run(tmp_path, "header", header_case(change_clock=14, clocks=15.5))


def test_header_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError):
        run(tmp_path, "header", header_case(), truncate=5)


# TRACK MODE

T1_TT = 0.324
TOP_TT = 0.452


def track_case(order=range(1, 32), unit=None, error=None):
    """Operating points with an ideal cell, I(k) = k*UNIT, the word line on its tap and READY high. ERROR
    (code, fraction) scales one code's current."""
    unit = measure.UNIT_CURRENT_TT if unit is None else unit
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
    return measure.track_figures(read_raw(path), VREF, VDD)


def test_track_ideal_cell(tmp_path):
    figures = track(tmp_path, track_case(unit=0.5 * measure.UNIT_CURRENT_TT))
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
        measure.track_figures(read_raw(path), VREF, VDD)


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
    assert measure.main(["measure.py", "track"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"prop_pct", "unit_ratio"}
    assert float(printed["prop_pct"]) == pytest.approx(1.0, rel=1e-4)

# TRACK MODE SETTLE

T1 = 0.33
TOP = 0.46


def track_settle_case(order=SEQUENCE, rise_tau=3e-9, fall_tau=6e-9, dips=None, ready=True):
    """settle_case onto the taps between T1 and TOP with TRACK high. DIPS maps the index of a dwell to the
    ladder end and depth of a 5 ns dip at its start."""
    vectors = settle_case(order, rise_tau, fall_tau, level_of=lambda code: measure.track_law(code, T1, TOP))
    time = vectors["time"]
    ends = {"t1": np.full_like(time, T1), "top": np.full_like(time, TOP)}
    for index, (end, depth) in (dips or {}).items():
        inside = time >= index * DWELL
        ends[end][inside] -= depth * np.exp(-(time[inside] - index * DWELL) / 5e-9)
    vectors.update({"v(track)": np.full_like(time, VDD), "v(xdut.t1)": ends["t1"], "v(xdut.top)": ends["top"],
                    "v(xdut.ready)": np.full_like(time, VDD if ready else 0.0)})
    return vectors


def test_track_settle_known_answer(tmp_path):
    figures = run(tmp_path, "settle", track_settle_case())
    span = measure.track_law(31, T1, TOP) / measure.BAND
    assert figures["rise_ns"] == pytest.approx(3 * math.log(span), abs=0.6)
    assert figures["fall_ns"] == pytest.approx(6 * math.log(span), abs=0.6)
    assert figures["t1_excursion_mv"] == pytest.approx(0, abs=1e-9)


def test_track_settle_takes_its_target_from_the_ends(tmp_path):
    vectors = track_settle_case()
    vectors["v(xdut.top)"] = vectors["v(xdut.top)"] + 5e-3
    with pytest.raises(MeasureError, match="from the law"):
        run(tmp_path, "settle", vectors)


def test_track_settle_is_not_judged_against_vref(tmp_path):
    vectors = track_settle_case()
    vectors["v(track)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="from the law"):
        run(tmp_path, "settle", vectors)


def test_track_settle_end_excursions_in_both_orders(tmp_path):
    # dwell 1 steps 0 to 31 and dwell 19 skews 16 to 15 from bit 0
    first = run(tmp_path, "settle", track_settle_case(dips={1: ("t1", 40e-3), 19: ("top", 25e-3)}))
    second = run(tmp_path, "settle", track_settle_case(dips={1: ("top", 25e-3), 19: ("t1", 40e-3)}))
    for figures in (first, second):
        assert figures["t1_excursion_mv"] == pytest.approx(40, abs=0.1)
        assert figures["top_excursion_mv"] == pytest.approx(25, abs=0.1)


def test_track_settle_fails_when_not_ready(tmp_path):
    with pytest.raises(MeasureError, match="READY is low"):
        run(tmp_path, "settle", track_settle_case(ready=False))


def test_track_settle_fails_on_dead_loops(tmp_path):
    vectors = track_settle_case()
    for name in ("v(wl)", "v(xdut.t1)", "v(xdut.top)"):
        vectors[name] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="span"):
        run(tmp_path, "settle", vectors)


def test_track_settle_fails_on_a_flat_line(tmp_path):
    vectors = track_settle_case()
    vectors["v(wl)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="from the law"):
        run(tmp_path, "settle", vectors)


def test_track_settle_fails_on_a_slow_tail(tmp_path):
    with pytest.raises(MeasureError, match="moving|from the law"):
        run(tmp_path, "settle", track_settle_case(rise_tau=80e-9))


def test_settle_fails_when_track_changes(tmp_path):
    vectors = track_settle_case()
    vectors["v(track)"][: len(vectors["time"]) // 2] = 0.0
    with pytest.raises(MeasureError, match="TRACK changes"):
        run(tmp_path, "settle", vectors)


def test_track_settle_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        run(tmp_path, "settle", track_settle_case(), truncate=7)


# TRACK WAKE

WAKE_DWELL = 1.5e-6
WAKE_LOW = 100e-9  # PD high or TRACK low at the start of each window


def track_wake_case(order=tuple(range(32)), ready_after=None, taus=None, bumps=None, early_ready=()):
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
            target = measure.track_law(code, T1, TOP)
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
    return (ready_after + tau * math.log(measure.track_law(code, T1, TOP) / measure.BAND)) * 1e9


def test_track_wake_known_answer(tmp_path):
    taus = {"pd": {k: 20e-9 for k in range(32)}, "track": {k: 20e-9 for k in range(32)}}
    taus["track"][8] = 40e-9
    figures = run(tmp_path, "track_wake", track_wake_case(taus=taus, bumps={("pd", 5): 0.4e-3}))
    assert figures["pd_time_ns"] == pytest.approx(expected_track_wake(31, 150e-9, 20e-9), abs=1.2)
    assert figures["pd_worst_code"] == 31
    assert figures["track_time_ns"] == pytest.approx(expected_track_wake(8, 200e-9, 40e-9), abs=1.2)
    assert figures["track_worst_code"] == 8
    assert figures["time_ns"] == figures["track_time_ns"]
    assert figures["early_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["ready_ns"] == pytest.approx(200, abs=1.2)


def test_track_wake_same_in_both_orders(tmp_path):
    taus = {"pd": {k: 15e-9 + 1e-9 * k for k in range(32)}, "track": {k: 40e-9 - 1e-9 * k for k in range(32)}}
    bumps = {("pd", 3): 0.2e-3, ("track", 27): 0.7e-3}
    up = run(tmp_path, "track_wake", track_wake_case(taus=taus, bumps=bumps))
    down = run(tmp_path, "track_wake", track_wake_case(tuple(range(31, -1, -1)), taus=taus, bumps=bumps))
    assert up == pytest.approx(down, abs=1.2)
    assert up["early_mv"] == pytest.approx(0.7, abs=1e-3)
    assert up["pd_worst_code"] == 31 and up["track_worst_code"] == max(
        range(1, 32), key=lambda k: expected_track_wake(k, 200e-9, taus["track"][k]))


def test_track_wake_ignores_the_pull_down_after_track_rises(tmp_path):
    figures = run(tmp_path, "track_wake", track_wake_case())
    assert figures["early_mv"] < 1e-3


def test_track_wake_judges_no_hold_when_ready_comes_at_once(tmp_path):
    vectors = track_wake_case(ready_after={"pd": 150e-9, "track": 10e-9}, bumps={("pd", 9): 0.3e-3})
    figures = run(tmp_path, "track_wake", vectors)
    assert figures["early_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["track_time_ns"] == pytest.approx(expected_track_wake(31, 10e-9, 20e-9), abs=1.2)


def test_track_wake_fails_when_ready_is_high_in_power_down(tmp_path):
    with pytest.raises(MeasureError, match="already high"):
        run(tmp_path, "track_wake", track_wake_case(early_ready=(12,)))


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
    taus["pd"][17] = 300e-9
    with pytest.raises(MeasureError, match="moving|from the law"):
        run(tmp_path, "track_wake", track_wake_case(taus=taus))


def test_track_wake_fails_on_a_creeping_tail(tmp_path):
    # 1 mV more over 2 us moves by under 0.01 mV in 20 ns, but far more over the loops' longer tail
    vectors = track_wake_case()
    time = vectors["time"]
    begin = 40 * WAKE_DWELL + WAKE_LOW + 200e-9
    creeping = (time >= begin) & (time < 41 * WAKE_DWELL)
    vectors["v(wl)"][creeping] += 1e-3 * (1 - np.exp(-(time[creeping] - begin) / 2e-6))
    with pytest.raises(MeasureError, match="moving"):
        run(tmp_path, "track_wake", vectors)


def test_track_wake_fails_on_a_missing_code(tmp_path):
    with pytest.raises(MeasureError, match="never woken"):
        run(tmp_path, "track_wake", track_wake_case(tuple(k for k in range(32) if k != 16)))


def test_track_wake_fails_on_a_truncated_file(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        run(tmp_path, "track_wake", track_wake_case(), truncate=11)


# START-UP

def startup_case(ready_at=(12e-6,), falls=(), level=None, tau=50e-9, t1=T1, top=TOP):
    """VDD ramps from 0 over 10 us with code 31 on inputs that follow it; READY rises at each of READY_AT and
    falls at each of FALLS, and WL rises with TAU onto LEVEL (the tap by default) from the last rise."""
    time = np.arange(0, 20e-6, 5e-9)
    supply = VDD * np.minimum(time / 10e-6, 1)
    ready = np.zeros_like(time)
    for when, state in sorted([(rise, VDD) for rise in ready_at] + [(fall, 0.0) for fall in falls]):
        ready[time >= when] = state
    level = measure.track_law(31, t1, top) if level is None else level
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
    assert run(tmp_path, "startup", startup_case(level=measure.track_law(31, T1, TOP) - 3e-3))["failed"] == 1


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


def loop_runs(loop, end, driver=1e3, load=1e3):
    """The voltage and current runs of a loop whose force side is an inverting source of output resistance
    DRIVER into a LOAD to ground, scaled so that the loop gain itself is two_pole(LOOP)."""
    ratio = driver / load
    gain = two_pole(loop) * (1 + ratio)
    forward = 1 / (1 + gain + ratio)
    node = 1 / ((1 + gain) / driver + 1 / load)
    into_force = node * (1 + gain) / driver
    voltage_run = {"frequency": FREQUENCY, f"v({end})": forward, f"v({end}_force)": forward - 1,
                   f"i(vbreak{end})": -forward / load}
    current_run = {"frequency": FREQUENCY, f"v({end})": node, f"v({end}_force)": node,
                   f"i(vbreak{end})": into_force}
    return voltage_run, current_run


def loop_plots(tmp_path, voltage_run, current_run, end):
    paths = [write_raw(tmp_path / f"{end}_{name}.raw", run_vectors)
             for name, run_vectors in (("v", voltage_run), ("i", current_run))]
    return [read_raw(path) for path in paths]


def test_phase_margin_known_answer():
    for loop in LOOPS:
        margin, unity = measure.phase_margin(FREQUENCY, two_pole(loop))
        assert margin == pytest.approx(loop["margin_deg"], abs=0.05)
        assert unity == pytest.approx(loop["unity_hz"], rel=2e-3)


def test_loop_gain_by_both_injections(tmp_path):
    loop = LOOPS[0]
    voltage_plot, current_plot = loop_plots(tmp_path, *loop_runs(loop, "t1"), "t1")
    frequency, gain = measure.loop_gain(voltage_plot, current_plot, "t1")
    assert gain == pytest.approx(two_pole(loop), rel=1e-9)
    # the voltage injection alone would read twice the gain here, the driver being as stiff as the load
    voltage_only = -voltage_plot["v(t1_force)"] / voltage_plot["v(t1)"]
    assert abs(voltage_only[0]) == pytest.approx(2 * loop["dc_gain"] + 1, rel=1e-6)


def test_phase_margin_fails_without_gain():
    with pytest.raises(MeasureError, match="below unity"):
        measure.phase_margin(FREQUENCY, two_pole(LOOPS[0]) / 5000)


def test_phase_margin_fails_on_positive_feedback():
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(FREQUENCY, -two_pole(LOOPS[0]))


def test_phase_margin_fails_without_a_crossing():
    with pytest.raises(MeasureError, match="stays above unity"):
        measure.phase_margin(FREQUENCY[:100], two_pole(LOOPS[0], FREQUENCY[:100]))


def test_phase_margin_takes_the_worst_crossing():
    # a zero pair lifts the gain back over unity after its first crossing, and the third crossing is the worst
    def gain(frequency):
        s = 1j * frequency
        return 1000 / (1 + s / 1e3) * (1 + s / 2e6) ** 2 / (1 + s / 2e7) ** 2 / (1 + s / 5e7)
    margin, unity = measure.phase_margin(FREQUENCY, gain(FREQUENCY))
    dense = np.logspace(0, 10, 20001)
    magnitude, phase = np.abs(gain(dense)), np.degrees(np.unwrap(np.angle(gain(dense))))
    crossing = np.nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))[0]
    assert len(crossing) == 3
    assert unity == pytest.approx(dense[crossing[0]], rel=0.01)
    assert margin == pytest.approx(180 + phase[crossing[-1]], abs=0.5)
    assert margin < 180 + phase[crossing[0]] - 60


def loop_folder(tmp_path, loops, ready=VDD, step=None):
    """Every file of the loop bench, with LOOPS[case] as each case's loop, and the response STEP to a step of
    VREF: (T1 overshoot share, TOP time constant)."""
    for case in measure.LOOP_CASES:
        end, code = case.split("_")[0], int(case.split("_")[1][4:])
        voltage_run, current_run = loop_runs(loops[case], end)
        write_raw(tmp_path / f"loop_{case}_v.raw", voltage_run)
        write_raw(tmp_path / f"loop_{case}_i.raw", current_run)
        write_raw(tmp_path / f"loop_{case}_op.raw", {"v(t1)": [T1], "v(top)": [TOP],
                                                    "v(wl)": [measure.track_law(code, T1, TOP)],
                                                    "v(ready)": [ready]})
    write_raw(tmp_path / "loop_step.raw", step_case(*(step or (0.163, 1e-6))))
    return tmp_path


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
    status = measure.main(["measure.py", "loop"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


def test_loop_known_answer(tmp_path, monkeypatch, capsys):
    loops = {case: LOOPS[0] for case in measure.LOOP_CASES}
    status, figures = loop_command(loop_folder(tmp_path, loops), monkeypatch, capsys)
    assert status == 0
    assert figures["margin_deg"] == pytest.approx(LOOPS[0]["margin_deg"], abs=0.05)
    assert figures["unity_mhz"] == pytest.approx(LOOPS[0]["unity_hz"] * 1e-6, rel=2e-3)
    assert figures["step_t1_mv"] == pytest.approx(4, rel=1e-3)
    assert figures["step_t1_overshoot_pct"] == pytest.approx(16.3, abs=0.1)
    assert figures["step_top_overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["step_top_settle_us"] == pytest.approx(math.log(10), abs=0.01)


@pytest.mark.parametrize("worst", [measure.LOOP_CASES[0], measure.LOOP_CASES[-1]])
def test_loop_worst_case_in_both_orders(tmp_path, monkeypatch, capsys, worst):
    loops = {case: LOOPS[1] if case == worst else LOOPS[0] for case in measure.LOOP_CASES}
    status, figures = loop_command(loop_folder(tmp_path, loops), monkeypatch, capsys)
    assert status == 0
    assert figures["margin_deg"] == pytest.approx(LOOPS[1]["margin_deg"], abs=0.05)
    assert figures["unity_mhz"] == pytest.approx(LOOPS[1]["unity_hz"] * 1e-6, rel=2e-3)
    assert figures[f"{worst}_margin_deg"] == pytest.approx(LOOPS[1]["margin_deg"], abs=0.05)


def test_loop_fails_when_not_ready(tmp_path, monkeypatch, capsys):
    loops = {case: LOOPS[0] for case in measure.LOOP_CASES}
    status, figures = loop_command(loop_folder(tmp_path, loops, ready=0.0), monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    folder = loop_folder(tmp_path, {case: LOOPS[0] for case in measure.LOOP_CASES})
    os.remove(folder / f"loop_{measure.LOOP_CASES[3]}_i.raw")
    status, figures = loop_command(folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    folder = loop_folder(tmp_path, {case: LOOPS[0] for case in measure.LOOP_CASES})
    path = folder / f"loop_{measure.LOOP_CASES[5]}_v.raw"
    data = path.read_bytes()
    path.write_bytes(data.replace(b"No. Variables: 4", b"No. Variables: 5"))
    status, figures = loop_command(folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_on_a_truncated_file(tmp_path, monkeypatch, capsys):
    folder = loop_folder(tmp_path, {case: LOOPS[0] for case in measure.LOOP_CASES})
    write_raw(folder / f"loop_{measure.LOOP_CASES[2]}_i.raw",
              loop_runs(LOOPS[0], measure.LOOP_CASES[2].split("_")[0])[1], truncate=40)
    status, figures = loop_command(folder, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_loop_fails_on_runs_of_other_frequencies(tmp_path):
    voltage_run, current_run = loop_runs(LOOPS[0], "top")
    current_run["frequency"] = FREQUENCY * 1.01
    with pytest.raises(MeasureError, match="differ in frequency"):
        measure.loop_gain(*loop_plots(tmp_path, voltage_run, current_run, "top"), "top")


def test_loop_fails_without_a_step_response(tmp_path):
    vectors = step_case(0.163, 1e-6)
    vectors["v(top)"] = np.full_like(vectors["time"], TOP)
    with pytest.raises(MeasureError, match="TOP moves by"):
        measure.step_figures(read_raw(write_raw(tmp_path / "loop_step.raw", vectors)))


def test_loop_fails_on_a_slow_step_response(tmp_path):
    with pytest.raises(MeasureError, match="moving"):
        measure.step_figures(read_raw(write_raw(tmp_path / "loop_step.raw", step_case(0.163, 8e-6))))


def test_reader_reads_a_complex_plot(tmp_path):
    vectors = {"frequency": FREQUENCY, "v(x)": two_pole(LOOPS[0])}
    plot = read_raw(write_raw(tmp_path / "ac.raw", vectors))
    assert plot["frequency"].dtype == float
    assert plot["v(x)"] == pytest.approx(vectors["v(x)"], rel=1e-12)
