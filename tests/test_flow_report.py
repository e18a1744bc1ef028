import shutil
from pathlib import Path

import pytest

from flow import report

CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORTS = ("6_corners.rpt", "5_route_drc.rpt", "6_finish.rpt")
LOGS = ("5_2_route.log", "6_report.json")


@pytest.fixture
def work(tmp_path):
    reports = tmp_path / "reports" / report.STAGE
    logs = tmp_path / "logs" / report.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in REPORTS:
        shutil.copy(CASES / name, reports / name)
    for name in LOGS:
        shutil.copy(CASES / name, logs / name)
    (reports / "drt_antennas.log").write_text("")
    return tmp_path


def replace(work, folder, name, old, new):
    path = work / folder / report.STAGE / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_good_run(work):
    figures = report.figures(work)

    assert figures["setup_slack_ns"] == pytest.approx(0.842)
    assert figures["hold_slack_ns"] == pytest.approx(0.098)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.881)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.231)
    assert (figures["drc_violations"], figures["antenna_violations"], figures["unrouted_nets"]) == (2, 1, 1)
    assert figures["violations"] == 4
    assert figures["cell_count"] == 1602
    assert figures["core_area_um2"] == pytest.approx(53568.3)
    assert figures["utilization_pct"] == pytest.approx(43.5984)
    assert figures["power_mw"] == pytest.approx(2.96)


def test_printed_figures(work, capsys):
    assert report.main(["report.py", str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = 0.842", "hold_slack_ns = 0.098", "violations = 4"]
    assert "power_mw = 2.96" in lines


def test_missing_corner_section(work):
    shutil.copy(CASES / "6_corners_no_fast_hold.rpt", work / "reports" / report.STAGE / "6_corners.rpt")
    with pytest.raises(report.ReportError, match="no hold slack at the fast corner"):
        report.figures(work)


# reports that must fail
@pytest.mark.parametrize("edits, message", [
    pytest.param([("reports", "6_corners.rpt", "0.098", "INF")],
                 "not a number", id="unparsed_slack"),
    pytest.param([("reports", "6_corners.rpt", "corner slow setup", "No paths found.\ncorner slow setup")],
                 "unparsed line", id="stray_line"),
    pytest.param([("reports", "6_corners.rpt", "unrouted nets 1", "")],
                 "unrouted", id="missing_unrouted_count"),
    pytest.param([("logs", "5_2_route.log", "Number of violations = 2.", "Number of violations = 3.")],
                 "lists 2 violations and the route log counts 3", id="drc_report_against_route_log"),
    pytest.param([("logs", "5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n", "")],
                 "did not complete", id="unfinished_route"),
    pytest.param([("logs", "5_2_route.log", "[INFO ANT-0002] Found 1 net violations.", ""),
                  ("logs", "5_2_route.log", "[INFO ANT-0002] Found 0 net violations.", "")],
                 "no antenna check", id="no_antenna_check"),
    pytest.param([("reports", "6_finish.rpt", "Corner: fast", "Corner: typical")],
                 "no total power at the fast corner", id="power_corner_missing"),
    pytest.param([("logs", "6_report.json", "0.0977512", "-0.0122488")],
                 "worst hold slack", id="slack_against_final_metrics"),
    pytest.param([("logs", "6_report.json", '"finish__design__core__area": 53568.3,', "")],
                 "finish__design__core__area", id="metric_missing"),
])
def test_bad_report(work, edits, message):
    for edit in edits:
        replace(work, *edit)
    with pytest.raises(report.ReportError, match=message):
        report.figures(work)


@pytest.mark.parametrize("folder, name", [
    ("reports", "6_corners.rpt"), ("reports", "5_route_drc.rpt"), ("reports", "drt_antennas.log"),
    ("reports", "6_finish.rpt"), ("logs", "5_2_route.log"), ("logs", "6_report.json"),
])
def test_missing_report(work, capsys, folder, name):
    (work / folder / report.STAGE / name).unlink()
    assert report.main(["report.py", str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err
