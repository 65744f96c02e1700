"""Held code: a lone pixel's step at the code that the controller trims, held at other supplies and temperatures"""

import argparse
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


def timing(right_after):
    """Reset release, reselection and the two store readings of the lone pixel.

    By default the reset ends 1 us into the windows and the store is read
    just before the first photon and after the eighth. Right after its
    deselection, the follower's source rises and lifts the store for some
    microseconds, so the store is read as the readout reads it, with the
    select on before the deselection and again after the eighth photon.
    """
    if not right_after:
        return RELEASE, 1.0, LIT * PERIOD + 20e-9, (LIT + COUNT) * PERIOD + 5e-9
    release, reselect = LIT * PERIOD - SELECT_AFTER, (LIT + COUNT) * PERIOD
    return release, reselect, release + SELECT_AFTER - 5e-9, reselect + SELECT_AFTER - 5e-9


def lone_deck(header, netlist, code, right_after=False):
    """Pixel 0 reset with select and then counting eight photons alone, at a fixed code."""
    parts = ROOT / "benches" / "parts"
    release, reselect, before, after = timing(right_after)
    lines = [
        "ingate held code: a lone pixel at the trimmed code",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        "Vrst_source vrst_source 0 {vrst}",
        f'.include "{parts / "drive.spice"}"',
        f".param code={code} lit={LIT} release={release:.9g} reselect={reselect:.9g}",
        ".option method=trap klu",
        f'.include "{parts / "lone_pixel.spice"}"',
        ".control",
        "set num_threads=1",
        f"save v({STORE}) v(xdut.vwl)",
        f"tran 1n {after + 5e-9:.9g} 0 5n",
        f"meas tran store_before find v({STORE}) at={before:.9g}",
        f"meas tran store_after find v({STORE}) at={after:.9g}",
        f"let step = (store_before - store_after) / {COUNT} * 1000",
        f"meas tran vwl_early avg v(xdut.vwl) from={before - 1e-6:.9g} to={before - 0.5e-6:.9g}",
        f"meas tran vwl_late avg v(xdut.vwl) from={before - 0.5e-6:.9g} to={before:.9g}",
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
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    try:
        # trim with the controller
        trim_header = folder / "header_trim.spice"
        trim_header.write_text(ngspice.header_at(header, *args.trim))
        ngspice.progress(f"trimming at {args.trim[0]:g} C and {args.trim[1]:g} V")
        found = ngspice.run(folder, "trim", trim_deck(trim_header, netlist, operation.controller_part(folder)))
        code = trimmed_code(found, operation.trim_done_time())
        ngspice.progress(f"holding code {code}")

        # hold the code
        steps, moves = {}, []
        for temp, vdd in args.hold:
            name = tag(temp, vdd)
            path = folder / f"header_{name}.spice"
            path.write_text(ngspice.header_at(header, temp=temp, vdd=vdd))
            found = ngspice.run(folder, f"lone_{name}", lone_deck(path, netlist, code, args.right_after))
            steps[name], move = ngspice.need(found, "step", "vwl_move_mv")
            moves.append(move)
            ngspice.progress(f"{temp:g} C, {vdd:g} V: {steps[name]:.3f} mV, vwl moved {move:.3f} mV in its last us")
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
