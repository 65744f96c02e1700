"""Decks that light every pixel once in one window and print the mean step"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PIXELS = 8
STORES = [f"xdut.xquad{pixel // 4}.xpixel{pixel % 4}_store" for pixel in range(PIXELS)]
PERIOD = 50e-9


def step_lines(tag, lit):
    """A transient and the mean step of the eight pixels, lit in period `lit`, printed as step_TAG.
    The step runs from before the window to after the bucket's refill, which ends with the period."""
    before, after = lit * PERIOD + 20e-9, (lit + 1) * PERIOD + 5e-9
    lines = [f"tran 1n {after + 5e-9:.9g} 0 5n"]
    for pixel, node in enumerate(STORES):
        lines += [f"meas tran before{pixel} find v({node}) at={before:.9g}",
                  f"meas tran after{pixel} find v({node}) at={after:.9g}"]
    total = " + ".join(f"before{pixel} - after{pixel}" for pixel in range(PIXELS))
    return lines + [f"let step_{tag} = ({total}) / {PIXELS} * 1000", f"print step_{tag}"]


def deck(title, header, netlist, code, runs, lit, extra=()):
    """A deck at a code with a transient for each (tag, vdd) run, vdd None keeping the header's."""
    parts = ROOT / "benches" / "parts"
    lines = [
        f"ingate {title}",
        f'.include "{header}"',
        *(f'.include "{path}"' for path in extra),
        f'.include "{netlist}"',
        f'.include "{parts / "rig.spice"}"',
        "Vrst_source vrst_source 0 {vrst}",
        f'.include "{parts / "drive.spice"}"',
        f".param code={code} lit={lit}",
        ".option method=trap klu",
        f'.include "{parts / "lit_window.spice"}"',
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in STORES),
    ]
    for index, (tag, vdd) in enumerate(runs):
        if index:
            if vdd is not None:
                lines.append(f"alterparam vdd={vdd:g}")
            lines.append("reset")
        lines += step_lines(tag, lit)
    return "\n".join(lines + [".endc", ".end"]) + "\n"
