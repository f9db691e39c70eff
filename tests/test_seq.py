import json
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import seq_figures  # noqa: E402
from seq_figures import FigureError  # noqa: E402

CASES = os.path.join(HERE, "cases", "seq")
FLOW = os.path.join(CASES, "flow")
RUN = os.path.join("sky130hd", "denlog_seq", "base")
SLACK_REPORT = os.path.join("reports", RUN, "6_corner_slack.rpt")
ROUTE_METRICS = os.path.join("logs", RUN, "5_2_route.json")


def copy_flow(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(FLOW, work)
    return work


def slack_report(groups):
    """A per-corner report with one endpoint row for each (corner, check, group, slack) of GROUPS."""
    lines = []
    corner = None
    for name, check, group, slack in groups:
        if name != corner:
            lines.append(f"corner {name}")
            corner = name
        header = "max_delay/setup" if check == "setup" else "min_delay/hold"
        state = "VIOLATED" if slack < 0 else "MET"
        lines += [f"{header} group {group}", "", "Endpoint    Delay     Delay     Slack", "-" * 40,
                  f"x/D (sky130_fd_sc_hd__dfrtp_1)   1.0000   2.0000   {slack:.4f} ({state})", ""]
    return "\n".join(lines + [seq_figures.REPORT_END]) + "\n"


def every_corner(slow_setup, fast_setup):
    groups = []
    for corner, setups in (("slow", slow_setup), ("fast", fast_setup)):
        for group, slack in setups:
            groups.append((corner, "setup", group, slack))
        groups.append((corner, "hold", "tclk", 0.5))
    return groups


# FLOW FIGURES

def test_flow_known_answer():
    figures = seq_figures.flow_figures(FLOW)
    assert figures["violations"] == 6
    assert figures["setup_slack_slow_ns"] == pytest.approx(-1.2345, abs=1e-6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.4321, abs=1e-6)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.5, abs=1e-6)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0567, abs=1e-6)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_worst_group_in_either_order(tmp_path, order):
    groups = [("asynchronous", 2.25), ("tclk", 0.75)]
    path = tmp_path / "slack.rpt"
    path.write_text(slack_report(every_corner([groups[i] for i in order], [("tclk", 9.0)])))
    worst = seq_figures.corner_slacks(str(path))
    assert worst[("slow", "setup")] == pytest.approx(0.75)
    assert worst[("fast", "setup")] == pytest.approx(9.0)


@pytest.mark.parametrize("slow, fast", [(-0.3, 0.2), (0.2, -0.3)])
def test_each_corner_keeps_its_own_slack(tmp_path, slow, fast):
    path = tmp_path / "slack.rpt"
    path.write_text(slack_report(every_corner([("tclk", slow)], [("tclk", fast)])))
    worst = seq_figures.corner_slacks(str(path))
    assert worst[("slow", "setup")] == pytest.approx(slow)
    assert worst[("fast", "setup")] == pytest.approx(fast)


def test_missing_slack_report_fails(tmp_path):
    work = copy_flow(tmp_path)
    os.remove(work / SLACK_REPORT)
    with pytest.raises(FigureError):
        seq_figures.flow_figures(str(work))


def test_truncated_slack_report_fails(tmp_path):
    work = copy_flow(tmp_path)
    text = (work / SLACK_REPORT).read_text()
    (work / SLACK_REPORT).write_text(text[: text.index("min_delay/hold group tclk", text.index("corner fast"))])
    with pytest.raises(FigureError, match="cut short"):
        seq_figures.flow_figures(str(work))


def test_report_without_a_corner_fails(tmp_path):
    path = tmp_path / "slack.rpt"
    groups = [group for group in every_corner([("tclk", 1.0)], [("tclk", 2.0)]) if group[0] == "slow"]
    path.write_text(slack_report(groups))
    with pytest.raises(FigureError, match="fast corner"):
        seq_figures.corner_slacks(str(path))


def test_slack_with_wrong_verdict_fails(tmp_path):
    work = copy_flow(tmp_path)
    text = (work / SLACK_REPORT).read_text().replace("-1.2345 (VIOLATED)", "-1.2345 (MET)")
    (work / SLACK_REPORT).write_text(text)
    with pytest.raises(FigureError):
        seq_figures.flow_figures(str(work))


def test_truncated_metrics_fail(tmp_path):
    work = copy_flow(tmp_path)
    text = (work / ROUTE_METRICS).read_text()
    (work / ROUTE_METRICS).write_text(text[: len(text) // 2])
    with pytest.raises(FigureError):
        seq_figures.flow_figures(str(work))


def test_missing_metric_fails(tmp_path):
    work = copy_flow(tmp_path)
    metrics = json.loads((work / ROUTE_METRICS).read_text())
    del metrics["detailedroute__antenna__violating__nets"]
    (work / ROUTE_METRICS).write_text(json.dumps(metrics))
    with pytest.raises(FigureError, match="antenna"):
        seq_figures.flow_figures(str(work))


def test_flow_command_prints_nothing_on_failure(tmp_path, capsys):
    work = copy_flow(tmp_path)
    os.remove(work / ROUTE_METRICS)
    assert seq_figures.main(["flow", str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_flow_command_prints_figures(capsys):
    assert seq_figures.main(["flow", FLOW]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "violations = 6"
    assert "setup_slack_slow_ns = -1.2345" in lines


# TESTBENCH LOGS

def test_logs_known_answer():
    check = os.path.join(CASES, "check.log")
    reset = os.path.join(CASES, "reset.log")
    figures = seq_figures.seq_figures([check, check], [reset])
    assert figures == {"failures": 6, "unknowns": 3}


def test_truncated_log_fails(tmp_path):
    text = open(os.path.join(CASES, "check.log")).read()
    path = tmp_path / "check.log"
    path.write_text(text[: text.index("SUMMARY")])
    with pytest.raises(FigureError):
        seq_figures.seq_figures([str(path)], [os.path.join(CASES, "reset.log")])


def test_cut_summary_line_fails(tmp_path):
    path = tmp_path / "reset.log"
    path.write_text("SUMMARY samples 45 unknowns 0 glitches 0 start\n")
    with pytest.raises(FigureError):
        seq_figures.seq_figures([os.path.join(CASES, "check.log")], [str(path)])


def test_missing_log_fails(tmp_path, capsys):
    code = seq_figures.main(["seq", "--check", os.path.join(CASES, "check.log"),
                             "--reset", str(tmp_path / "reset.log")])
    assert code == 1
    assert capsys.readouterr().out == ""


def test_known_start_fails(tmp_path):
    path = tmp_path / "reset.log"
    path.write_text("SUMMARY samples 45 unknowns 0 glitches 0 start 0\n")
    with pytest.raises(FigureError, match="known before reset"):
        seq_figures.seq_figures([os.path.join(CASES, "check.log")], [str(path)])


def test_empty_run_fails(tmp_path):
    path = tmp_path / "check.log"
    path.write_text("SUMMARY checks 0 failures 0 resets 0 wraps 0\n")
    with pytest.raises(FigureError):
        seq_figures.seq_figures([str(path)], [os.path.join(CASES, "reset.log")])
