import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, HERE)

import datasheet  # noqa: E402
import measure  # noqa: E402
import sheet_mac  # noqa: E402
import sheet_plots  # noqa: E402
import sheet_runs  # noqa: E402
import sheet_tables  # noqa: E402
from measure import law  # noqa: E402
from ngraw import read_raw  # noqa: E402
from sheet_runs import DatasheetError  # noqa: E402
from rawwrite import write_raw  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")
CONFIG = os.path.join(ROOT, "signoff", "denlog.toml")
CORNERS = {"tt": {}, "ss_cold": {}, "ff_hot": {}}
DATE = b"Date: Wed Dec 23 23:46:08  2026"


def case_values():
    return sheet_runs.read_values(os.path.join(CASES, "values.csv"))


def row(name, **settings):
    return {"name": name, "figure": "law.error_mv", **settings}


# MIN, TYP AND MAX

def test_summary_known_answer():
    summary = sheet_tables.summarize(row("law_error", max=2.0), case_values(), CORNERS)
    assert summary.least == pytest.approx(0.099)
    assert summary.least_where == "tt"
    assert summary.typical == pytest.approx(0.099)
    assert summary.greatest == pytest.approx(0.205)
    assert summary.greatest_where == "ss_cold"
    assert summary.corners == ["tt", "ss_cold", "ff_hot"]
    assert summary.unit == "mV"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_same_in_both_orders(order):
    summary = sheet_tables.summarize(row("monotonic", min=0.5), case_values()[::order], CORNERS)
    assert (summary.least, summary.least_where) == (pytest.approx(0.923), "ss_cold")
    assert (summary.greatest, summary.greatest_where) == (pytest.approx(1.411), "ff_hot")
    assert summary.typical == pytest.approx(1.181)


def test_summary_keeps_to_the_rows_corners():
    summary = sheet_tables.summarize(row("active_current", corners=["tt"]), case_values(), CORNERS)
    assert summary.greatest == pytest.approx(9.995)
    assert summary.corners == ["tt"]


def test_summary_of_mismatch_samples():
    summary = sheet_tables.summarize(row("law_error_mismatch", corners=["tt"], samples=30), case_values(), CORNERS)
    assert summary.samples == 3
    assert summary.typical is None
    assert summary.least == pytest.approx(0.271)
    assert summary.greatest == pytest.approx(1.384)
    assert summary.greatest_where == "tt sample 2"


def test_summary_of_a_row_without_figures():
    assert sheet_tables.summarize(row("wake"), case_values(), CORNERS) is None


def test_results_table_against_the_configuration():
    config = sheet_runs.load_config(CONFIG)

    class Holder:
        values = case_values()
        source = "extracted core"

    runs = sheet_runs.Runs.__new__(sheet_runs.Runs)
    runs.runs = [Holder()]
    lines, absent, short = sheet_tables.results_table(config, runs)
    table = {line[0]: line for line in lines}
    assert table["law_error"][1:6] == ["at most 2", "0.099 (tt)", "0.099", "0.205 (ss_cold)", "mV"]
    assert table["active_current"][2:5] == ["9.995", "9.995", "9.995"]
    assert table["law_error_mismatch"][6] == "tt, 3 samples"
    assert "wake" in absent and "model_agreement" in absent
    assert table["law_error"][6:] == ["tt, ss_cold, ff_hot", "extracted core"]
    assert table["header_rail"][6:] == ["tt, ss_cold, ff_hot", "extracted core with the routed sequencer on VDDT"]
    assert table["header_rail"][2] == "1.562 (ss_cold)"
    assert table["header_rail_ss_hot"][2:] == ["1.5", "", "1.5", "V", "ss, 85 C, 1.62 V, high resistors",
                                               "extracted core with the routed sequencer on VDDT"]


def test_routed_benches_from_the_decks():
    assert sheet_runs.load_config(CONFIG).routed == {"supply", "strobe", "header"}


def test_routed_bench_without_its_deck_fails(tmp_path):
    with pytest.raises(DatasheetError, match="absent.sp"):
        sheet_runs.routed_benches([{"name": "header", "deck": "absent.sp"}], str(tmp_path))


def test_conditions_of_a_row_with_its_own_settings():
    config = sheet_runs.load_config(CONFIG)
    assert sheet_tables.conditions(config, {"name": "hot", "at": {"temp": 85}}, "ss_cold") == \
        "ss, 85 C, 1.62 V, high resistors"
    assert sheet_tables.conditions(config, {"name": "low", "at": {"vdd": 1.7}}, "ff_hot") == \
        "ff, 85 C, 1.7 V, low resistors"
    assert sheet_tables.conditions(config, {"name": "plain"}, "tt") == "tt, 27 C, 1.8 V, typical resistors"
    with pytest.raises(DatasheetError, match="sweeps temp"):
        sheet_tables.conditions(config, {"name": "sweep", "at": {"temp": [-40, 85]}}, "tt")


def test_settle_steps_leave_out_the_skewed_bus(tmp_path):
    # 16 to 15 once with its bits together and once from bit 4, 300 ps apart
    time = np.concatenate([np.arange(0, 400e-9, 0.5e-9), 400e-9 + np.arange(0, 400e-9, 5e-12),
                           800e-9 + np.arange(0, 400e-9, 5e-12)])
    codes = np.where(time < 400e-9, 16, np.where(time < 800e-9, 15, 16))
    skewed = time >= 800e-9
    for bit, slot in ((4, 0), (3, 1), (2, 2), (1, 3), (0, 4)):
        late = skewed & (time < 800e-9 + slot * measure.SKEW)
        codes = np.where(late, codes ^ (1 << bit), codes)
    vectors = {"time": time, "v(wl)": np.zeros_like(time)}
    for bit in range(5):
        vectors[f"v(code{bit})"] = 1.8 * ((codes >> bit) & 1)
    plot = read_raw(write_raw(tmp_path / "settle.raw", vectors))
    assert [step[:2] for step in sheet_plots.steps(plot, 1.8, [(16, 15), (15, 16)])] == [(16, 15)]


def test_limit_text():
    assert sheet_tables.limit_text({"max": 1.0, "stretch": True}) == "at most 1 (stretch)"
    assert sheet_tables.limit_text({"min": 0.5}) == "at least 0.5"


def test_values_that_are_no_number_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlaw_error,tt,nan mV,mV,schematic\n")
    with pytest.raises(DatasheetError, match="no number"):
        sheet_runs.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        sheet_runs.read_values(tmp_path / "values.csv")


# RUN FOLDERS

def make_run(folder, post="exponent = 0.986\n", truncate=0):
    """A run folder with the law bench at tt: a stepped WL on the ideal law, and its script's log."""
    spec = folder / "spec"
    bench = spec / "law" / "tt"
    bench.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nlaw_error,tt,0.099,mV,schematic\n")
    time = np.arange(0, 32 * 200e-9, 0.5e-9)
    codes = np.minimum((time // 200e-9).astype(int), 31)
    vectors = {"time": time, "v(wl)": np.array([law(k, 0.4) for k in codes])}
    for bit in range(5):
        vectors[f"v(code{bit})"] = 1.8 * ((codes >> bit) & 1)
    path = write_raw(bench / "law.raw", vectors, truncate=truncate)
    path.write_bytes(path.read_bytes().replace(b"Date: none", DATE))
    (bench / "post.log").write_text(post)
    (folder / "netlists").mkdir()
    for name in ("denlog_ladder.spice", "denlog_tree.spice", "denlog_decode.schematic.spice"):
        (folder / "netlists" / name).write_text("")
    return folder


def test_run_reads_date_and_extracted_cells(tmp_path):
    run = sheet_runs.Run(make_run(tmp_path), sheet_runs.load_config(CONFIG))
    assert run.date == "2026-12-23"
    assert run.extracted == ["denlog_ladder", "denlog_tree"]
    assert run.source == "extracted denlog_ladder, denlog_tree, the rest schematic"


def test_run_without_a_dated_raw_file_fails(tmp_path):
    folder = make_run(tmp_path)
    raw = folder / "spec" / "law" / "tt" / "law.raw"
    raw.write_bytes(raw.read_bytes().replace(DATE, b"Date: none"))
    with pytest.raises(DatasheetError, match="date"):
        sheet_runs.Run(folder, sheet_runs.load_config(CONFIG))


def test_missing_recorded_figure_fails(tmp_path):
    runs = sheet_runs.Runs([sheet_runs.Run(make_run(tmp_path, post="error_mv = 0.099\n"),
                                         sheet_runs.load_config(CONFIG))])
    with pytest.raises(DatasheetError, match="no exponent"):
        sheet_tables.recorded_table(runs, [("law.exponent", "exponent", "")], corners=["tt"])


def test_recorded_figure_known_answer(tmp_path):
    runs = sheet_runs.Runs([sheet_runs.Run(make_run(tmp_path), sheet_runs.load_config(CONFIG))])
    lines = sheet_tables.recorded_table(runs, [("law.exponent", "exponent", "")], corners=["tt"])
    assert lines == [["exponent", "0.986"]]


def test_missing_bench_at_a_corner_fails(tmp_path):
    runs = sheet_runs.Runs([sheet_runs.Run(make_run(tmp_path), sheet_runs.load_config(CONFIG))])
    with pytest.raises(DatasheetError, match="ss_cold"):
        sheet_tables.recorded_table(runs, [("law.exponent", "exponent", "")])


def test_truncated_raw_file_fails(tmp_path):
    config = sheet_runs.load_config(CONFIG)
    runs = sheet_runs.Runs([sheet_runs.Run(make_run(tmp_path, truncate=100), config)])
    with pytest.raises(DatasheetError, match="truncated"):
        sheet_plots.law_levels(runs, config, "tt")


def test_failed_generation_writes_nothing(tmp_path):
    run = make_run(tmp_path / "run", truncate=100)
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "denlog_core.png").write_bytes(b"")
    with pytest.raises(DatasheetError):
        datasheet.generate([run], doc / "datasheet.rst", doc / "datasheet", CONFIG, model=False)
    assert sorted(os.listdir(doc)) == ["denlog_core.png"]


def test_run_without_model_bench_needs_the_option(tmp_path):
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "denlog_core.png").write_bytes(b"")
    with pytest.raises(DatasheetError, match="--no-model"):
        datasheet.generate([make_run(tmp_path / "run")], doc / "datasheet.rst", doc / "datasheet", CONFIG)


# MAC COLUMN

def test_mac_known_answer():
    vectors, ideal, column, circuit_ideal, circuit = sheet_mac.read_mac(os.path.join(CASES, "mac.csv"))
    assert vectors.tolist() == [0, 1, 2, 3, 4, 5]
    kept, error = sheet_mac.mac_error_pct(ideal, column)
    assert kept.tolist() == [True, True, False, True, True, True]
    assert error == pytest.approx([1.0, -1.0, 2.0, 0.0, -1.0])
    assert np.all(np.isnan(circuit_ideal)) and np.all(np.isnan(circuit))


def test_mac_circuit_columns():
    vectors, ideal, column, circuit_ideal, circuit = sheet_mac.read_mac(os.path.join(CASES, "mac_circuit.csv"))
    assert vectors.tolist() == [0, 1, 2]
    assert column.tolist() == pytest.approx([1.616e-09, 2.376e-09, 3.3e-09])
    assert circuit_ideal[:2].tolist() == pytest.approx([1.6e-09, 2.4e-09])
    assert circuit[:2].tolist() == pytest.approx([1.632e-09, 2.352e-09])
    assert np.isnan(circuit_ideal[2]) and np.isnan(circuit[2])


def test_mac_plot_is_small(tmp_path):
    class Stamp:
        stamp = "run tests/cases/datasheet"

    path = tmp_path / "mac.png"
    sheet_mac.mac_plot({"tt": {"normal": os.path.join(CASES, "mac.csv"), "track": os.path.join(CASES, "mac.csv")}},
                       path, {Stamp()}, "model")
    assert 0 < os.path.getsize(path) < sheet_plots.LARGEST_PNG


def test_mac_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "mac.csv"
    path.write_text("vector,ideal,column\n0,1e-9,1e-9\n")
    with pytest.raises(DatasheetError, match="header"):
        sheet_mac.read_mac(path)


def test_missing_mac_file_fails(tmp_path):
    folder = make_run(tmp_path)
    (folder / "spec" / "mac" / "tt").mkdir(parents=True)
    runs = sheet_runs.Runs([sheet_runs.Run(folder, sheet_runs.load_config(CONFIG))])
    with pytest.raises(DatasheetError, match="mac.csv"):
        sheet_mac.mac_sources(runs)
    (folder / "spec" / "mac" / "tt" / "mac.csv").write_text("vector,ideal_a,column_a\n0,1e-9,1e-9\n")
    with pytest.raises(DatasheetError, match="mac_track.csv"):
        sheet_mac.mac_sources(runs)


def test_names_must_match_the_runs(tmp_path):
    assert datasheet.main([str(tmp_path), "--name", "first", "--name", "second"]) == 2
