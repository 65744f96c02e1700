"""Operation bench: power-up, trim and a frame at 1 Mcount/s, with the controller's own current"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import timing  # noqa: E402

CLOCK = timing.CLOCK
PHASES = timing.phase_lengths()
START_EDGE = 250e-9
TRIM_CLOCKS = timing.trim_clocks()
SLOT_CLOCKS = PHASES["slot"]
SIGNAL_SAMPLE = PHASES["signal_sample"]
SELECT_CLOCKS = PHASES["reset_sample"] + 1
PIXELS = 8
LIT_SLOTS = 2
RATE = 1e6
PHOTON_DELAY = 25.85e-9
READ_DELAY = 20e-9
WARM = 6e-6
SEED = 20261219


def trim_done_time():
    return START_EDGE + TRIM_CLOCKS * CLOCK


def second_frame_time():
    """Start of the frame whose reads are scored, where the supply current is averaged."""
    return trim_done_time() + PIXELS * SLOT_CLOCKS * CLOCK


def scored_end():
    """End of the second frame's first slot, over which the supply current is averaged."""
    return second_frame_time() + SLOT_CLOCKS * CLOCK


def lit_end():
    """Windows stop after the signal read of the last pixel of the lit slots."""
    return second_frame_time() + (LIT_SLOTS - 1) * SLOT_CLOCKS * CLOCK + (SIGNAL_SAMPLE + 5) * CLOCK


def end_time():
    """Just after pixel 7's signal read in the second frame."""
    return trim_done_time() + (2 * PIXELS - 1) * SLOT_CLOCKS * CLOCK + (SIGNAL_SAMPLE + 5) * CLOCK


def restart_time():
    """Windows stop after the trim and run again from here, before the scored frame."""
    return second_frame_time() - WARM - CLOCK


def power_window():
    """Start and end of the scored slot, for the routed controller's current."""
    return second_frame_time(), scored_end()


def selected(pixel, window):
    """Whether the pixel is selected, and so blind, in this clock period."""
    clock = window - round(trim_done_time() / CLOCK)
    return clock >= 0 and clock // SLOT_CLOCKS % PIXELS == pixel and clock % SLOT_CLOCKS < SELECT_CLOCKS


def schedule(seed=SEED):
    """Windows with a photon for each pixel: at RATE over the column once vwl has settled again,
    in every window whether its pixel is selected or not, and in the last window before each
    pixel of the lit slots is selected for its signal read and the last one before that read."""
    rng = np.random.default_rng(seed)
    first = round((restart_time() + WARM) / CLOCK)
    last = int(lit_end() / CLOCK) - 1
    photons = {pixel: set() for pixel in range(PIXELS)}
    for window in range(first, last):
        if rng.random() < RATE * CLOCK:
            photons[int(rng.integers(PIXELS))].add(window)
    slot_zero = round(second_frame_time() / CLOCK)
    for pixel in range(LIT_SLOTS):
        slot = slot_zero + pixel * SLOT_CLOCKS
        photons[pixel] |= {slot - 1, slot + SIGNAL_SAMPLE - 1}
    return {pixel: sorted(windows) for pixel, windows in photons.items()}


def trigger_source(pixel, windows):
    """One SPAD's trigger: the test laser while exposed, and its own photons after the trim."""
    points = ["0 0"]
    for window in windows:
        start = window * CLOCK + PHOTON_DELAY
        points += [f"{start:.12g} 0", f"{start + 20e-12:.12g} 1", f"{start + 580e-12:.12g} 1", f"{start + 600e-12:.12g} 0"]
    points.append(f"{end_time() + 1e-6:.9g} 0")
    lines = [f"Vphoton{pixel} photon{pixel} 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines[-1] += " )"
    lines.append(f"Btrigger{pixel} trigger{pixel} 0 V = max(v(photon{pixel}), v(laser) * v(expose) / {{vdd}})")
    return "\n".join(lines)


def laser_sources():
    """Laser pulses in the exposed windows of the trim, one window wider on each side."""
    lines, names = [], []
    for index, (clock, count) in enumerate(timing.exposures()):
        first = START_EDGE + (clock - 1) * CLOCK + PHOTON_DELAY
        lines.append(f"Vlaser{index} laser{index} 0 pulse(0 1 {first:.9g} 20p 20p 0.56n 50n {count + 2})")
        names.append(f"v(laser{index})")
    lines.append(f"Blaser laser 0 V = {' + '.join(names)}")
    return "\n".join(lines)


def window_sources():
    """Windows through the trim, shut in the first readout frame, and running again 6 us
    before the scored frame until the signal read of its last lit slot. A pulse source sets
    breakpoints only for its NP pulses."""
    trim_windows = round(trim_done_time() / CLOCK) + 4
    restart = restart_time()
    frame_windows = round((lit_end() - restart) / CLOCK) + 2
    return "\n".join([
        f"Vwindow_trim window_trim 0 pulse(0 {{vdd}} 25n 100p 100p 1.4n 50n {trim_windows})",
        f"Vwindow_frame window_frame 0 pulse(0 {{vdd}} {restart + 25e-9:.9g} 100p 100p 1.4n 50n {frame_windows})",
        "Bwindow window_source 0 V = v(window_trim) + v(window_frame)",
    ])


def controller_part(folder):
    """The controller fragment with slots of 250 clocks and the project's root written in, as
    signoff does for decks."""
    parts = ROOT / "benches" / "parts"
    text = (parts / "controller.spice").read_text() + (parts / "controller_frame.spice").read_text()
    path = folder / "controller.spice"
    path.write_text(text.replace("$ROOT", str(ROOT)))
    return path


def deck(photons, header, netlist, controller):
    compares = [START_EDGE + clock * CLOCK for clock in timing.compares()]
    parts = ROOT / "benches" / "parts"
    lines = [
        "ingate operation: power-up, trim and a frame at 1 Mcount/s",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        f'.include "{controller}"',
        "Vrst_source vrst_source 0 {vrst}",
        ".option method=trap klu",
        "Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)",
        window_sources(),
        laser_sources(),
        *(trigger_source(pixel, photons[pixel]) for pixel in range(PIXELS)),
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save v(col) v(ref_out) v(sample) v(decision) v(code0) v(code1) v(code2) v(code3) v(code4)"
        " i(vsupply) i(vhi_source) i(vrst_source) i(vref_source) i(vq_source)",
        f"tran 1n {end_time():.9g} 0 5n",
    ]
    for trial, time in enumerate(compares):
        lines += [f"meas tran decision{trial} find v(decision) at={time:.9g}"]
    for name in ("vsupply", "vhi_source", "vrst_source", "vref_source", "vq_source"):
        lines += [f"meas tran current_{name} avg i({name}) from={second_frame_time():.9g} to={scored_end():.9g}"]
    for edge in range(1, 4 * PIXELS):
        lines += [f"meas tran sample{edge} when v(sample)=0.85 rise={edge} td={trim_done_time() - 100e-9:.9g}",
                  f"let at{edge} = sample{edge} + {READ_DELAY:.3g}",
                  f"meas tran col{edge} find v(col) at=$&at{edge}",
                  f"meas tran ref{edge} find v(ref_out) at=$&at{edge}"]
    lines += ["let code = (v(code4) gt 0.85)*16 + (v(code3) gt 0.85)*8 + (v(code2) gt 0.85)*4 + (v(code1) gt 0.85)*2 + (v(code0) gt 0.85)",
              f"meas tran final_code find code at={end_time() - 10e-9:.9g}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(text):
    found = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)", text):
        found[name.lower()] = float(number)
    return found


def reads(found, photons):
    """Counts of the second frame against the photons each pixel got since its reset sample."""
    errors, lines = 0, []
    for pixel in range(PIXELS):
        reset_edge, signal_edge = 2 * pixel + 2, 2 * PIXELS + 2 * pixel + 1
        try:
            reset_time, signal_time = found[f"sample{reset_edge}"], found[f"sample{signal_edge}"]
            column_reset, column_signal = found[f"col{reset_edge}"], found[f"col{signal_edge}"]
            reference = found[f"ref{signal_edge}"]
        except KeyError as missing:
            raise RuntimeError(f"the run printed no {missing.args[0]}") from None
        sent = sum(reset_time < window * CLOCK + PHOTON_DELAY < signal_time and not selected(pixel, window)
                   for window in photons[pixel])
        read = 8 * (column_reset - column_signal) / (column_reset - reference)
        wrong = abs(read - sent) >= 0.5
        errors += wrong
        lines.append(f"pixel {pixel}: sent {sent}, read {read:.3f}{'  MISS' if wrong else ''}")
    return errors, lines


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/operation")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells", file=sys.stderr)
        return 1

    # simulate the column with the controller
    photons = schedule()
    print(f"photons per pixel: {[len(photons[pixel]) for pixel in range(PIXELS)]}", file=sys.stderr)
    (folder / "operation.sp").write_text(deck(photons, header, netlist, controller_part(folder)))
    print("running ngspice", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", "operation.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "operation.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error\b|.*message: .*failed to)", done.stdout + done.stderr):
        print(f"error: ngspice failed, see {folder / 'operation.log'}", file=sys.stderr)
        return 1
    found = values(done.stdout)

    # score the reads
    try:
        errors, lines = reads(found, photons)
        decisions = "".join(str(int(found[f"decision{trial}"] > 0.85)) for trial in range(6))
        analog = -found["current_vsupply"] + sum(abs(found[f"current_{name}"]) for name in ("vhi_source", "vrst_source", "vref_source", "vq_source"))
    except (KeyError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), file=sys.stderr)

    # Add the routed controller's current over the scored slot, from this run's decisions,
    # with a flow of its own, because d_cosim draws none.
    flow = load_module("flow_run", ROOT / "flow" / "run.py")
    (folder / "flow").mkdir(exist_ok=True)
    try:
        files = flow.run_orfs(folder / "flow")
        controller, _, _ = flow.routed_power(folder / "flow", files, decisions)
    except flow.FlowError as error:
        print(f"error: the routed controller's current could not be computed: {error}", file=sys.stderr)
        return 1

    print(f"final_code = {found.get('final_code', float('nan')):g}")
    print(f"analog_ua = {analog * 1e6:.4f}")
    print(f"controller_ua = {controller:.4f}")
    print(f"idd_ua = {analog * 1e6 + controller:.4f}")
    print(f"count_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
