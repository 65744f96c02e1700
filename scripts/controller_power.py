#!/usr/bin/env python3
"""Controller supply current"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import timing  # noqa: E402
RTL = ROOT / "rtl" / "controller.sv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]

VDD = 1.8
CLOCK_NS = 50
RESET_END_NS = 220
START_END_NS = 330
START_EDGE_NS = 250
TOOL_TIMEOUT_S = 600
TOP = "controller"
BENCH = "controller_power_tb"

# Clocks from the start edge to trim_done, with and without the rounding trial.
TRIM_CLOCKS = timing.trim_clocks()
TRIM_CLOCKS_NO_ROUNDING = timing.trim_clocks(rounding=False)

RIPPLE_STAGES = 7

BENCH_TEMPLATE = """\
// controller power bench
`timescale 1ns / 1ps

module {bench};
  localparam logic [5:0] DECISIONS = 6'b{decisions};

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       decision = 1'b0;
  logic [4:0] code;
  logic [7:0] rst, sel;
  logic       rst_ref, win_en, expose, compare, sample, trim_done;
  int         trial = 0;

  always #{half_period} clk = ~clk;

  {top} dut (
    .clk, .rst_n, .start, .load(1'b0), .code_in(5'd0), .decision, .code, .rst, .rst_ref,
    .sel, .win_en, .expose, .compare, .sample, .trim_done
  );

  // hold each trial's decision from its compare pulse
  always @(posedge compare)
    if (rst_n) begin
      decision <= trial < 6 ? DECISIONS[5 - trial] : 1'b0;
      $display("trial %0d code %0d at %0d ns", trial, code, $time);
      trial++;
    end

  always @(posedge trim_done)
    if (rst_n) $display("trim done code %0d at %0d ns", code, $time);

  initial begin
    #{reset_end} rst_n = 1'b1;
    start = 1'b1;
    #{start_length} start = 1'b0;
  end

  initial begin
    #{window_start};
    $dumpfile("{vcd}");
    $dumpvars(0, dut);
    #{window_length};
    $display("end code %0d trim_done %b at %0d ns", code, trim_done, $time);
    $finish;
  end
endmodule
"""

STA_TEMPLATE = """\
read_liberty {{{liberty}}}
read_verilog {{{netlist}}}
link_design {top}
{parasitics}
create_clock -name clk -period {period} [get_ports clk]
read_vcd -scope {scope} {{{vcd}}}
puts "== annotation"
report_activity_annotation
puts "== power"
report_power -digits 6
puts "== instances"
{instances}
puts "== end"
"""

TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
INSTANCE_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
COUNT_LINE = re.compile(r"^(\w+)\s+(\d+)$")
OUTPUT_PINS = ("Q", "Q_N", "GCLK", "X", "Y", "SUM", "COUT")


class PowerError(Exception):
    """A step that failed or gave output that can't be read."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def parse_decisions(text):
    if not re.fullmatch(r"[01]{6}", text):
        raise PowerError(f"--decisions must be six digits of 0 or 1, got {text!r}")
    return [int(digit) for digit in text]


def trim_plan(decisions):
    """Codes tried in each compare phase, final code and trim length in clocks."""
    kept = 0
    trials = []
    for index, bit in enumerate(range(4, -1, -1)):
        trial = kept | 1 << bit
        trials.append(trial)
        if decisions[index]:
            kept = trial
    if kept == 31:
        return trials, kept, TRIM_CLOCKS_NO_ROUNDING
    trials.append(kept + 1)
    return trials, kept + 1 if decisions[5] else kept, TRIM_CLOCKS


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise PowerError(f"{name} is not on PATH")
    return path


def run_tool(command, cwd, what):
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True,
                                timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PowerError(f"{what} timed out after {TOOL_TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise PowerError(f"{what} failed with exit code {result.returncode}\n{tail}")
    return output


def synthesize(build, liberty):
    """Gate-level netlist of the controller, rebuilt when older than the RTL or this script."""
    netlist = build / f"{TOP}_{liberty.stem}.v"
    sources = [RTL, Path(__file__).resolve()]
    if netlist.is_file() and all(netlist.stat().st_mtime > source.stat().st_mtime
                                 for source in sources):
        progress(f"reusing {netlist}")
        return netlist

    yosys = find_tool("yosys")
    progress(f"synthesizing {RTL.name} against {liberty.name}")
    partial = netlist.with_suffix(".partial.v")
    script = build / "synthesize.ys"
    dont_use = "-dont_use sky130_fd_sc_hd__lpflow_*"

    # Define SYNTHESIS, as the flow's yosys does, so that the RTL places its kit cells.
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -D SYNTHESIS --top {TOP} {RTL}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {partial}",
        "",
    ]))
    warnings = run_tool([yosys, "-q", "-l", str(build / "synthesize.log"), "-s", str(script)],
                        build, "yosys")
    if warnings.strip():
        progress(warnings.rstrip())

    # check the mapping and the kit cells that the RTL places
    mapped = partial.read_text()
    unmapped = sorted(set(re.findall(r"^\s*(\\?\$\S+)\s", mapped, re.MULTILINE)))
    if unmapped:
        raise PowerError(f"yosys left unmapped cells: {', '.join(unmapped)}")
    expected = len(re.findall(r"^\s*controller_clock_gate\s+\w+\s*\(", RTL.read_text(),
                              re.MULTILINE))
    gates = len(re.findall(r"sky130_fd_sc_hd__dlclkp_1\s+\\\w+_gate\.gate\s", mapped))
    inverters = len(re.findall(r"sky130_fd_sc_hd__\w+\s+\\ripple\[\d\]\.clock_inverter\.inverter\s",
                               mapped))
    if gates != expected or inverters != RIPPLE_STAGES:
        raise PowerError(f"the netlist has {gates} kit clock gates and {inverters} ripple inverters, "
                         f"expected {expected} and {RIPPLE_STAGES}")
    flops = len(re.findall(r"sky130_fd_sc_hd__df\w+\s", mapped))
    progress(f"netlist has {flops} flops, {gates} clock gates and {inverters} ripple inverters")
    partial.replace(netlist)
    return netlist


def simulate(build, netlist, decisions, microseconds, window_start):
    """Gate-level run from reset, dumping the window; returns the VCD and the bench log."""
    iverilog = find_tool("iverilog")
    vvp = find_tool("vvp")
    for model in CELL_MODELS:
        if not model.is_file():
            raise PowerError(f"cell model {model} is missing")

    run_ns = round(microseconds * 1000)
    start_ns = round(window_start * 1000)
    vcd = build / f"{BENCH}.vcd"
    bench = build / f"{BENCH}.sv"
    bench.write_text(BENCH_TEMPLATE.format(
        bench=BENCH, top=TOP, decisions="".join(map(str, decisions)),
        half_period=CLOCK_NS // 2, reset_end=RESET_END_NS,
        start_length=START_END_NS - RESET_END_NS, window_start=start_ns,
        window_length=run_ns - start_ns, vcd=vcd.name))
    vcd.unlink(missing_ok=True)

    # compile with unit cell delays so that the gated clocks settle in order
    image = build / f"{BENCH}.vvp"
    progress("compiling the gate-level bench")
    run_tool([iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", BENCH,
              "-o", str(image), str(bench), str(netlist), *map(str, CELL_MODELS)],
             build, "iverilog")

    progress(f"simulating {microseconds:g} us, dumping from {window_start:g} us")
    log = run_tool([vvp, "-n", str(image)], build, "vvp")
    for line in log.splitlines():
        if line.startswith(("trial", "trim done", "end")):
            progress(f"  {line}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError(f"the bench wrote no {vcd.name}")
    return vcd, log


def check_sequence(log, decisions, microseconds):
    """Compare the trial codes and the trim end of the bench log with the RTL sequence."""
    trials, final, clocks = trim_plan(decisions)
    seen = [int(code) for code in re.findall(r"^trial \d+ code (\d+) at", log, re.MULTILINE)]
    done = re.findall(r"^trim done code (\d+) at (\d+) ns", log, re.MULTILINE)
    end = re.search(r"^end code (\d+) trim_done (\S) at (\d+) ns", log, re.MULTILINE)
    if end is None:
        raise PowerError("the bench did not reach its end")

    if seen != trials[:len(seen)]:
        raise PowerError(f"the netlist tried codes {seen}, the RTL sequence is {trials}")
    done_ns = START_EDGE_NS + clocks * CLOCK_NS
    if microseconds * 1000 <= done_ns + CLOCK_NS:
        if done:
            raise PowerError("the netlist finished the trim before the RTL sequence does")
        return
    if len(seen) != len(trials) or len(done) != 1:
        raise PowerError(f"the netlist ran {len(seen)} trials and {len(done)} trim ends, "
                         f"expected {len(trials)} and 1")
    code, when = int(done[0][0]), int(done[0][1])
    if code != final or not done_ns <= when < done_ns + CLOCK_NS:
        raise PowerError(f"trim ended with code {code} at {when} ns, "
                         f"expected code {final} at {done_ns} ns")
    if len(trials) == 5:
        progress("the rounding decision is unused because every bit trial was kept")


def section(output, name):
    match = re.search(rf"^== {name}\n(.*?)(?=^== |\Z)", output, re.MULTILINE | re.DOTALL)
    if match is None:
        raise PowerError(f"OpenSTA output has no {name} section")
    return match.group(1)


def parse_annotation(text):
    """Pin counts by origin from report_activity_annotation."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = COUNT_LINE.match(line.strip())
        if match is None:
            raise PowerError(f"unreadable annotation line: {line!r}")
        counts[match.group(1)] = int(match.group(2))
    if counts.get("vcd", 0) == 0:
        raise PowerError("OpenSTA annotated no pin from the VCD")
    return counts


def parse_power(text):
    """Total power in watts from report_power."""
    if "(Watts)" not in text:
        raise PowerError("report_power does not give its unit as watts")
    totals = [TOTAL_LINE.match(line) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise PowerError(f"report_power has {len(totals)} total lines, expected 1")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise PowerError(f"unreadable total line: {totals[0].group(0)!r}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise PowerError(f"report_power total {total} W does not add up")
    return total


def parse_instances(text):
    rows = []
    for line in text.splitlines():
        match = INSTANCE_LINE.match(line)
        if match is None:
            continue
        try:
            total = float(match.group(4))
        except ValueError:
            continue
        rows.append((total, match.group(5)))
    return sorted(rows, reverse=True)


def driven_nets(netlist):
    """Net on the output pin of each cell instance."""
    nets = {}
    for cell in re.finditer(r"^\s*sky130_fd_sc_hd__\w+\s+(\\\S+|\S+)\s*\((.*?)\);",
                            netlist.read_text(), re.MULTILINE | re.DOTALL):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", cell.group(2)))
        name = cell.group(1).lstrip("\\")
        for pin in OUTPUT_PINS:
            if pin in pins:
                nets[name] = pins[pin].strip()
                break
    return nets


def sta_power(build, liberty, netlist, top, vcd, scope, instances=0, spef=None):
    """Total power (W), annotation counts and the highest-power instances, with the
    extracted parasitics where a SPEF is given and estimated wire loads otherwise."""
    sta = find_tool("sta")
    script = build / "power.tcl"
    parasitics = f"read_spef {{{spef}}}" if spef else "set_wire_load_model -name Small"
    script.write_text(STA_TEMPLATE.format(
        liberty=liberty, netlist=netlist, top=top, parasitics=parasitics, period=CLOCK_NS,
        scope=scope, vcd=vcd,
        instances="report_power -instances [get_cells *] -digits 6" if instances else ""))
    progress("running OpenSTA")
    output = run_tool([sta, "-no_init", "-no_splash", "-exit", str(script)], build, "OpenSTA")
    (build / "power.log").write_text(output)

    # refuse any warning, since a wrong scope or timescale only shows up as one
    problems = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if problems:
        raise PowerError("OpenSTA reported:\n" + "\n".join(problems))
    if not re.search(r"^== end$", output, re.MULTILINE):
        raise PowerError("OpenSTA stopped before the end of its script")
    counts = parse_annotation(section(output, "annotation"))
    total = parse_power(section(output, "power"))
    ranking = parse_instances(section(output, "instances"))[:instances]
    return total, counts, ranking


def main(argv=None):
    parser = argparse.ArgumentParser(description="Controller supply current from a gate-level run")
    parser.add_argument("--decisions", required=True,
                        help="six sampled decisions, five bit trials then rounding, 1 = keep")
    parser.add_argument("--microseconds", type=float, required=True, help="run length (us)")
    parser.add_argument("--window-start", type=float, default=0.0,
                        help="start of the averaging window (us), default 0")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "power",
                        help="build folder, default build/power")
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="Liberty file")
    parser.add_argument("--instances", type=int, default=0,
                        help="list this many highest-power cells on stderr")
    arguments = parser.parse_args(argv)

    try:
        decisions = parse_decisions(arguments.decisions)
        if not 0 <= arguments.window_start < arguments.microseconds:
            raise PowerError("the window must start at or after 0 us and before the run ends")
        if not arguments.liberty.is_file():
            raise PowerError(f"Liberty file {arguments.liberty} is missing")
        if not RTL.is_file():
            raise PowerError(f"{RTL} is missing")
        build = arguments.build.resolve()
        build.mkdir(parents=True, exist_ok=True)
        liberty = arguments.liberty.resolve()

        netlist = synthesize(build, liberty)
        vcd, log = simulate(build, netlist, decisions, arguments.microseconds,
                            arguments.window_start)
        check_sequence(log, decisions, arguments.microseconds)
        total, counts, ranking = sta_power(build, liberty, netlist, TOP, vcd,
                                           f"{BENCH}/dut", arguments.instances)
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # list the cells that draw most
    if ranking:
        nets = driven_nets(netlist)
        progress(f"{'power (uW)':>10}  {'cell':<20} net")
        for power, name in ranking:
            progress(f"{power * 1e6:10.4f}  {name:<20} {nets.get(name, '?')}")

    annotated = counts["vcd"] / sum(counts.values()) * 100
    print(f"controller_uw = {total * 1e6:.4f}")
    print(f"controller_ua = {total / VDD * 1e6:.4f}")
    print(f"annotated_pct = {annotated:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
