# ----------------------------------------------------------------------
# test_flow_figures.py    Slack and violations of the flow reports
# ----------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "flow_figures.py"

# worst slack of the derated run, setup at slow and hold (removal) at fast
SETUP_NS = 796.19
HOLD_NS = 0.18

# 5 routing violations, 4 from KLayout, 3 antenna nets in the last check,
# 1 slew and 2 cap
VIOLATIONS = 15


def run_dir(tmp_path, corners="flow_corners.rpt"):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_drc_count.rpt", reports / "6_drc_count.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return reports, logs


def run_script(reports, logs):
    return subprocess.run([sys.executable, str(SCRIPT), str(reports), str(logs)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------
# Worst slack over the corners
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case", ["flow_corners.rpt", "flow_corners_fast_first.rpt"])
def test_worst_slack_of_both_corners(case):
    slacks = flow_figures.corner_slacks((CASES / case).read_text())
    assert slacks[("slow", "max")] == 796.19
    assert slacks[("fast", "min")] == 0.18
    assert flow_figures.worst_slack(slacks, "max") == SETUP_NS
    assert flow_figures.worst_slack(slacks, "min") == HOLD_NS


def test_missing_corner_fails():
    slacks = flow_figures.corner_slacks((CASES / "flow_corners.rpt").read_text())
    del slacks[("fast", "min")]
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slack(slacks, "min")


def test_section_without_groups_fails():
    text = (CASES / "flow_corners.rpt").read_text()
    text = text.replace("asynchronous                            0.18\n", "")
    text = text.replace("clk                                     0.21\n", "")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slack(flow_figures.corner_slacks(text), "min")


@pytest.mark.parametrize("line", ["clk                                     INF",
                                  "No paths found.",
                                  "clk 0.21 (MET)"])
def test_garbled_slack_fails(line):
    text = (CASES / "flow_corners.rpt").read_text()
    text = text.replace("clk                                     0.21", line)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slacks(text)


# ----------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------
def test_violation_counts():
    assert flow_figures.drc_count((CASES / "flow_route_drc.rpt").read_text()) == 5
    assert flow_figures.layout_drc_count((CASES / "flow_drc_count.rpt").read_text()) == 4
    assert flow_figures.antenna_count((CASES / "flow_route.log").read_text()) == 3
    counts = flow_figures.finish_counts((CASES / "flow_finish.rpt").read_text())
    assert counts == {"max slew": 1, "max fanout": 0, "max cap": 2, "setup": 0, "hold": 0}


@pytest.mark.parametrize("text", ["", "four\n", "4 5\n", "-4\n"])
def test_garbled_layout_drc_count_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.layout_drc_count(text)


def test_missing_counts_fail():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.antenna_count("[INFO GRT-0012] Found 4 antenna violations.\n")
    text = (CASES / "flow_finish.rpt").read_text().replace("hold violation count 0", "")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.finish_counts(text)


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------
def test_figures_of_a_run(tmp_path):
    result = run_script(*run_dir(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"setup_slack_ns = {SETUP_NS:.2f}",
                                          f"hold_slack_ns = {HOLD_NS:.2f}",
                                          f"violations = {VIOLATIONS}"]


@pytest.mark.parametrize("name", ["6_corners.rpt", "5_route_drc.rpt", "6_drc_count.rpt",
                                  "6_finish.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = run_dir(tmp_path)
    (reports / name).unlink()
    result = run_script(reports, logs)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_log_fails(tmp_path):
    reports, logs = run_dir(tmp_path)
    (logs / "5_2_route.log").unlink()
    result = run_script(reports, logs)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_report_fails(tmp_path):
    reports, logs = run_dir(tmp_path)
    text = (reports / "6_corners.rpt").read_text()
    (reports / "6_corners.rpt").write_text(text[:len(text) // 2] + "\x00\x00garbage\n")
    result = run_script(reports, logs)
    assert result.returncode != 0
    assert result.stdout == ""
