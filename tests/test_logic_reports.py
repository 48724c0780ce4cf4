import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "flow_reports"


def figures(reports):
    result = subprocess.run(["bash", str(ROOT / "flow" / "figures.sh"), str(reports)],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = value
    return result.returncode, values


@pytest.fixture
def reports(tmp_path):
    shutil.copytree(CASE, tmp_path / "reports")
    return tmp_path / "reports"


def test_case_figures():
    status, values = figures(CASE)
    assert status == 0
    assert values == {"violations": "2", "setup_slack_ns": "13.5340", "hold_slack_ns": "-0.0215"}


def test_empty_drc_report_is_a_clean_route(reports):
    (reports / "5_route_drc.rpt").write_text("")
    status, values = figures(reports)
    assert status == 0
    assert values["violations"] == "0"


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_corner_slack.rpt", "6_finish.rpt"])
def test_missing_report_fails(reports, name):
    (reports / name).unlink()
    assert figures(reports) == (1, {})


@pytest.mark.parametrize("name, text", [
    ("5_route_drc.rpt", "[ERROR DRT-0001] detailed routing stopped\n"),
    ("5_route_drc.rpt", "violation type: Short\n\tsrcs: net:a\n"),
    ("6_corner_slack.rpt", "slow setup_slack_ns 13.5340 hold_slack_ns 0.6983\n"),
    ("6_corner_slack.rpt", "slow setup_slack_ns 13.5340 hold_slack_ns nan\n"
                           "fast setup_slack_ns 15.0437 hold_slack_ns 0.0971\n"),
    ("6_corner_slack.rpt", "slow setup_slack_ns 13.5340 hold_slack_ns 0.6983\n"
                           "slow setup_slack_ns 15.0437 hold_slack_ns 0.0971\n"),
    ("6_finish.rpt", "worst slack max 12.10\n"),
    ("6_finish.rpt", "worst slack max INF\n"),
])
def test_garbled_report_fails(reports, name, text):
    (reports / name).write_text(text)
    assert figures(reports) == (1, {})
