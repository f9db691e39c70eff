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
