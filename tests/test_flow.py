import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import pearl_flow  # noqa: E402
from pearl_flow import FlowError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASE / name).read_text()


# TIMING REPORT

def test_worst_slack_known_answer():
    report = text("timing_slow.log")
    assert pearl_flow.worst_slack(report, "max") == pytest.approx(-0.2310, abs=1e-6)
    assert pearl_flow.worst_slack(report, "min") == pytest.approx(0.0875, abs=1e-6)


@pytest.mark.parametrize("report", [
    "",
    "worst slack max -0.2310\n",
    "worst slack min 0.08.75\nworst slack max -0.2310\n",
    "worst slack min INF\nworst slack max -0.2310\n",
    "worst slack min 0.0875\nworst slack min 0.0911\nworst slack max -0.2310\n",
])
def test_worst_slack_garbled(report):
    with pytest.raises(FlowError):
        pearl_flow.worst_slack(report, "min")


def test_annotation_known_answer():
    assert pearl_flow.unannotated_drivers(text("timing_slow.log")) == []
    report = "Found 2 unannotated drivers.\n clkload3/Y\n _0815_/Y\nFound 1 partially unannotated drivers.\n place12/X\n"
    assert pearl_flow.unannotated_drivers(report) == ["_0815_/Y", "place12/X"]


@pytest.mark.parametrize("report", [
    "Found 2 unannotated drivers.\n clkload3/Y\n",
    "Found 2 unannotated drivers.\n clkload3/Y\nFound 0 partially unannotated drivers.\n",
    "Found some unannotated drivers.\nFound 0 partially unannotated drivers.\n",
])
def test_annotation_garbled(report):
    with pytest.raises(FlowError):
        pearl_flow.unannotated_drivers(report)


# ROUTE VIOLATIONS

def test_route_violations_known_answer():
    assert pearl_flow.route_violations(text("route.log"), text("route_drc.rpt")) == 2


def test_route_violations_clean():
    log = text("route.log").replace("= 2.", "= 0.")
    assert pearl_flow.route_violations(log, "") == 0


def test_route_violations_disagree():
    with pytest.raises(FlowError):
        pearl_flow.route_violations(text("route.log"), "")


def test_route_violations_unfinished():
    log = text("route.log").replace("Complete detail routing", "Stopped")
    with pytest.raises(FlowError):
        pearl_flow.route_violations(log, text("route_drc.rpt"))


def test_route_violations_missing():
    with pytest.raises(FlowError):
        pearl_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# WORST CORNER

def test_worst_both_orders():
    assert pearl_flow.worst([0.31, -0.05]) == -0.05
    assert pearl_flow.worst([-0.05, 0.31]) == -0.05
    with pytest.raises(FlowError):
        pearl_flow.worst([])


# SCRIPT

def test_missing_rtl_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "pearl_flow.py"), "--rtl",
                             str(tmp_path / "missing.sv"), "--out", str(tmp_path / "flow")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
