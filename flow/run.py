#!/usr/bin/env python3
"""Controller flow"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "controller"
NICKNAME = "ingate_controller"
PLATFORM = "sky130hd"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": LIBERTY_DIR / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
           "fast": LIBERTY_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# The tt operation bench's six decisions, which end the trim on code 15.
DECISIONS = "011110"

STAGE_LINE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
ANTENNA_LINE = re.compile(r"Found (\d+) (net|pin) violations\.")


class FlowError(Exception):
    """A step that failed or a report that can't be read."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def section(text, name):
    """Lines between '== name' and the next marker of the tool's output."""
    match = re.search(rf"^== {name}\n(.*?)(?=^== )", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise FlowError(f"the report has no complete {name} section")
    return match.group(1)


def parse_timing(text):
    """Worst setup and hold slack (ns) of one corner's report, which must show every
    register clocked."""
    checks = section(text, "setup")
    clean = re.search(r"^setup_clean = (\d)$", checks, re.MULTILINE)
    if clean is None:
        raise FlowError("the report does not say whether check_setup was clean")
    if clean.group(1) != "1":
        problems = "\n".join(line for line in checks.splitlines() if "setup_clean" not in line)
        raise FlowError(f"check_setup found unclocked registers or other problems:\n{problems}")

    slacks = {}
    for line in section(text, "slack").splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if match is None:
            raise FlowError(f"unreadable slack line: {line!r}")
        try:
            slacks[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"the slack section gives {sorted(slacks)}, expected max and min")
    return slacks["max"], slacks["min"]


def parse_router(log, report):
    """Routing violations left by the detailed router, from its log and its DRC report."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    final = int(counts[-1])
    entries = len(DRC_ENTRY.findall(report))
    if report.strip() and entries == 0:
        raise FlowError("the DRC report has text but no violation entries")
    if entries != final:
        raise FlowError(f"the routing log ends with {final} violations, the DRC report lists {entries}")
    return final


def parse_antennas(text):
    """Nets and pins that break the antenna rules, from check_antennas."""
    found = {kind: int(count) for count, kind in ANTENNA_LINE.findall(section(text, "antennas"))}
    if set(found) != {"net", "pin"}:
        raise FlowError("check_antennas gave no net and pin counts")
    return found["net"], found["pin"]


def run_logged(command, log, cwd, env=None, watch=None):
    """Run a tool, keep its output in a log and pass lines that watch picks to progress."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if watch:
                message = watch(line)
                if message:
                    progress(message)
        process.wait()
    if process.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} failed with exit code {process.returncode}, see {log}\n{tail}")
    return Path(log).read_text()


def announce_stage(line):
    match = STAGE_LINE.match(line)
    return f"  {match.group(2)}" if match else None


def run_orfs(work):
    """The stock flow from synthesis to the finished layout."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD-flow-scripts flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        find_tool(tool)

    # start from empty results, so that no earlier run is read
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    progress(f"running the flow in {work}")
    env = dict(os.environ, TMPDIR="/tmp")
    run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}", "finish"],
               work / "flow.log", work, env, announce_stage)

    base = (PLATFORM, NICKNAME, "base")
    results = work.joinpath("results", *base)
    files = {"odb": results / "6_final.odb", "netlist": results / "6_final.v",
             "spef": results / "6_final.spef", "gds": results / "6_final.gds",
             "route_log": work.joinpath("logs", *base) / "5_2_route.log",
             "drc": work.joinpath("reports", *base) / "5_route_drc.rpt"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    return files


def time_corner(work, files, corner, liberty):
    if not liberty.is_file():
        raise FlowError(f"Liberty file {liberty} is missing")
    progress(f"timing the routed design at the {corner} corner")
    env = dict(os.environ, FLOW_LIBERTY=str(liberty), FLOW_ODB=str(files["odb"]),
               FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_SPEF=str(files["spef"]))
    text = run_logged(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                      work / f"timing_{corner}.log", work, env)
    setup, hold = parse_timing(text)
    progress(f"  setup {setup:.3f} ns, hold {hold:.3f} ns")
    return setup, hold


def check_antennas(work, files):
    progress("checking antennas")
    script = work / "antennas.tcl"
    script.write_text(f'read_db {{{files["odb"]}}}\nputs "== antennas"\ncheck_antennas\n'
                      'puts "== end"\n')
    text = run_logged(["openroad", "-no_init", "-exit", str(script)], work / "antennas.log", work)
    return parse_antennas(text)


def routed_power(work, files, decisions_text=DECISIONS):
    """Routed controller's current (uA) at tt with the operation bench's activity."""
    power = load_module("controller_power", ROOT / "scripts" / "controller_power.py")
    operation = load_module("operation", ROOT / "benches" / "operation.py")
    try:
        decisions = power.parse_decisions(decisions_text)
    except power.PowerError as error:
        raise FlowError(str(error)) from None
    start, end = operation.power_window()
    microseconds = round(end * 1e6, 3)
    window_start = round(start * 1e6, 3)

    progress("simulating the routed netlist with the operation bench's activity")
    build = work / "power_routed"
    build.mkdir(parents=True, exist_ok=True)
    try:
        vcd, log = power.simulate(build, files["netlist"], decisions, microseconds, window_start)
        power.check_sequence(log, decisions, microseconds)
        total, counts, _ = power.sta_power(build, power.LIBERTY, files["netlist"], DESIGN, vcd,
                                           f"{power.BENCH}/dut", spef=files["spef"])
    except power.PowerError as error:
        raise FlowError(f"routed power: {error}") from None
    annotated = counts["vcd"] / sum(counts.values()) * 100
    if annotated < 100:
        raise FlowError(f"the VCD annotated {annotated:.1f}% of the routed netlist's pins")
    return total / power.VDD * 1e6, microseconds, window_start


def synthesized_power(work, microseconds, window_start):
    """The figure that the operation bench adds, from the same decisions and window."""
    progress("synthesizing for the operation bench's figure")
    text = run_logged([sys.executable, str(ROOT / "scripts" / "controller_power.py"),
                       "--decisions", DECISIONS, "--microseconds", f"{microseconds:.3f}",
                       "--window-start", f"{window_start:.3f}", "--build",
                       str(work / "power_synthesized")], work / "power_synthesized.log", ROOT)
    match = re.search(r"^controller_ua = (\S+)$", text, re.MULTILINE)
    if match is None:
        raise FlowError("controller_power.py printed no controller_ua")
    return float(match.group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        files = run_orfs(work)
        slacks = {corner: time_corner(work, files, corner, liberty)
                  for corner, liberty in CORNERS.items()}
        drc = parse_router(files["route_log"].read_text(), files["drc"].read_text())
        antenna_nets, antenna_pins = check_antennas(work, files)
        routed, microseconds, window_start = routed_power(work, files)
        synthesized = synthesized_power(work, microseconds, window_start)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"violations = {drc + antenna_nets}")
    print(f"routed_controller_ua = {routed:.4f}")
    print(f"synthesized_controller_ua = {synthesized:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
