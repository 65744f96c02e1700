"""Fixed-code hold: the step at the code trimmed at 27 C and 1.8 V, held at 0 C, 70 C, 1.7 V and 1.9 V"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import ngspice  # noqa: E402
from benches import lit  # noqa: E402

TARGET_MV = 20.0
SEARCH_CODES = (8, 24)
LIT = 80


def deck(header, netlist, code, runs):
    return lit.deck("fixed-code hold", header, netlist, code, runs, LIT)


def trimmed_code(low, high):
    """The code whose step lies nearest the target, from the steps at the two search codes,
    since the step is straight in the code."""
    (code_low, step_low), (code_high, step_high) = low, high
    if step_high == step_low:
        raise ngspice.RunError("the step does not change with the code")
    code = code_low + (TARGET_MV - step_low) * (code_high - code_low) / (step_high - step_low)
    return min(31, max(0, round(code)))


def largest_change_pct(nominal, others):
    """Largest magnitude of a step's change from the nominal step, in percent."""
    if nominal <= 0:
        raise ngspice.RunError(f"the nominal step is {nominal:.4g} mV")
    return max(abs(step / nominal - 1) * 100 for step in others)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # headers of the corner's process at each temperature
    headers = {}
    for temp in (27, 0, 70):
        path = folder / f"header_{temp}c.spice"
        path.write_text(ngspice.header_at(header, temp=temp, vdd=1.8))
        headers[temp] = path
    try:
        ngspice.progress("searching the code at 27 C and 1.8 V")
        steps = {}
        for code in SEARCH_CODES:
            found = ngspice.run(folder, f"search{code}", deck(headers[27], netlist, code, [("search", None)]))
            steps[code] = ngspice.need(found, "step_search")[0]
        code = trimmed_code(*((c, steps[c]) for c in SEARCH_CODES))
        ngspice.progress(f"steps {steps[SEARCH_CODES[0]]:.3f} and {steps[SEARCH_CODES[1]]:.3f} mV at codes {SEARCH_CODES[0]} and {SEARCH_CODES[1]}")
        ngspice.progress(f"holding code {code}")
        supply = ngspice.run(folder, "supply", deck(headers[27], netlist, code,
                                                    [("nominal", None), ("low", 1.7), ("high", 1.9)]))
        nominal, low, high = ngspice.need(supply, "step_nominal", "step_low", "step_high")
        cold = ngspice.need(ngspice.run(folder, "cold", deck(headers[0], netlist, code, [("cold", None)])), "step_cold")[0]
        hot = ngspice.need(ngspice.run(folder, "hot", deck(headers[70], netlist, code, [("hot", None)])), "step_hot")[0]
        change = largest_change_pct(nominal, (low, high, cold, hot))
    except ngspice.RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"held_code = {code}")
    for name, value in (("step_mv", nominal), ("step_1v7_mv", low), ("step_1v9_mv", high),
                        ("step_0c_mv", cold), ("step_70c_mv", hot)):
        print(f"{name} = {value:.4f}")
    print(f"hold_change_pct = {change:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
