import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

CASES = os.path.join(HERE, "cases", "crossings")
CROSSING = "ss_cold_low_res"


@pytest.fixture(scope="module")
def known():
    return crossings.rows(crossings.CONFIG)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def by_figure(lines):
    return {line[2]: line[3:] for line in lines}


# KNOWN ANSWERS

def test_rows_read_from_the_configuration(known):
    assert known["law_error"] == ("law.error_mv", False, 0)
    assert known["law_error_stretch"] == ("law.error_mv", True, 0)
    assert known["law_error_mismatch"] == ("law.error_mv", False, 30)


def test_law_known_answer(known):
    lines, error = crossings.judge("law", CROSSING, 0, case("law.txt"), known)
    assert error is None
    assert by_figure(lines) == {
        "law.error_mv (law_error)": ["0.4125 mV", "at most 2", "met"],
        "law.error_mv (law_error_stretch)": ["0.4125 mV", "at most 1", "met"],
        "law.min_step_mv (monotonic)": ["0.875 mV", "at least 0.5", "met"],
        "law.exponent": ["1.125", "recorded", ""],
        "law.current_1_fa": ["0.25", "recorded", ""],
        "law.current_31_fa": ["12.5", "recorded", ""],
    }
    assert crossings.failures(lines) == []


def test_header_keeps_each_condition(known):
    lines, error = crossings.judge("header", CROSSING, 0, case("header.txt"), known)
    assert error is None
    table = by_figure(lines)
    assert table["header.vddt_min_v (header_rail)"] == ["1.5625 V", "at least 1.44", "met"]
    assert table["header.vddt_min_v (header_rail_ss_hot) at temp=85.0 vref=0.477295"] == ["1.5 V", "at least 1.44",
                                                                                          "met"]
    assert table["header.droop_mv"] == ["57.5", "recorded", ""]
    assert table["header.droop_mv at temp=85.0 vref=0.477295"] == ["120", "recorded", ""]
    assert len(lines) == 6


def test_missed_row_and_missed_stretch(known):
    lines, error = crossings.judge("law", CROSSING, 1, case("law_missed.txt"), known)
    table = by_figure(lines)
    assert table["law.error_mv (law_error)"][2] == "MISSED"
    assert table["law.error_mv (law_error_stretch)"][2] == "missed, stretch"
    assert lines[-1][5] == "RUN FAILED"
    assert "status 1" in error


# ORDER OF THE LINES

@pytest.mark.parametrize("name", ["law.txt", "header.txt", "law_missed.txt"])
def test_same_in_both_orders(known, name):
    bench = name.partition(".")[0].partition("_")[0]
    text = case(name)
    forward = crossings.parse(bench, CROSSING, text, known)
    backward = crossings.parse(bench, CROSSING, "\n".join(reversed(text.splitlines())), known)
    assert sorted(forward) == sorted(backward)


def test_rows_in_both_orders_keep_their_verdicts(known):
    text = case("law_missed.txt").splitlines()
    swapped = "\n".join([text[0], text[2], text[1]] + text[3:])
    assert by_figure(crossings.parse("law", CROSSING, swapped, known)) == \
        by_figure(crossings.parse("law", CROSSING, case("law_missed.txt"), known))


# CUT, FAILED AND GARBLED OUTPUT

def test_cut_output_fails(known):
    with pytest.raises(CrossingError, match="no verdict for law_error, law_error_stretch, monotonic"):
        crossings.parse("law", CROSSING, case("law_cut.txt"), known)
    lines, error = crossings.judge("law", CROSSING, 0, case("law_cut.txt"), known)
    assert crossings.failures(lines) == [["law", CROSSING, "", "none", "", "RUN FAILED"]]
    assert "no verdict" in error


def test_output_cut_after_one_row_fails(known):
    text = "\n".join(case("law.txt").splitlines()[:2])
    with pytest.raises(CrossingError, match="no verdict for law_error_stretch, monotonic"):
        crossings.parse("law", CROSSING, text, known)


def test_a_row_of_one_condition_alone_fails(known):
    text = "\n".join(line for line in case("header.txt").splitlines() if "header_rail_ss_hot" not in line)
    with pytest.raises(CrossingError, match="no verdict for header_rail_ss_hot"):
        crossings.parse("header", CROSSING, text, known)


def test_exit_status_fails_a_complete_output(known):
    lines, error = crossings.judge("law", CROSSING, 1, case("law.txt"), known)
    assert [line[5] for line in lines].count("met") == 3
    assert lines[-1][5] == "RUN FAILED"
    assert error == f"law at {CROSSING}: signoff sim exited with status 1"


def test_failed_simulation_fails(known):
    lines, error = crossings.judge("law", CROSSING, 1, case("law_failed.txt"), known)
    assert lines == [["law", CROSSING, "", "none", "", "RUN FAILED"]]
    assert "timestep too small" in error


def test_figure_that_is_no_number_fails(known):
    with pytest.raises(CrossingError, match="error_mv=none"):
        crossings.parse("law", CROSSING, case("law_none.txt"), known)


def test_output_of_another_crossing_fails(known):
    with pytest.raises(CrossingError, match="law at ff_hot_high_res: row law_error, "):
        crossings.parse("law", "ff_hot_high_res", case("law.txt"), known)
    with pytest.raises(CrossingError, match="printed no figures"):
        crossings.parse("law", "ff_hot_high_res", case("law.txt").splitlines()[0], known)


def test_row_at_another_crossing_fails(known):
    text = case("law.txt").replace("(at most 1) at ss_cold_low_res", "(at most 1) at tt")
    with pytest.raises(CrossingError, match="law_error_stretch"):
        crossings.parse("law", CROSSING, text, known)


@pytest.mark.parametrize("bench", ["header", "track", "track_wake", "startup", "loop"])
def test_header_and_track_benches_are_run_everywhere(bench):
    assert all((bench, crossing) in crossings.RUNS for crossing in crossings.CROSSINGS)
