"""Model bench: block runs, the model's fit, and the model against the transistors"""

import math
import os
import re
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
SETTLE_PERIODS = 80
STAIR = 12
STAIR_CODE = 12
RESET_END = 2.005e-6
READ_DELAY = 2.0e-6
HOLD = 100e-6
NOISE_SEED = 20261220

# photon delays after the clock's rise for the gate profile, across each edge of the window
OPEN_DELAYS = [24.8e-9 + 0.05e-9 * index for index in range(14)]
CLOSE_DELAYS = [25.95e-9 + 0.05e-9 * index for index in range(15)]

FIT_CODES = (4, 12, 20, 28)
VTRIM_HI = 0.17
VTRIM_LO = 0.01
VRST = float(os.environ.get("SIGNOFF_VRST", "nan"))
VREF = float(os.environ.get("SIGNOFF_VREF", "nan"))
CHECK_CODES = (8, 16, 24)


class BenchError(Exception):
    """A run that failed or printed less than the bench needs."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


class Schedule:
    """Code changes, resets, photons and probe times of one run, shared by the transistor
    deck and the model's testbench."""

    def __init__(self, first_code):
        self.codes = [(0.0, first_code)]
        self.resets = [(0.0, RESET_END)]
        self.photons = []
        self.probes = {}
        self.end = 0.0
        self.windows = None
        self.edges_period = None
        self.selects = {}
        self.changes = {}
        self.stair_start = None

    def code(self, period, code):
        self.codes.append((period * CLOCK, code))

    def reset(self, period, clocks=2):
        self.resets.append((period * CLOCK, (period + clocks) * CLOCK))

    def photon(self, period, pixel, delay=MID_WINDOW):
        self.photons.append((period * CLOCK + delay, pixel))

    def probe(self, name, node, time):
        self.probes[name] = (node, time)

    def store_probes(self, name, pixel, period, windows=1):
        """Probes of a pixel's store just before a run of windows and just after it."""
        self.probe(f"{name}_before", STORES[pixel], period * CLOCK + WINDOW_RISE - 5e-9)
        self.probe(f"{name}_after", STORES[pixel], (period + windows - 1) * CLOCK + WINDOW_RISE + 20e-9)


def fit_schedule():
    """Single photons at four codes, a staircase, the gate profile and a dark hold.
    Only one pixel counts in any window."""
    schedule = Schedule(FIT_CODES[0])
    period = 170
    for index, code in enumerate(FIT_CODES):
        if index:
            schedule.code(period, code)
            schedule.changes[code] = period
            for step in range(SETTLE_PERIODS // 5):
                schedule.probe(f"settle{code}_{step}", "xdut.vwl", (period + 5 * step) * CLOCK + 20e-9)
            period += SETTLE_PERIODS
        schedule.probe(f"level{code}", "xdut.vwl", period * CLOCK + 20e-9)
        schedule.photon(period, index)
        schedule.store_probes(f"code{code}", index, period)
        period += 2
        if code == STAIR_CODE:
            period = extra_fit_photons(schedule, period)

    # Read pixel 7 as the readout reads a pixel: selected through its reset, read 2 us after
    # the release and deselected, then selected again and read 100 us after the first read.
    # The first read gives the release drop and the pair the dark hold, as a count sees them.
    # The windows stop after the last photon, as in the flatness bench's holds. Pixel 0, whose
    # photon comes first, holds the column line for a third of the hold, as the readout's
    # other pixels do.
    schedule.windows = period + 2
    released = RESET_END + READ_DELAY
    schedule.end = released + HOLD + 50e-9
    hold_end = schedule.end - READ_DELAY - 50e-9
    schedule.selects[7] = [(0.0, released + 50e-9), (hold_end, schedule.end + 1e-6)]
    span = (hold_end - released) / 3
    middle = max((released + hold_end) / 2, (period + 4) * CLOCK + span / 2)
    schedule.selects[0] = [(middle - span / 2, middle + span / 2)]
    schedule.probe("released", STORES[7], RESET_END + READ_DELAY)
    schedule.probe("held", STORES[7], released + HOLD)
    schedule.probe("replica_released", "xdut.xreference.store", RESET_END + READ_DELAY)

    # window line edges in the period before the first photon
    schedule.edges_period = 169
    return schedule


def extra_fit_photons(schedule, period):
    """Staircase of pixel 4 and the gate profile of pixels 5 and 6 at one code."""
    schedule.stair_start = period
    for step in range(STAIR):
        schedule.photon(period + step, 4)
        schedule.store_probes(f"stair{step}", 4, period + step)
        schedule.probe(f"stair{step}_level", "xdut.vwl", (period + step) * CLOCK + 20e-9)
    period += STAIR + 1
    for pixel, delays, name in ((5, OPEN_DELAYS, "open"), (6, CLOSE_DELAYS, "close")):
        schedule.photon(period, pixel)
        schedule.store_probes(f"{name}_full", pixel, period)
        schedule.probe(f"{name}_full_level", "xdut.vwl", period * CLOCK + 20e-9)
        period += 1
        for index, delay in enumerate(delays):
            schedule.photon(period, pixel, delay)
            schedule.store_probes(f"{name}{index}", pixel, period)
            schedule.probe(f"{name}{index}_level", "xdut.vwl", period * CLOCK + 20e-9)
            period += 1
        period += 1
    return period


def check_schedule():
    """The trim's own count at three codes: a settle, a reset of every pixel, and eight
    windows in which every pixel counts."""
    schedule = Schedule(CHECK_CODES[0])
    period = 168
    for index, code in enumerate(CHECK_CODES):
        if index:
            schedule.code(period, code)
            period += SETTLE_PERIODS
            schedule.reset(period)
        period += 2
        for window in range(8):
            for pixel in range(PIXELS):
                schedule.photon(period + window, pixel)
        for pixel in range(PIXELS):
            schedule.store_probes(f"check{code}_{pixel}", pixel, period, windows=8)
        period += 10
    schedule.end = period * CLOCK
    schedule.edges_period = None
    return schedule


def code_sources(schedule):
    lines = []
    for bit in range(5):
        points = []
        for time, code in schedule.codes:
            level = "{vdd}" if code >> bit & 1 else "0"
            if points:
                points.append(f"{time:.9g} {points[-1].split()[1]}")
            points.append(f"{time + 100e-12:.9g} {level}")
        lines.append(f"Vcode{bit} code{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} 50")
    return lines


def reset_source(schedule):
    points = ["0 {vdd}"]
    for start, end in schedule.resets:
        if start > 0:
            points += [f"{start:.9g} 0", f"{start + 100e-12:.9g} {{vdd}}"]
        points += [f"{end:.9g} {{vdd}}", f"{end + 100e-12:.9g} 0"]
    return [f"Vreset reset_source 0 pwl({' '.join(points)})"]


def window_source(schedule):
    """Windows from the start, for a number of periods where the schedule stops them. A pulse
    source sets breakpoints only for its pulses, so a stopped train costs nothing."""
    count = f" {schedule.windows}" if schedule.windows else ""
    return f"Vwindow window_source 0 pulse(0 {{vdd}} 25n 100p 100p 1.4n 50n{count})"


def select_sources(schedule):
    """Each pixel's select, from the schedule's spans."""
    lines = []
    for pixel in range(PIXELS):
        points = ["0 0"]
        for start, end in schedule.selects.get(pixel, []):
            if start > 0:
                points += [f"{start:.9g} 0", f"{start + 100e-12:.9g} {{vdd}}"]
            else:
                points = ["0 {vdd}"]
            points += [f"{end:.9g} {{vdd}}", f"{end + 100e-12:.9g} 0"]
        lines += [f"Vselect{pixel} select{pixel}_source 0 pwl({' '.join(points)})",
                  f"Rsel{pixel} select{pixel}_source sel{pixel} 50"]
    return lines


def trigger_sources(schedule):
    lines = []
    for pixel in range(PIXELS):
        points = ["0 0"]
        for time, lit in sorted(schedule.photons):
            if lit == pixel:
                points += [f"{time:.12g} 0", f"{time + 20e-12:.12g} 1", f"{time + 580e-12:.12g} 1",
                           f"{time + 600e-12:.12g} 0"]
        points.append(f"{schedule.end + 1e-6:.9g} 0")
        lines.append(f"Vphoton{pixel} trigger{pixel} 0 pwl({' '.join(points)})")
    return lines


def transient_deck(title, schedule, header, netlist, vdd):
    parts = ROOT / "benches" / "parts"
    nodes = sorted({node for node, _ in schedule.probes.values()})
    lines = [
        f"ingate model: {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        "Vrst_source vrst_source 0 {vrst}",
        ".option method=trap trtol=1 klu",
        ".param vtrim_hi=0.17 vtrim_lo=0.01 vq=0.9",
        window_source(schedule),
        *code_sources(schedule),
        *reset_source(schedule),
        *(f"Rrst{pixel} reset_source rst{pixel} 50" for pixel in range(PIXELS)),
        "Rrst_ref reset_source rst_ref 50",
        *select_sources(schedule),
        "Vwin_en win_en_source 0 {vdd}",
        "Rwin_en win_en_source win_en 50",
        "Rcompare 0 compare 50",
        *trigger_sources(schedule),
        ".control",
        "set num_threads=1",
        "save v(window) v(xdut.win) " + " ".join(f"v({node})" for node in nodes),
        f"tran 1n {schedule.end:.9g} 0 5n",
    ]
    for name, (node, time) in schedule.probes.items():
        lines.append(f"meas tran {name} find v({node}) at={time:.12g}")
    if schedule.edges_period is not None:
        start = schedule.edges_period * CLOCK
        lines += [
            f"meas tran edge_level find v(xdut.vwl) at={start + 20e-9:.9g}",
            f"let line_middle = (edge_level + {vdd:.6g}) / 2",
            f"meas tran window_rise when v(window)={vdd / 2:.6g} rise=1 td={start:.9g}",
            f"meas tran window_fall when v(window)={vdd / 2:.6g} fall=1 td={start:.9g}",
            f"meas tran line_fall when v(xdut.win)=$&line_middle fall=1 td={start:.9g}",
            f"meas tran line_rise when v(xdut.win)=$&line_middle rise=1 td={start:.9g}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist):
    """Reset kT/C and column noise, as the noise bench estimates them, with the followers'
    operating points for their gain."""
    parts = ROOT / "benches" / "parts"
    return "\n".join([
        "ingate model: read noise and follower levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        f'.include "{parts / "drive.spice"}"',
        "Vrst_source vrst_source 0 {vrst} ac 1",
        ".param vtrim_hi=0.17 vtrim_lo=0.01 vq=0.9 code=16",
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


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    progress(f"running ngspice on {name}.sp")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error\b|.*message: .*failed to)", log):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return model_fit.printed_values(log)


def store_probes(schedule):
    """The schedule's probes of a store, in time order, as the model's testbench numbers them."""
    probes = [(name, node, time) for name, (node, time) in schedule.probes.items() if node in STORES]
    return sorted(probes, key=lambda probe: probe[2])


def model_stimulus(schedule, vdd):
    """The schedule as timed lines for the model's testbench."""
    lines = [f"supply {vdd:.6g}", f"levels {VRST:.6g} {VREF:.6g}"]
    lines += [f"code {time * 1e9:.4f} {code}" for time, code in schedule.codes]
    lines += [f"reset {start * 1e9:.4f} {end * 1e9:.4f}" for start, end in schedule.resets]
    lines += [f"photon {time * 1e9:.4f} {pixel}" for time, pixel in sorted(schedule.photons)]
    for name, node, time in store_probes(schedule):
        lines.append(f"probe {time * 1e9:.4f} {STORES.index(node)} {name}")
    lines.append(f"end {schedule.end * 1e9:.4f}")
    return "\n".join(lines) + "\n"


def run_model(folder, schedule, vdd, parameters):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise BenchError("Icarus Verilog (iverilog and vvp) is not installed")
    (folder / "ingate_model_values.svh").write_text(model_fit.values_text(parameters))
    (folder / "stimulus.txt").write_text(model_stimulus(schedule, vdd))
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
    for index, (name, _, _) in enumerate(store_probes(schedule)):
        found[name] = model_fit.take(printed, f"probe{index}")
    return found


def check_steps(found):
    """Mean step of the eight pixels at each check code, from before and after eight windows."""
    steps = {}
    for code in CHECK_CODES:
        drops = [found[f"check{code}_{pixel}_before"] - found[f"check{code}_{pixel}_after"]
                 for pixel in range(PIXELS)]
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
        # simulate the blocks for the fit
        fit = fit_schedule()
        fit_found = run_ngspice(folder, "fit", transient_deck("fit runs", fit, header, netlist, vdd))
        noise_found = run_ngspice(folder, "noise", noise_deck(header, netlist))

        # fit the model's parameters
        parameters = fit_parameters(fit_found, noise_found, fit)
        for name, value in parameters.items():
            print(f"{name.lower()} = {value:.6g}")

        # simulate the check runs and the model
        check = check_schedule()
        check_found = run_ngspice(folder, "check", transient_deck("check runs", check, header, netlist, vdd))
        transistor = check_steps(check_found)
        model = check_steps(run_model(folder, check, vdd, parameters))
    except (BenchError, model_fit.FitError, KeyError) as error:
        progress(f"error: {error}")
        return 1

    # compare at each check code
    errors = []
    for code in CHECK_CODES:
        error = (model[code] - transistor[code]) / transistor[code] * 100
        errors.append(abs(error))
        progress(f"code {code}: transistors {transistor[code]:.3f} mV, model {model[code]:.3f} mV, {error:+.2f}%")
        print(f"step_transistor{code}_mv = {transistor[code]:.4f}")
        print(f"step_model{code}_mv = {model[code]:.4f}")
    print(f"step_error_pct = {max(errors):.4f}")
    return 0


def fit_parameters(found, noise, schedule):
    """The model's parameters from the fit run and the noise run."""
    take = model_fit.take
    parameters = {}

    # step against the window level, its drift and the level against code
    levels = [take(found, f"level{code}") for code in FIT_CODES]
    steps = [take(found, f"code{code}_before") - take(found, f"code{code}_after") for code in FIT_CODES]
    level0 = float(np.mean(levels))
    step0, per_volt = model_fit.step_against_level(levels, steps, level0)
    parameters.update(STEP_MV=step0 * 1e3, STEP_LEVEL_V=level0, STEP_PER_V=per_volt)

    # settling of the level after each code change
    settles = {}
    for code in FIT_CODES[1:]:
        settle = [take(found, f"settle{code}_{step}") for step in range(SETTLE_PERIODS // 5)]
        settles[code] = model_fit.settling(5 * CLOCK * np.arange(len(settle)), settle)
    tau = float(np.median([constant for _, _, constant in settles.values()]))
    parameters["LEVEL_TAU_US"] = tau * 1e6

    # settled level against the string's tap, the first code having settled from power-up
    finals = [levels[0]] + [settles[code][0] for code in FIT_CODES[1:]]
    taps = [VTRIM_HI - (VTRIM_HI - VTRIM_LO) * code / 32 for code in FIT_CODES]
    gain, shift = np.polyfit(taps, finals, 1)
    parameters.update(LEVEL_GAIN=gain, LEVEL_SHIFT_V=shift)

    # Take the lift of the level by each count from the staircase, less what is left of
    # the settling after the code change before it.
    stair = np.array([take(found, f"stair{step}_before") - take(found, f"stair{step}_after") for step in range(STAIR)])
    stair_levels = np.array([take(found, f"stair{step}_level") for step in range(STAIR)])
    final, error, constant = settles[STAIR_CODE]
    since_change = (schedule.stair_start - schedule.changes[STAIR_CODE] + np.arange(STAIR)) * CLOCK
    lifted = stair_levels - error * np.exp(-since_change / constant)
    lift = model_fit.count_lift(CLOCK * np.arange(STAIR), lifted, tau)
    at_first_level = stair / (1 + per_volt * (stair_levels[0] - stair_levels))
    parameters.update(LEVEL_LIFT_MV=lift * 1e3, STEP_DRIFT=model_fit.drift(at_first_level))

    # window line and gate profile
    start = schedule.edges_period * CLOCK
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
            lifted = 1 + per_volt * (full_level - take(found, f"{name}{index}_level"))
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
    released, held = schedule.probes["released"][1], schedule.probes["held"][1]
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
