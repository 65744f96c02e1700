"""Measurement script tests"""

from pathlib import Path

import numpy as np
import pytest

from measure import gate, steps
from measure.trace import MeasureError, read_trace

CASES = Path(__file__).parent / "cases"
EVENTS = CASES / "staircase_events.txt"


def run_steps(trace, capsys, *extra):
    code = steps.main([str(CASES / trace), "--events", str(EVENTS), "--spread", "16", *extra])
    return code, capsys.readouterr()


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_known_step(capsys):
    code, output = run_steps("staircase_20mv.txt", capsys)
    assert code == 0
    found = figures(output.out)
    assert found["step_mean_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["step_spread16_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["step1_mv"] == pytest.approx(20.0, abs=0.01)


def test_doubled_step(capsys):
    code, output = run_steps("staircase_40mv.txt", capsys)
    assert code == 0
    assert figures(output.out)["step_mean_mv"] == pytest.approx(40.0, abs=0.01)


def test_rising_staircase_fails(capsys):
    code, output = run_steps("staircase_rising.txt", capsys)
    assert code == 1
    assert "rises" in output.err


def test_truncated_file_fails(capsys):
    code, output = run_steps("staircase_truncated.txt", capsys)
    assert code == 1
    assert "unreadable line" in output.err


def test_trace_ending_early_fails():
    time, value = read_trace(CASES / "staircase_20mv.txt")
    half = len(time) // 2
    with pytest.raises(MeasureError, match="the trace covers"):
        steps.steps_at(time[:half], value[:half], np.loadtxt(EVENTS), 5e-9, 20e-9)


def test_missing_file_fails(capsys):
    code, output = run_steps("no_such_trace.txt", capsys)
    assert code == 1
    assert "no such file" in output.err


def run_nodes(capsys, nodes, *extra):
    code = steps.main([str(CASES / "staircase_nodes.txt"), "--nodes", str(nodes), "--first", "100e-9",
                       "--period", "50e-9", "--count", "4", *extra])
    return code, capsys.readouterr()


def test_nodes_follow_file_order(capsys):
    code, output = run_nodes(capsys, 3, "--figure", "first=8", "--figure", "all=12")
    assert code == 0
    found = figures(output.out)
    assert found["step8_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["step9_mv"] == pytest.approx(24.0, abs=0.01)
    assert found["first"] == pytest.approx(0.0, abs=0.01)
    assert found["all"] == pytest.approx(2.6667 / 21.3333 * 100, rel=1e-3)


def test_more_nodes_than_file_fails(capsys):
    code, output = run_nodes(capsys, 4)
    assert code == 1
    assert "too few" in output.err


def test_spread_in_both_orders():
    values = [20.0, 21.0, 19.5, 18.0]
    assert steps.spread_pct(values) == pytest.approx(1.625 / 19.625 * 100)
    assert steps.spread_pct(values[::-1]) == pytest.approx(1.625 / 19.625 * 100)
    high = [18.0, 19.0, 19.0, 22.0]
    assert steps.spread_pct(high) == pytest.approx(2.5 / 19.5 * 100)
    assert steps.spread_pct(high[::-1]) == pytest.approx(2.5 / 19.5 * 100)


def test_gate_edges_known(capsys):
    assert gate.main([str(CASES / "gate_profile.txt"), "--full", "0.02"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["gate_open_ns"] == pytest.approx(0.1, abs=0.01)
    assert found["gate_close_ns"] == pytest.approx(1.6, abs=0.01)
    assert found["gate_width_ns"] == pytest.approx(1.5, abs=0.02)


def test_gate_doubled_profile():
    delay, step = gate.read_profile(CASES / "gate_profile.txt")
    assert gate.edges(delay, 2 * step, 0.04) == pytest.approx(gate.edges(delay, step, 0.02))
    opening, closing = gate.edges(delay, 2 * step, 0.02)
    assert closing - opening == pytest.approx(1.6e-9, abs=0.02e-9)


def test_gate_swapped_edges_fail(capsys):
    assert gate.main([str(CASES / "gate_swapped.txt"), "--full", "0.02"]) == 1
    assert "outside the window" in capsys.readouterr().err


def test_gate_profile_in_any_row_order():
    delay, step = gate.read_profile(CASES / "gate_profile.txt")
    order = np.arange(len(delay))[::-1]
    shuffled = CASES.parent / "gate_reversed.tmp"
    try:
        np.savetxt(shuffled, np.column_stack([delay[order], step[order]]))
        assert gate.edges(*gate.read_profile(shuffled), 0.02) == pytest.approx(gate.edges(delay, step, 0.02))
    finally:
        shuffled.unlink()


def test_gate_share():
    assert gate.share_pct(0.018, 0.020) == pytest.approx(90.0)
    assert gate.share_pct(-0.001, 0.020) == pytest.approx(5.0)


def test_gate_log(tmp_path, capsys):
    delay, step = gate.read_profile(CASES / "gate_profile.txt")
    log = tmp_path / "run.log"
    log.write_text("noise\n" + "".join(f"profile {d:.4g} {s:.6g}\n" for d, s in zip(delay, step)) + "full 0.02\n")
    assert gate.main(["--log", str(log)]) == 0
    assert figures(capsys.readouterr().out)["gate_open_ns"] == pytest.approx(0.1, abs=0.01)


def test_gate_garbled_log_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("profile 0.1e-9\nfull 0.02\n")
    assert gate.main(["--log", str(log)]) == 1
    assert "unreadable line" in capsys.readouterr().err


def test_periodic_events_and_named_figure(capsys):
    code = steps.main([str(CASES / "staircase_20mv.txt"), "--first", "100e-9", "--period", "50e-9", "--count", "16",
                       "--figure", "step_spread_pct=16"])
    assert code == 0
    found = figures(capsys.readouterr().out)
    assert found["step_mean_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["step_spread_pct"] == pytest.approx(0.0, abs=0.01)


def test_too_few_steps_fail(capsys):
    code = steps.main([str(CASES / "staircase_20mv.txt"), "--events", str(EVENTS), "--figure", "step_spread24_pct=24"])
    assert code == 1
    assert "fewer than 24" in capsys.readouterr().err
