"""Model bench: block runs, the model's fit, and the model against the transistors"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import model_fit  # noqa: E402

CLOCK = 50e-9
WINDOW_RISE = 25e-9
MID_WINDOW = 25.85e-9
PIXELS = 8
STORES = [f"xdut.xquad{pixel // 4}.xpixel{pixel % 4}_store" for pixel in range(PIXELS)]
NOISE_SEED = 20261220
VTRIM_HI, VTRIM_LO = model_fit.bench_levels((ROOT / "benches" / "parts" / "rig.spice").read_text())
VRST = float(os.environ.get("SIGNOFF_VRST", "nan"))
VREF = float(os.environ.get("SIGNOFF_VREF", "nan"))

# A count's charge reaches the store in the refill after its window, which the next
# clock rise ends, so a step is read from before the window to after that rise.
READ_BEFORE = 20e-9
READ_AFTER = 5e-9

# fit: a pixel's own windows at each code, a staircase, the gate profile and lit windows
FIRST_PERIOD = 110
FIT_CODES = (4, 12, 20, 28)
FIT_WINDOWS = 4
FIT_SETTLE = 60
STAIR = 12
STAIR_CODE = 12
LIT_WINDOWS = 2
LIT_PIXELS = 7

# photon delays after the clock's rise for the gate profile, across each edge of the window
OPEN_DELAYS = [24.97e-9 + 0.02e-9 * index for index in range(16)]
CLOSE_DELAYS = [25.95e-9 + 0.05e-9 * index for index in range(17)]

# dark hold of pixel 7, read as the readout reads a pixel
RESET_END = 2.005e-6
READ_DELAY = 2.0e-6
HOLD = 16e-6

# check: the trim's own count at three codes
CHECK_CODES = (24, 16, 8)
CHECK_SETTLE = 64


class BenchError(Exception):
    """A run that failed or printed less than the bench needs."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


class Schedule:
    """Code changes, resets, selects, photons and probe times of the run, shared by the
    transistor deck and the model's testbench."""

    def __init__(self, first_code):
        self.codes = [(0.0, first_code)]
        self.resets = [(0.0, RESET_END)]
        self.photons = []
        self.probes = {}
        self.selects = {}
        self.lit = []
        self.end = 0.0
        self.edges_period = None

    def code(self, period, code):
        self.codes.append((period * CLOCK, code))

    def reset(self, period, clocks=2):
        self.resets.append((period * CLOCK, (period + clocks) * CLOCK))

    def photon(self, period, pixel, delay=MID_WINDOW):
        self.photons.append((period * CLOCK + delay, pixel))

    def probe(self, name, node, time):
        self.probes[name] = (node, time)

    def level_probe(self, name, period):
        """vwl before a period's window."""
        self.probe(name, "xdut.vwl", period * CLOCK + READ_BEFORE)

    def store_probes(self, name, pixel, period, windows=1):
        """Probes of a pixel's store before a run of windows and after the refill of its last."""
        self.probe(f"{name}_before", STORES[pixel], period * CLOCK + READ_BEFORE)
        self.probe(f"{name}_after", STORES[pixel], (period + windows) * CLOCK + READ_AFTER)

    def selected(self, pixel, time):
        return any(start <= time <= end for start, end in self.selects.get(pixel, []))


def run_schedule():
    """The fit's photons and dark hold, then the check. Only one pixel counts in any window of
    the fit but its lit windows, and the check starts once the dark hold has been read."""
    plan = Schedule(FIT_CODES[0])
    period = FIRST_PERIOD
    plan.edges_period = FIRST_PERIOD - 1

    # a pixel's own windows at each fit code
    for index, code in enumerate(FIT_CODES):
        if index:
            plan.code(period, code)
            for step in range(FIT_SETTLE // 5):
                plan.level_probe(f"settle{code}_{step}", period + 5 * step)
            period += FIT_SETTLE
        for window in range(FIT_WINDOWS):
            plan.level_probe(f"level{code}_{window}", period + window)
            plan.photon(period + window, index)
            plan.store_probes(f"code{code}_{window}", index, period + window)
        period += FIT_WINDOWS + 1
        if code == STAIR_CODE:
            period = stair_and_profile(plan, period)
    period = lit_windows(plan, period)

    # Read pixel 7 as the readout reads a pixel: selected through its reset, read 2 us after
    # the release and deselected, then selected again and read after the hold. The first
    # read gives the release drop and the pair the dark hold, as a count sees them. The hold
    # spans the fit's photons in other pixels, with the windows and the clock running as in
    # operation. Pixel 0, whose photons come first, holds the column line for a third of
    # the hold, as the readout's other pixels do.
    released = RESET_END + READ_DELAY
    held = released + HOLD
    plan.selects[7] = [(0.0, released + 50e-9), (held - READ_DELAY, held + 50e-9)]
    span = (held - READ_DELAY - released) / 3
    middle = max((released + held - READ_DELAY) / 2, (FIRST_PERIOD + FIT_WINDOWS) * CLOCK + span / 2)
    plan.selects[0] = [(middle - span / 2, middle + span / 2)]
    plan.probe("released", STORES[7], released)
    plan.probe("held", STORES[7], held)
    plan.probe("replica_released", "xdut.xreference.store", released)

    # the trim's own count at each check code, every pixel reset and lit in eight windows
    for code in CHECK_CODES:
        plan.code(period, code)
        period = max(period + CHECK_SETTLE, math.ceil((held + 50e-9) / CLOCK))
        plan.reset(period)
        period += 2
        for window in range(8):
            for pixel in range(PIXELS):
                plan.photon(period + window, pixel)
        for pixel in range(PIXELS):
            plan.store_probes(f"check{code}_{pixel}", pixel, period, windows=8)
        period += 9
    plan.end = period * CLOCK

    for time, pixel in plan.photons:
        if plan.selected(pixel, time):
            raise BenchError(f"pixel {pixel} is selected at its photon at {time * 1e9:.2f} ns")
    return plan


def stair_and_profile(plan, period):
    """Staircase of pixel 4 and the gate profile of pixels 5 and 6 at one code."""
    for step in range(STAIR):
        plan.photon(period + step, 4)
        plan.store_probes(f"stair{step}", 4, period + step)
        plan.level_probe(f"stair{step}_level", period + step)
    period += STAIR + 1
    for pixel, delays, name in ((5, OPEN_DELAYS, "open"), (6, CLOSE_DELAYS, "close")):
        plan.photon(period, pixel)
        plan.store_probes(f"{name}_full", pixel, period)
        plan.level_probe(f"{name}_full_level", period)
        period += 1
        for index, delay in enumerate(delays):
            plan.photon(period, pixel, delay)
            plan.store_probes(f"{name}{index}", pixel, period)
            plan.level_probe(f"{name}{index}_level", period)
            period += 1
        period += 1
    return period


def lit_windows(plan, period):
    """Windows in which pixels 0 to 6 count together, as in the trim, for the lift of vwl,
    with the level read in the periods around them."""
    for offset in range(-2, LIT_WINDOWS + 2):
        plan.level_probe(f"lit_level{offset + 2}", period + offset)
    for window in range(LIT_WINDOWS):
        plan.lit.append(period + window)
        for pixel in range(LIT_PIXELS):
            plan.photon(period + window, pixel)
    return period + LIT_WINDOWS + 2


def code_sources(plan):
    lines = []
    for bit in range(5):
        points = []
        for time, code in plan.codes:
            level = "{vdd}" if code >> bit & 1 else "0"
            if points:
                points.append(f"{time:.9g} {points[-1].split()[1]}")
            points.append(f"{time + 100e-12:.9g} {level}")
        lines.append(f"Vcode{bit} code{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} 50")
    return lines


def reset_source(plan):
    points = ["0 {vdd}"]
    for start, end in plan.resets:
        if start > 0:
            points += [f"{start:.9g} 0", f"{start + 100e-12:.9g} {{vdd}}"]
        points += [f"{end:.9g} {{vdd}}", f"{end + 100e-12:.9g} 0"]
    return [f"Vreset reset_source 0 pwl({' '.join(points)})"]


def clock_sources():
    """The clock, and a window from each of its falls, both running throughout."""
    return ["Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)",
            "Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)"]


def select_sources(plan):
    """Each pixel's select, from the plan's spans."""
    lines = []
    for pixel in range(PIXELS):
        points = ["0 0"]
        for start, end in plan.selects.get(pixel, []):
            if start > 0:
                points += [f"{start:.9g} 0", f"{start + 100e-12:.9g} {{vdd}}"]
            else:
                points = ["0 {vdd}"]
            points += [f"{end:.9g} {{vdd}}", f"{end + 100e-12:.9g} 0"]
        lines += [f"Vselect{pixel} select{pixel}_source 0 pwl({' '.join(points)})",
                  f"Rsel{pixel} select{pixel}_source sel{pixel} 50"]
    return lines


def trigger_sources(plan):
    lines = []
    for pixel in range(PIXELS):
        points = ["0 0"]
        for time, lit in sorted(plan.photons):
            if lit == pixel:
                points += [f"{time:.12g} 0", f"{time + 20e-12:.12g} 1", f"{time + 580e-12:.12g} 1",
                           f"{time + 600e-12:.12g} 0"]
        points.append(f"{plan.end + 1e-6:.9g} 0")
        lines.append(f"Vphoton{pixel} trigger{pixel} 0 pwl({' '.join(points)})")
    return lines


def transient_deck(title, plan, header, netlist, vdd):
    parts = ROOT / "benches" / "parts"
    nodes = sorted({node for node, _ in plan.probes.values()})
    lines = [
        f"ingate model: {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        "Vrst_source vrst_source 0 {vrst}",
        ".option method=trap klu",
        *clock_sources(),
        *code_sources(plan),
        *reset_source(plan),
        *(f"Rrst{pixel} reset_source rst{pixel} 50" for pixel in range(PIXELS)),
        "Rrst_ref reset_source rst_ref 50",
        *select_sources(plan),
        "Vwin_en win_en_source 0 {vdd}",
        "Rwin_en win_en_source win_en 50",
        "Rcompare 0 compare 50",
        *trigger_sources(plan),
        ".control",
        "set num_threads=1",
        "save v(window) v(xdut.win) " + " ".join(f"v({node})" for node in nodes),
        f"tran 1n {plan.end:.9g} 0 5n",
    ]
    for name, (node, time) in plan.probes.items():
        lines.append(f"meas tran {name} find v({node}) at={time:.12g}")

    # window line edges in the period before the first photon
    start = plan.edges_period * CLOCK
    lines += [
        f"meas tran edge_level find v(xdut.vwl) at={start + READ_BEFORE:.9g}",
        f"let line_middle = (edge_level + {vdd:.6g}) / 2",
        f"meas tran window_rise when v(window)={vdd / 2:.6g} rise=1 td={start:.9g}",
        f"meas tran window_fall when v(window)={vdd / 2:.6g} fall=1 td={start:.9g}",
        f"meas tran line_fall when v(xdut.win)=$&line_middle fall=1 td={start:.9g}",
        f"meas tran line_rise when v(xdut.win)=$&line_middle rise=1 td={start:.9g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist):
    """Reset kT/C and column noise, as the noise bench estimates them, with the followers'
    operating points for their gain. The clock rests high, so the preset parks every bucket."""
    parts = ROOT / "benches" / "parts"
    return "\n".join([
        "ingate model: read noise and follower levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        f'.include "{parts / "drive.spice"}"',
        "Vrst_source vrst_source 0 {vrst} ac 1",
        ".param code=16",
        "Vclk clk_source 0 {vdd}",
        "Vwindow window_source 0 0",
        "Vreset reset_source 0 {vdd}",
        "Vselect0 select0_source 0 {vdd}",
        "Vcompare compare_source 0 0",
        "Vdark trigger0 0 0",
        *(f"Rdark{pixel} trigger{pixel} trigger0 1" for pixel in range(1, PIXELS)),
        ".control",
        "set num_threads=1",
        "op",
        f"print v({STORES[0]}) v(col) v(xdut.xreference.store) v(ref_out)",
        f"let follower_store = v({STORES[0]})",
        "let follower_col = v(col)",
        "let replica_store = v(xdut.xreference.store)",
        "let replica_out = v(ref_out)",
        "print follower_store follower_col replica_store replica_out",
        f"noise v({STORES[0]}) Vrst_source dec 20 1k 100G",
        "setplot noise2",
        "let ktc_mv = onoise_total * 1000",
        "print ktc_mv",
        "setplot const",
        "noise v(col) Vrst_source dec 20 1k 100G",
        "setplot noise4",
        "let column_mv = onoise_total * 1000",
        "print column_mv",
        ".endc",
        ".end",
    ]) + "\n"


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    progress(f"running ngspice on {name}.sp")
    start = child_seconds()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    progress(f"{name}.sp took {child_seconds() - start:.0f} s of CPU")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error\b|.*message: .*failed to)", log):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return model_fit.printed_values(log)


def store_probes(plan):
    """The plan's probes of a store, in time order, as the model's testbench numbers them."""
    probes = [(name, node, time) for name, (node, time) in plan.probes.items() if node in STORES]
    return sorted(probes, key=lambda probe: probe[2])


def model_stimulus(plan, vdd):
    """The plan as timed lines for the model's testbench."""
    lines = [f"supply {vdd:.6g}", f"levels {VRST:.6g} {VREF:.6g} {VTRIM_HI:.6g} {VTRIM_LO:.6g}"]
    lines += [f"code {time * 1e9:.4f} {code}" for time, code in plan.codes]
    lines += [f"reset {start * 1e9:.4f} {end * 1e9:.4f}" for start, end in plan.resets]
    lines += [f"photon {time * 1e9:.4f} {pixel}" for time, pixel in sorted(plan.photons)]
    for name, node, time in store_probes(plan):
        lines.append(f"probe {time * 1e9:.4f} {STORES.index(node)} {name}")
    lines.append(f"end {plan.end * 1e9:.4f}")
    return "\n".join(lines) + "\n"


def run_model(folder, plan, vdd, parameters):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise BenchError("Icarus Verilog (iverilog and vvp) is not installed")
    (folder / "ingate_model_values.svh").write_text(model_fit.values_text(parameters))
    (folder / "stimulus.txt").write_text(model_stimulus(plan, vdd))
    package = ROOT / "model" / "ingate_model_parameters.sv"
    sources = [str(package)] + sorted(str(path) for path in (ROOT / "model").glob("*.sv") if path != package)
    progress("compiling the model")
    build = subprocess.run([iverilog, "-g2012", "-I", str(folder), "-s", "model_bench", "-o", "model.vvp",
                            *sources, str(ROOT / "benches" / "model_bench.sv")],
                           cwd=folder, capture_output=True, text=True)
    (folder / "model_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the model, see {folder / 'model_build.log'}")
    progress("running the model")
    run = subprocess.run([vvp, "-n", "model.vvp", f"+seed={NOISE_SEED}"], cwd=folder, capture_output=True,
                         text=True)
    (folder / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model's run failed, see {folder / 'model_run.log'}")
    printed = model_fit.printed_values(run.stdout)
    found = {}
    for index, (name, _, _) in enumerate(store_probes(plan)):
        found[name] = model_fit.take(printed, f"probe{index}")
    return found


def check_steps(found):
    """Mean step of the eight pixels at each check code, from before and after eight windows."""
    steps = {}
    for code in CHECK_CODES:
        drops = [model_fit.take(found, f"check{code}_{pixel}_before")
                 - model_fit.take(found, f"check{code}_{pixel}_after") for pixel in range(PIXELS)]
        steps[code] = float(np.mean(drops)) / 8 * 1e3
    return steps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        progress("error: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        return 1
    vdd = float(vdd)
    if not (math.isfinite(VRST) and math.isfinite(VREF)):
        progress("error: SIGNOFF_VRST and SIGNOFF_VREF must give the corner's reset and reference levels")
        return 1

    try:
        # simulate the column for the fit and the check
        plan = run_schedule()
        found = run_ngspice(folder, "column", transient_deck("fit and check", plan, header, netlist, vdd))
        noise_found = run_ngspice(folder, "noise", noise_deck(header, netlist))

        # fit the model's parameters
        parameters = fit_parameters(found, noise_found, plan)
        for name, value in parameters.items():
            print(f"{name.lower()} = {value:.6g}")

        # run the same stimulus on the model
        transistor = check_steps(found)
        model = check_steps(run_model(folder, plan, vdd, parameters))
        errors, worst = model_fit.step_errors(transistor, model)
    except (BenchError, model_fit.FitError, KeyError) as error:
        progress(f"error: {error}")
        return 1

    # compare at each check code
    for code, error in errors.items():
        progress(f"code {code}: transistors {transistor[code]:.3f} mV, model {model[code]:.3f} mV, {error:+.2f}%")
        print(f"step_transistor{code}_mv = {transistor[code]:.4f}")
        print(f"step_model{code}_mv = {model[code]:.4f}")
    print(f"step_error_pct = {worst:.4f}")
    return 0


def fit_parameters(found, noise, plan):
    """The model's parameters from the transient run and the noise run."""
    take = model_fit.take
    parameters = {}

    # step against the window level, from every window of the fit codes
    levels, steps = [], []
    for code in FIT_CODES:
        for window in range(FIT_WINDOWS):
            levels.append(take(found, f"level{code}_{window}"))
            steps.append(take(found, f"code{code}_{window}_before") - take(found, f"code{code}_{window}_after"))
    step_gain, cut = model_fit.step_line(levels, steps)
    parameters.update(STEP_GAIN=step_gain, CUT_V=cut)

    # settling of the level after each code change
    settles = {}
    for code in FIT_CODES[1:]:
        settle = [take(found, f"settle{code}_{step}") for step in range(FIT_SETTLE // 5)]
        settles[code] = model_fit.settling(5 * CLOCK * np.arange(len(settle)), settle)
    tau = float(np.median([constant for _, _, constant in settles.values()]))
    parameters["LEVEL_TAU_US"] = tau * 1e6

    # settled level against the string's tap, the first code having settled from power-up
    finals = [take(found, f"level{FIT_CODES[0]}_0")] + [settles[code][0] for code in FIT_CODES[1:]]
    taps = [VTRIM_HI - (VTRIM_HI - VTRIM_LO) * code / 32 for code in FIT_CODES]
    level_gain, shift = np.polyfit(taps, finals, 1)
    parameters.update(LEVEL_GAIN=level_gain, LEVEL_SHIFT_V=shift)

    # lift of the level by each count, from the lit windows over the trend around them
    times = (plan.lit[0] + np.arange(-2, LIT_WINDOWS + 2)) * CLOCK + READ_BEFORE
    lit_levels = [take(found, f"lit_level{index}") for index in range(LIT_WINDOWS + 4)]
    counts = [(period * CLOCK + MID_WINDOW, LIT_PIXELS) for period in plan.lit]
    parameters["LEVEL_LIFT_MV"] = model_fit.count_lift(times, lit_levels, counts, tau) * 1e3

    # drift with count, from the staircase taken to its first window's level
    stair = np.array([take(found, f"stair{step}_before") - take(found, f"stair{step}_after") for step in range(STAIR)])
    stair_levels = np.array([take(found, f"stair{step}_level") for step in range(STAIR)])
    parameters["STEP_DRIFT"] = model_fit.drift(stair * (cut - stair_levels[0]) / (cut - stair_levels))

    # window line and gate profile
    start = plan.edges_period * CLOCK
    line_open = take(found, "line_fall") - start
    line_close = take(found, "line_rise") - start
    parameters.update(WINDOW_OPEN_DELAY_NS=(take(found, "line_fall") - take(found, "window_rise")) * 1e9,
                      WINDOW_CLOSE_DELAY_NS=(take(found, "line_rise") - take(found, "window_fall")) * 1e9)
    drift_per_count = parameters["STEP_DRIFT"]
    times, shares = [], []
    for name, delays in (("open", OPEN_DELAYS), ("close", CLOSE_DELAYS)):
        full = take(found, f"{name}_full_before") - take(found, f"{name}_full_after")
        full_level = take(found, f"{name}_full_level")
        counted = 1.0
        for index, delay in enumerate(delays):
            drop = take(found, f"{name}{index}_before") - take(found, f"{name}{index}_after")
            lifted = (cut - take(found, f"{name}{index}_level")) / (cut - full_level)
            share = drop / (full * lifted * (1 - drift_per_count * counted))
            counted += share
            times.append(delay)
            shares.append(share)
        times.append(MID_WINDOW)
        shares.append(1.0)
    opening, open_tau, closing, close_tau = model_fit.gate_profile(times, shares, line_close - line_open)
    parameters.update(GATE_OPEN_NS=(opening - line_open) * 1e9, GATE_OPEN_TAU_NS=open_tau * 1e9,
                      GATE_CLOSE_NS=(closing - line_close) * 1e9, GATE_CLOSE_TAU_NS=close_tau * 1e9)

    # dark hold and reset release, both read with the pixel selected
    released, held = plan.probes["released"][1], plan.probes["held"][1]
    parameters["DROOP_MV_PER_US"] = model_fit.droop([released, held], [take(found, "released"), take(found, "held")]) * 1e-3
    parameters["RELEASE_MV"] = ((VRST - take(found, "released")) * 1e3
                                - parameters["DROOP_MV_PER_US"] * (released - RESET_END) * 1e6)
    parameters["REFERENCE_RELEASE_MV"] = (VREF - take(found, "replica_released")) * 1e3

    # followers and read noise
    gain = ((take(noise, "follower_col") - take(noise, "replica_out"))
            / (take(noise, "follower_store") - take(noise, "replica_store")))
    parameters.update(FOLLOWER_GAIN=gain, FOLLOWER_SHIFT_V=gain * take(noise, "follower_store") - take(noise, "follower_col"))
    parameters["NOISE_MV"] = math.hypot(take(noise, "column_mv") / gain, take(noise, "ktc_mv"))

    # The fit runs no comparator, so the nominal model's comparator has no offset.
    parameters["OFFSET_MV"] = 0.0
    return parameters


if __name__ == "__main__":
    sys.exit(main())
