"""Held code: a lone pixel's step at the code that the controller trims, held at other supplies and temperatures"""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import ngspice  # noqa: E402
from benches import operation  # noqa: E402

TARGET_MV = 20.0
PIXELS = 8
PERIOD = 50e-9
LIT = 100
COUNT = 8
RELEASE = 1.005e-6
SELECT_AFTER = 295e-9
SLOT_SELECT = 40 * PERIOD
MID_WINDOW = 25.85e-9
STORE = "xdut.xquad0.xpixel0_store"
CODE_BITS = " + ".join(f"(v(code{bit}) gt 0.85)*{2 ** bit}" for bit in range(4, -1, -1))
CROSSINGS = ((0, 1.7), (0, 1.9), (70, 1.7), (70, 1.9))


def condition(text):
    """A temperature and supply written as TEMP,VDD."""
    try:
        temp, vdd = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not TEMP,VDD") from None
    return temp, vdd


def tag(temp, vdd):
    """A name for a temperature and supply, such as 0c_1v7."""
    return f"{temp:g}c_" + f"{vdd:g}".replace(".", "v")


def describe(temp, vdd):
    """A temperature and supply in words, or the corner's own."""
    if temp is None:
        return "the corner's own temperature and supply"
    return f"{temp:g} C and {vdd:g} V"


def trim_deck(header, netlist, controller):
    """Power-up and the controller's trim, the test laser lighting every pixel in each exposed window."""
    parts = ROOT / "benches" / "parts"
    done = operation.trim_done_time()
    lines = [
        "ingate held code: the controller's trim",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        f'.include "{controller}"',
        "Vrst_source vrst_source 0 {vrst}",
        ".option method=trap klu",
        "Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)",
        f"Vwindow window_source 0 pulse(0 {{vdd}} 25n 100p 100p 1.4n 50n {round(done / PERIOD) + 4})",
        operation.laser_sources(),
        *(f"Btrigger{pixel} trigger{pixel} 0 V = v(laser) * v(expose) / {{vdd}}" for pixel in range(PIXELS)),
        ".control",
        "set num_threads=1",
        "save v(trim_done) " + " ".join(f"v(code{bit})" for bit in range(5)),
        f"tran 1n {done + 100e-9:.9g} 0 5n",
        "meas tran trim_done_time when v(trim_done)=0.85 rise=1",
        f"let trim_code = {CODE_BITS}",
        f"meas tran code find trim_code at={done + 50e-9:.9g}",
        "print trim_done_time code",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def timing(right_after=False, late=None):
    """Reset release, deselection, first lit period, reselection and the two store readings.

    By default the reset ends 1 us into the windows and the store is read
    just before the first photon and after the eighth. Right after its
    deselection, the follower's source rises and lifts the store for some
    microseconds, so there the store is read as the readout reads it, with
    the select on before the deselection and again after the eighth photon.
    Late in the frame the pixel is selected as in the readout's slot, for
    40 clocks after the release and 40 clocks after the reselection, and
    its photons start late seconds after the deselection, and never before
    vwl has had 5 us of windows to settle.
    """
    if late is not None:
        deselect = max(RELEASE + SLOT_SELECT, LIT * PERIOD + 5e-9 - late)
        lit = math.ceil(round((deselect + late - MID_WINDOW) / PERIOD, 6))
        reselect = (lit + COUNT) * PERIOD
        return deselect - SLOT_SELECT, deselect, lit, reselect, deselect - 5e-9, reselect + SLOT_SELECT - 5e-9
    if not right_after:
        return (RELEASE, RELEASE + SELECT_AFTER, LIT, 1.0,
                LIT * PERIOD + 20e-9, (LIT + COUNT) * PERIOD + 5e-9)
    release, reselect = LIT * PERIOD - SELECT_AFTER, (LIT + COUNT) * PERIOD
    return release, LIT * PERIOD, LIT, reselect, LIT * PERIOD - 5e-9, reselect + SELECT_AFTER - 5e-9


def lone_deck(header, netlist, code, right_after=False, late=None):
    """Pixel 0 reset with select and then counting eight photons alone, at a fixed code."""
    parts = ROOT / "benches" / "parts"
    release, deselect, lit, reselect, before, after = timing(right_after, late)
    settled = before if late is None else lit * PERIOD + 20e-9
    lines = [
        "ingate held code: a lone pixel at the trimmed code",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        "Vrst_source vrst_source 0 {vrst}",
        f'.include "{parts / "drive.spice"}"',
        f".param code={code} lit={lit} release={release:.9g} deselect={deselect:.9g} reselect={reselect:.9g}",
        ".option method=trap klu",
        f'.include "{parts / "lone_pixel.spice"}"',
        ".control",
        "set num_threads=1",
        f"save v({STORE}) v(xdut.vwl)",
        f"tran 1n {after + 5e-9:.9g} 0 5n",
        f"meas tran store_before find v({STORE}) at={before:.9g}",
        f"meas tran store_after find v({STORE}) at={after:.9g}",
        f"let step = (store_before - store_after) / {COUNT} * 1000",
        f"meas tran vwl_early avg v(xdut.vwl) from={settled - 1e-6:.9g} to={settled - 0.5e-6:.9g}",
        f"meas tran vwl_late avg v(xdut.vwl) from={settled - 0.5e-6:.9g} to={settled:.9g}",
        "let vwl_move_mv = abs(vwl_late - vwl_early) * 1000",
        "print step vwl_move_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trimmed_code(values, expected_done):
    """The code after trim_done, which must have risen within a clock of the controller's own count."""
    done, code = ngspice.need(values, "trim_done_time", "code")
    if abs(done - expected_done) > PERIOD:
        raise ngspice.RunError(f"trim_done rose at {done:.6g} s, expected {expected_done:.6g} s")
    if code != round(code) or not 0 <= code <= 31:
        raise ngspice.RunError(f"the code read after the trim is {code:g}")
    return int(code)


def furthest(steps):
    """The step that lies furthest from the target, from a dict of steps."""
    if not steps:
        raise ngspice.RunError("no held step")
    return max(steps.values(), key=lambda step: abs(step - TARGET_MV))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", type=condition, default=(27.0, 1.8), help="temperature and supply of the trim")
    parser.add_argument("--hold", type=condition, nargs="+", default=list(CROSSINGS),
                        help="temperatures and supplies at which the code is held")
    parser.add_argument("--right-after", action="store_true",
                        help="photons from the first window after the pixel's deselection")
    parser.add_argument("--late", type=float, metavar="SECONDS",
                        help="photons from this long after a deselection 40 clocks after the release")
    parser.add_argument("--own", action="store_true",
                        help="trim and hold at the corner's own temperature and supply")
    args = parser.parse_args()
    if args.own:
        args.trim, args.hold = (None, None), [(None, None)]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    try:
        # trim with the controller
        trim_header = folder / "header_trim.spice"
        trim_header.write_text(ngspice.header_at(header, *args.trim))
        ngspice.progress(f"trimming at {describe(*args.trim)}")
        found = ngspice.run(folder, "trim", trim_deck(trim_header, netlist, operation.controller_part(folder)))
        code = trimmed_code(found, operation.trim_done_time())
        ngspice.progress(f"holding code {code}")

        # hold the code
        steps, moves = {}, []
        for temp, vdd in args.hold:
            name = tag(temp, vdd) if temp is not None else "own"
            path = folder / f"header_{name}.spice"
            path.write_text(ngspice.header_at(header, temp=temp, vdd=vdd))
            found = ngspice.run(folder, f"lone_{name}", lone_deck(path, netlist, code, args.right_after, args.late))
            steps[name], move = ngspice.need(found, "step", "vwl_move_mv")
            moves.append(move)
            ngspice.progress(f"{describe(temp, vdd)}: {steps[name]:.3f} mV, vwl moved {move:.3f} mV in its last us")
        worst = furthest(steps)
    except ngspice.RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"held_code = {code}")
    for name, step in steps.items():
        print(f"step_{name}_mv = {step:.4f}")
    print(f"held_step_mv = {worst:.4f}")
    print(f"vwl_move_mv = {max(moves):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
