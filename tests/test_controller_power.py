# controller supply current
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "controller_power.py"

spec = importlib.util.spec_from_file_location("controller_power", SCRIPT)
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

# CLK internal energy of sky130_fd_sc_hd__dlclkp_1 at the lowest slew of the tt Liberty (pJ)
GATE_CLOCK_RISE_PJ = 0.0063223
GATE_CLOCK_FALL_PJ = 0.0200236

PROBE_NETLIST = """\
module probe (clk, enable, gated_clk);
  input clk;
  input enable;
  output gated_clk;
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
endmodule
"""


def run_script(*arguments, env=None):
    print("running controller_power.py", *arguments, flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                            text=True, env=env, timeout=300)
    print(result.stderr, result.stdout, flush=True)
    return result


def figures(stdout):
    values = dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE))
    assert set(values) == {"controller_uw", "controller_ua", "annotated_pct"}, stdout
    return {name: float(value) for name, value in values.items()}


def write_probe_vcd(path, period_ns, length_ns):
    """Free-running clock into the probe with the gate enable held low."""
    lines = ["$timescale 1ps $end", "$scope module bench $end", "$scope module dut $end",
             "$var wire 1 ! clk $end", "$var wire 1 \" enable $end",
             "$var wire 1 # gated_clk $end", "$scope module gate $end",
             "$var wire 1 ! CLK $end", "$var wire 1 \" GATE $end", "$var wire 1 # GCLK $end",
             "$upscope $end", "$upscope $end", "$upscope $end", "$enddefinitions $end",
             "#0", "$dumpvars", "1!", "0\"", "0#", "$end"]
    half = period_ns * 500
    for step in range(1, 2 * length_ns // period_ns + 1):
        lines += [f"#{step * half}", "0!" if step % 2 else "1!"]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("power")


@pytest.mark.parametrize("decisions", ["10101", "1010101", "10201x", "11 010"])
def test_garbled_decisions_fail(tmp_path, decisions):
    result = run_script("--decisions", decisions, "--microseconds", "20", "--build", str(tmp_path))
    assert result.returncode != 0
    assert "error: --decisions" in result.stderr


def test_window_after_run_fails(tmp_path):
    result = run_script("--decisions", "101010", "--microseconds", "20", "--window-start", "20",
                        "--build", str(tmp_path))
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_missing_liberty_fails(tmp_path):
    result = run_script("--decisions", "101010", "--microseconds", "20", "--build", str(tmp_path),
                        "--liberty", str(tmp_path / "missing.lib"))
    assert result.returncode != 0
    assert "missing.lib" in result.stderr


def test_missing_tools_fail(tmp_path):
    result = run_script("--decisions", "101010", "--microseconds", "20", "--build", str(tmp_path),
                        env={"PATH": str(tmp_path), "PDK_ROOT": str(power.PDK_ROOT)})
    assert result.returncode != 0
    assert "is not on PATH" in result.stderr


def test_trim_plan():
    assert power.trim_plan([1, 1, 0, 1, 0, 1]) == ([16, 24, 28, 26, 27, 27], 27, 840)
    assert power.trim_plan([0, 0, 0, 0, 0, 0]) == ([16, 8, 4, 2, 1, 1], 0, 840)
    assert power.trim_plan([1, 1, 1, 1, 1, 0]) == ([16, 24, 28, 30, 31], 31, 686)


def test_wrong_sequence_fails():
    log = ("trial 0 code 16 at 10751 ns\ntrial 1 code 8 at 23251 ns\n"
           "end code 8 trim_done 0 at 30000 ns\n")
    with pytest.raises(power.PowerError, match="tried codes"):
        power.check_sequence(log, [1, 1, 0, 1, 0, 1], 30)
    with pytest.raises(power.PowerError, match="did not reach its end"):
        power.check_sequence("trial 0 code 16 at 10751 ns\n", [1, 1, 0, 1, 0, 1], 30)


def test_garbled_report_fails():
    with pytest.raises(power.PowerError):
        power.parse_power("Group  Internal  Switching  Leakage  Total\n")
    with pytest.raises(power.PowerError):
        power.parse_power("Power (Watts)\nTotal  1e-6  2e-6  0  1.5e-6  100.0%\n")
    with pytest.raises(power.PowerError):
        power.parse_annotation("vcd          0\nunannotated 12\n")
    with pytest.raises(power.PowerError):
        power.parse_annotation("vcd 12 pins\n")


def test_clock_gate_known_answer(tmp_path):
    netlist = tmp_path / "probe.v"
    netlist.write_text(PROBE_NETLIST)
    vcd = tmp_path / "probe.vcd"
    write_probe_vcd(vcd, power.CLOCK_NS, 10000)

    total, counts, _ = power.sta_power(tmp_path, power.LIBERTY, netlist, "probe", vcd,
                                       "bench/dut")
    expected = (GATE_CLOCK_RISE_PJ + GATE_CLOCK_FALL_PJ) * 1e-12 * 1e9 / power.CLOCK_NS
    print(f"idle clock gate draws {total * 1e6:.4f} uW, expected {expected * 1e6:.4f} uW")
    assert counts["vcd"] > 0
    assert total == pytest.approx(expected, rel=0.1)


def test_clock_period_mismatch_fails(tmp_path):
    netlist = tmp_path / "probe.v"
    netlist.write_text(PROBE_NETLIST)
    vcd = tmp_path / "probe.vcd"
    write_probe_vcd(vcd, 2 * power.CLOCK_NS, 10000)
    with pytest.raises(power.PowerError, match="differs from SDC clock period"):
        power.sta_power(tmp_path, power.LIBERTY, netlist, "probe", vcd, "bench/dut")


def test_operation_run(build):
    result = run_script("--decisions", "110101", "--microseconds", "290", "--build", str(build))
    assert result.returncode == 0
    values = figures(result.stdout)
    assert "trim done code 27 at 42251 ns" in result.stderr
    assert values["annotated_pct"] == 100.0
    assert values["controller_ua"] == pytest.approx(values["controller_uw"] / 1.8, rel=1e-3)
    assert 0.1 < values["controller_uw"] < 100


def test_readout_frames_scale(build):
    # Average over one and over two whole readout frames, which must agree.
    one = run_script("--decisions", "110101", "--microseconds", "200", "--window-start", "100",
                     "--build", str(build))
    two = run_script("--decisions", "110101", "--microseconds", "300", "--window-start", "100",
                     "--build", str(build))
    assert one.returncode == 0 and two.returncode == 0
    assert figures(two.stdout)["controller_uw"] == pytest.approx(
        figures(one.stdout)["controller_uw"], rel=0.05)


INVERTER_NETLIST = """\
module probe (clk, out);
  input clk;
  output out;
  sky130_fd_sc_hd__inv_1 inverter (.A(clk), .Y(out));
endmodule
"""

SPEF_TEMPLATE = """\
*SPEF "IEEE 1481-1998"
*DESIGN "probe"
*DATE "0"
*VENDOR "ingate"
*PROGRAM "test"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
out O

*D_NET out {cap}
*CONN
*I inverter:Y O
*P out O
*CAP
1 out {cap}
*RES
1 inverter:Y out 1
*END
"""


def write_inverter_vcd(path, period_ns, length_ns):
    """Clock into the inverter probe, and its output."""
    lines = ["$timescale 1ps $end", "$scope module bench $end", "$scope module dut $end",
             "$var wire 1 ! clk $end", "$var wire 1 \" out $end", "$scope module inverter $end",
             "$var wire 1 ! A $end", "$var wire 1 \" Y $end", "$upscope $end", "$upscope $end",
             "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars", "1!", "0\"", "$end"]
    half = period_ns * 500
    for step in range(1, 2 * length_ns // period_ns + 1):
        lines += [f"#{step * half}", "0!\n1\"" if step % 2 else "1!\n0\""]
    path.write_text("\n".join(lines) + "\n")


def test_extracted_load_known_answer(tmp_path):
    # Ten more femtofarads on a net that toggles at 20 MHz switch 0.5 C V^2 f more.
    netlist = tmp_path / "probe.v"
    netlist.write_text(INVERTER_NETLIST)
    vcd = tmp_path / "probe.vcd"
    write_inverter_vcd(vcd, power.CLOCK_NS, 10000)
    totals = []
    for cap in (10, 20):
        spef = tmp_path / f"probe_{cap}.spef"
        spef.write_text(SPEF_TEMPLATE.format(cap=cap))
        total, _, _ = power.sta_power(tmp_path, power.LIBERTY, netlist, "probe", vcd, "bench/dut",
                                      spef=spef)
        totals.append(total)
    expected = 0.5 * 10e-15 * power.VDD ** 2 * 2e9 / power.CLOCK_NS
    print(f"10 fF more draw {(totals[1] - totals[0]) * 1e6:.4f} uW, expected {expected * 1e6:.4f} uW")
    assert totals[1] - totals[0] == pytest.approx(expected, rel=0.1)
