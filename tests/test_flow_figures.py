"""logic/flow_figures.py: the controller's figures from the stock flow's reports."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "logic" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "logic"))

import flow_figures as ff  # noqa: E402

SUB = Path("sky130hd") / "susmon_ctrl" / "base"


def work_tree(tmp_path, route="5_2_route.json", drc=None):
    """A WORK_HOME with the flow's four files, taken from tests/cases/flow."""
    logs = tmp_path / "logs" / SUB
    reports = tmp_path / "reports" / SUB
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "6_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "6_report.json", logs / "6_report.json")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    return tmp_path


def test_known_reports(tmp_path):
    values = ff.figures(work_tree(tmp_path))
    # each corner and check has its own value: a swapped corner or check would show
    assert values["setup_slack_slow_ns"] == pytest.approx(6.8695)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.2700)
    assert values["setup_slack_fast_ns"] == pytest.approx(9.0971)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1454)
    assert values["route_violations"] == 0
    # the standard cells after the flow, not the count with fill cells (525) written before it
    assert values["cells"] == 205
    assert values["area_um2"] == pytest.approx(1854.28)
    assert values["die_area_um2"] == pytest.approx(4044.32)


def test_route_violations_counted(tmp_path):
    values = ff.figures(work_tree(tmp_path, route="5_2_route_two.json", drc="5_route_drc_two.rpt"))
    assert values["route_violations"] == 2


def test_route_metric_and_report_disagree(tmp_path):
    with pytest.raises(ff.FlowError, match="route violations"):
        ff.figures(work_tree(tmp_path, route="5_2_route_two.json"))
    with pytest.raises(ff.FlowError, match="route violations"):
        ff.figures(work_tree(tmp_path / "b", drc="5_route_drc_two.rpt"))


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt"])
def test_missing_report(tmp_path, name):
    work = work_tree(tmp_path)
    (work / "reports" / SUB / name).unlink()
    with pytest.raises(ff.FlowError, match="missing report"):
        ff.figures(work)


def test_missing_metrics(tmp_path):
    work = work_tree(tmp_path)
    (work / "logs" / SUB / "6_report.json").unlink()
    with pytest.raises(ff.FlowError, match="missing report"):
        ff.figures(work)


def test_missing_slack_line():
    text = (CASES / "6_corner_slack.rpt").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("hold_slack_fast"))
    with pytest.raises(ff.FlowError, match="missing hold_slack_fast_ns"):
        ff.parse_corner_slack(cut)


@pytest.mark.parametrize("line", [
    "hold_slack_fast_ns = 0.14x",           # garbled number
    "hold_slack_fast_ns 0.1454",            # no '='
    "hold_slack_typ_ns = 0.1454",           # not one of the flow's corners
    "hold_slack_fast_ns = nan",
    "hold_slack_fast_ns = 1e+30",           # OpenSTA's slack where no path is constrained
])
def test_garbled_slack_line(line):
    text = (CASES / "6_corner_slack.rpt").read_text().replace("hold_slack_fast_ns = 0.1454", line)
    with pytest.raises(ff.FlowError):
        ff.parse_corner_slack(text)


def test_slack_twice():
    text = (CASES / "6_corner_slack.rpt").read_text() + "setup_slack_slow_ns = 7.0\n"
    with pytest.raises(ff.FlowError, match="twice"):
        ff.parse_corner_slack(text)


def test_metrics_key_twice_with_two_values():
    # finish__design__instance__count is written twice (525 with fill cells, 205 without)
    text = (CASES / "6_report.json").read_text()
    with pytest.raises(ff.FlowError, match="different values"):
        ff.parse_metrics(text, ["finish__design__instance__count"])
    assert ff.parse_metrics(text, ["finish__design__die__area"]) == {"finish__design__die__area": 4044.32}


@pytest.mark.parametrize("text", ['{"finish__design__die__area": ', '{"finish__design__die__area": "4044"}',
                                  '{"finish__design__die__area": null}', '{}'])
def test_garbled_metrics(text):
    with pytest.raises(ff.FlowError):
        ff.parse_metrics(text, ["finish__design__die__area"])


def test_script_exit_status(tmp_path):
    work = work_tree(tmp_path)
    good = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    assert good.returncode == 0
    assert "hold_slack_fast_ns = 0.1454" in good.stdout.splitlines()
    assert "route_violations = 0" in good.stdout.splitlines()
    (work / "reports" / SUB / "6_corner_slack.rpt").write_text("setup_slack_slow_ns = 6.8695\n")
    bad = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    none = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nothing")], capture_output=True,
                          text=True)
    assert none.returncode != 0
