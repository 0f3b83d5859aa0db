import subprocess
import sys

import pytest

from conftest import CASES, ROOT, Run

READER = ROOT / "flow" / "read_report.py"


@pytest.fixture
def reader(tmp_path):
    def run(flow=None, drc=None, corners=("slow", "fast")):
        flow_path = tmp_path / "flow.rpt"
        drc_path = tmp_path / "drc.rpt"
        if flow is not None:
            flow_path.write_text(flow)
        if drc is not None:
            drc_path.write_text(drc)
        result = subprocess.run(
            [sys.executable, str(READER), "--flow-report", str(flow_path), "--drc-report", str(drc_path),
             "--corners", *corners],
            capture_output=True, text=True, timeout=60)
        run = Run(result.stdout)
        run.returncode = result.returncode
        run.stderr = result.stderr
        return run
    return run


@pytest.fixture
def known():
    # The DRC case holds three entries of the report that detailed_route wrote for this design
    # after its first iteration.
    return (CASES / "flow_known.rpt").read_text(), (CASES / "flow_drc_known.rpt").read_text()


def failed(run):
    return run.returncode != 0 and not run.figures and "error" in run.stderr


# KNOWN ANSWERS

def test_known_report(reader, known):
    flow, drc = known
    run = reader(flow, drc)
    assert run.returncode == 0
    assert run.figures["setup_slack_ns"] == pytest.approx(795.4825, abs=1e-4)
    assert run.figures["hold_slack_ns"] == pytest.approx(0.1174, abs=1e-4)
    assert run.figures["violations"] == 6


def test_clean_routing_counts_nothing(reader, known):
    flow, _ = known
    run = reader(flow.replace("unrouted 2", "unrouted 0").replace("antenna 1", "antenna 0"), "")
    assert run.figures["violations"] == 0


def test_each_violation_kind_counts(reader, known):
    flow, drc = known
    assert reader(flow, "").figures["violations"] == 3
    assert reader(flow.replace("unrouted 2", "unrouted 0"), drc).figures["violations"] == 4
    assert reader(flow.replace("antenna 1", "antenna 0"), drc).figures["violations"] == 5


def test_negative_slack_keeps_its_sign(reader, known):
    flow, drc = known
    run = reader(flow.replace("slack fast hold 0.1174", "slack fast hold -0.0321"), drc)
    assert run.figures["hold_slack_ns"] == pytest.approx(-0.0321, abs=1e-4)


# WORST CORNER IN BOTH ORDERS

def test_worst_setup_at_second_corner(reader, known):
    flow, drc = known
    run = reader(flow.replace("slack fast setup 798.4197", "slack fast setup 700.25"), drc)
    assert run.figures["setup_slack_ns"] == pytest.approx(700.25, abs=1e-4)


def test_worst_hold_at_first_corner(reader, known):
    flow, drc = known
    run = reader(flow.replace("slack slow hold 0.2769", "slack slow hold 0.05"), drc)
    assert run.figures["hold_slack_ns"] == pytest.approx(0.05, abs=1e-4)


def test_corners_in_reverse_order(reader, known):
    flow, drc = known
    lines = flow.splitlines()
    reordered = "\n".join(lines[2:4] + lines[0:2] + lines[4:]) + "\n"
    run = reader(reordered, drc, corners=("fast", "slow"))
    assert run.figures["setup_slack_ns"] == pytest.approx(795.4825, abs=1e-4)
    assert run.figures["hold_slack_ns"] == pytest.approx(0.1174, abs=1e-4)


# MISSING OR GARBLED REPORTS

def test_missing_flow_report_fails(reader, known):
    _, drc = known
    assert failed(reader(None, drc))


def test_missing_drc_report_fails(reader, known):
    flow, _ = known
    assert failed(reader(flow, None))


@pytest.mark.parametrize("old, new", [
    ("slack fast hold 0.1174\n", ""),
    ("slack fast hold 0.1174", "slack fast hold none"),
    ("slack slow setup 795.4825", "slack slow setup 795.48.25"),
    ("slack slow setup 795.4825", "slack typical setup 795.4825"),
    ("unrouted 2\n", ""),
    ("antenna 1", "antenna one"),
    ("antenna 1", "antenna 1\nantenna 0"),
    ("slack slow hold 0.2769", "slack slow hold 0.2769\nslack slow hold 0.3"),
    ("unrouted 2", "[ERROR DRT-0305] Net trim[0] of signal type SIGNAL is not routable"),
])
def test_garbled_flow_report_fails(reader, known, old, new):
    flow, drc = known
    assert old in flow
    assert failed(reader(flow.replace(old, new), drc))


def test_missing_corner_fails(reader, known):
    flow, drc = known
    assert failed(reader(flow, drc, corners=("slow", "fast", "typical")))


@pytest.mark.parametrize("text", [
    "Number of violations = 3\n",
    "\tsrcs: net:VSS net:trim[0]\n",
    "violation type: Short\nbbox = (1, 2) - (3, 4) on Layer met1\n",
])
def test_garbled_drc_report_fails(reader, known, text):
    flow, _ = known
    assert failed(reader(flow, text))
