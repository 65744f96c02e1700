"""Logic bench script tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

LOG = """controller bench on the column model
  trim done after 6 trials, code 19 (20.41 mV)
  FAIL at 1200.0 ns: slot 0 clock 82: sel 00000010, expected 00000001
  3 failures so far
failures = 3
logic_bench.sv:524: $finish called at 989620000 (1ps)
"""


def test_known_failure_count():
    print("a log that ends with three failures", flush=True)
    assert logic.failures(LOG) == 3
    assert logic.failures(LOG.replace("failures = 3", "failures = 0")) == 0


def test_log_without_the_line_fails():
    print("a log cut before its failures line", flush=True)
    with pytest.raises(logic.BenchError, match="no failures line"):
        logic.failures(LOG.split("failures = ")[0])


@pytest.mark.parametrize("line", ["failures = three", "failures = -1", "failures: 0", "failures = 2 of 9"])
def test_garbled_line_fails(line):
    print(f"a log whose failures line reads {line!r}", flush=True)
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.failures(LOG.replace("failures = 3", line))


def test_two_lines_fail():
    print("a log with two failures lines", flush=True)
    with pytest.raises(logic.BenchError, match="2 failures lines"):
        logic.failures(LOG + "failures = 0\n")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    print("no iverilog or vvp on the path", flush=True)
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1


def test_compile_error_fails(tmp_path):
    print("a bench that does not compile", flush=True)
    iverilog, _ = logic.tools()
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.compile_bench(iverilog, tmp_path, "broken", [broken], [])
