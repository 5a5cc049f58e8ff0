"""Tests of the controller flow's figures."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow"


def copy_case(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def run_figures(folder):
    return flow_figures.figures(folder / "reports", folder / "logs", folder / "run")


def swap_corners(folder):
    slow = (folder / "run" / "sta_slow.log").read_text().replace("corner slow", "corner CORNER")
    fast = (folder / "run" / "sta_fast.log").read_text().replace("corner fast", "corner CORNER")
    (folder / "run" / "sta_slow.log").write_text(fast.replace("corner CORNER", "corner slow"))
    (folder / "run" / "sta_fast.log").write_text(slow.replace("corner CORNER", "corner fast"))


# known answer
def test_known_case():
    values = run_figures(CASE)
    assert values["violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(10.42)
    assert values["hold_slack_ns"] == pytest.approx(-0.25)
    assert values["area_um2"] == pytest.approx(812.5)


def test_worst_corner_either_way(tmp_path):
    folder = copy_case(tmp_path)
    swap_corners(folder)
    values = run_figures(folder)
    assert values["setup_slack_ns"] == pytest.approx(10.42)
    assert values["hold_slack_ns"] == pytest.approx(-0.25)
    assert values["violations"] == 3


def test_printed_figures(capsys):
    assert flow_figures.main([str(CASE / "reports"), str(CASE / "logs"), str(CASE / "run")]) == 0
    output = capsys.readouterr().out
    assert "violations = 3" in output
    assert "hold_slack_ns = -0.2500" in output


# missing and garbled input
def test_missing_corner_log_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "run" / "sta_fast.log").unlink()
    with pytest.raises(flow_figures.FlowError):
        run_figures(folder)
    assert flow_figures.main([str(folder / "reports"), str(folder / "logs"), str(folder / "run")]) == 1


def test_garbled_slack_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "run" / "sta_slow.log"
    path.write_text(path.read_text().replace("setup 10.4200", "setup INF"))
    with pytest.raises(flow_figures.FlowError, match="not a number"):
        run_figures(folder)


def test_repeated_slack_line_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "run" / "sta_fast.log"
    path.write_text(path.read_text() + "corner fast hold 5.0\n")
    with pytest.raises(flow_figures.FlowError):
        run_figures(folder)


def test_router_count_disagreeing_with_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "logs" / "5_2_route.json"
    path.write_text(path.read_text().replace('"detailedroute__route__drc_errors": 2',
                                            '"detailedroute__route__drc_errors": 0'))
    with pytest.raises(flow_figures.FlowError, match="router counted"):
        run_figures(folder)


def test_missing_metric_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "logs" / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 10.41}\n')
    with pytest.raises(flow_figures.FlowError, match="has no"):
        run_figures(folder)
