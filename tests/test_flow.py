"""Controller flow report tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_known_slacks():
    print("slacks of a known report", flush=True)
    assert flow.parse_timing(case("flow_timing.txt")) == (7.1918, -0.25)


def test_unclocked_register_fails():
    print("report with an unclocked register", flush=True)
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.parse_timing(case("flow_timing_unclocked.txt"))


def test_truncated_report_fails():
    print("report cut inside its slack section", flush=True)
    with pytest.raises(flow.FlowError, match="slack section"):
        flow.parse_timing(case("flow_timing_truncated.txt"))


def test_garbled_slack_fails():
    print("report with a garbled slack", flush=True)
    text = case("flow_timing.txt").replace("worst slack min -0.2500", "worst slack min -0.25 ns")
    with pytest.raises(flow.FlowError, match="unreadable slack line"):
        flow.parse_timing(text)
    with pytest.raises(flow.FlowError, match="expected max and min"):
        flow.parse_timing(case("flow_timing.txt").replace("worst slack min -0.2500\n", ""))


def test_router_violations():
    print("router log and DRC report with two violations", flush=True)
    assert flow.parse_router(case("flow_route.log"), case("flow_route_drc.rpt")) == 2
    assert flow.parse_router("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_router_reports_that_disagree_fail():
    print("router log against a DRC report with one entry", flush=True)
    report = case("flow_route_drc.rpt").split("violation type: Metal Spacing")[0]
    with pytest.raises(flow.FlowError, match="lists 1"):
        flow.parse_router(case("flow_route.log"), report)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_router("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError, match="no violation entries"):
        flow.parse_router(case("flow_route.log"), "Short at met1\n")


def test_antennas():
    print("antenna counts", flush=True)
    text = ("== antennas\n[INFO ANT-0002] Found 3 net violations.\n"
            "[INFO ANT-0001] Found 5 pin violations.\n== end\n")
    assert flow.parse_antennas(text) == (3, 5)
    with pytest.raises(flow.FlowError, match="net and pin counts"):
        flow.parse_antennas("== antennas\n[INFO ANT-0002] Found 3 net violations.\n== end\n")
    with pytest.raises(flow.FlowError, match="antennas section"):
        flow.parse_antennas("[INFO ANT-0002] Found 0 net violations.\n")


def test_missing_flow_fails(tmp_path):
    print("run with no flow folder", flush=True)
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "missing"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=env)
    print(result.stderr, flush=True)
    assert result.returncode != 0
    assert "error: FLOW_HOME" in result.stderr
    assert result.stdout == ""
