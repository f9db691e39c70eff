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
from measure import MeasureError  # noqa: E402
from ngraw import RawError, read_raw  # noqa: E402
from rawwrite import write_raw  # noqa: E402

VREF = 0.4
VDD = 1.8
T1 = 0.33
TOP = 0.46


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
