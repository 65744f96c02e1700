"""Quasi-static check: the step with BSIM4's transient NQS option on every pulse-path device"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import ngspice  # noqa: E402
from benches import lit  # noqa: E402

CODE = 16
# pulse-path transistors of one pixel: M1, MC2, M3, M9, MC10, M11, M12, M5, M14, M13, M15
PULSE_DEVICES = 11
LIT = 80
DEVICES = ("nfet_01v8", "nfet_01v8_lvt")
# nets of the pulse path, as the schematic names them and as the drawn quad labels them
PULSE_NETS = re.compile(r"(^|[._/])(anode\d*|node2|node3|bucket|fill)$")


def models_path(header):
    """The kit's model file of the transistors, as the corner's header includes it."""
    found = re.findall(r'(?m)^\.include\s+"?(\S+?models_fet\.spice)"?\s*$', header)
    if len(found) != 1:
        raise ngspice.RunError("the header includes no single models_fet.spice")
    return Path(found[0])


def nqs_models(text, devices=DEVICES):
    """Copies of the devices' subcircuits, renamed with _nqs, whose model cards set trnqsmod = 1."""
    lines = text.splitlines()
    blocks = []
    for device in devices:
        name = f"sky130_fd_pr__{device}"
        starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line)]
        if len(starts) != 1:
            raise ngspice.RunError(f"the model file has no single subcircuit {name}")
        end = next(index for index in range(starts[0], len(lines)) if lines[index].startswith(".ends"))
        block = "\n".join(lines[starts[0]:end + 1])
        block = re.sub(rf"^(\.subckt\s+){name}\s", rf"\g<1>{name}_nqs ", block, count=1)
        for model in sorted(set(re.findall(r"(?m)^\.model\s+(\w+?)\.\d+\s", block))):
            block = re.sub(rf"\b{model}\b", f"{model}_nqs", block)
        block, count = re.subn(r"trnqsmod\s*=\s*0\b", "trnqsmod = 1", block)
        if count == 0:
            raise ngspice.RunError(f"{name} sets no trnqsmod")
        blocks.append(block)
    return "\n".join(blocks) + "\n"


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def pulse_path_netlist(text, devices=DEVICES):
    """The netlist with every listed transistor on a pulse-path net switched to its _nqs copy,
    and the count of switched devices."""
    out, switched = [], 0
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "xX":
            model = tokens[5]
            kind = model.removeprefix("sky130_fd_pr__")
            if kind in devices and any(PULSE_NETS.search(net) for net in tokens[1:5]):
                tokens[5] = model + "_nqs"
                line = " ".join(tokens)
                switched += 1
        out.append(line)
    return "\n".join(out) + "\n", switched


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    try:
        models = folder / "nqs_models.spice"
        models.write_text(nqs_models(models_path(header.read_text()).read_text()))
        text, switched = pulse_path_netlist(netlist.read_text())
        if switched < PULSE_DEVICES:
            raise ngspice.RunError(f"only {switched} pulse-path devices found in the netlist")
        ngspice.progress(f"{switched} pulse-path devices take the NQS option")
        nqs_netlist = folder / "netlist_nqs.spice"
        nqs_netlist.write_text(text)
        quasi = ngspice.run(folder, "quasi_static", lit.deck("quasi-static step", header, netlist, CODE,
                                                            [("quasi", None)], LIT))
        transient = ngspice.run(folder, "nqs", lit.deck("NQS step", header, nqs_netlist, CODE,
                                                       [("nqs", None)], LIT, extra=[models]))
        quasi_mv = ngspice.need(quasi, "step_quasi")[0]
        nqs_mv = ngspice.need(transient, "step_nqs")[0]
        if quasi_mv <= 0:
            raise ngspice.RunError(f"the quasi-static step is {quasi_mv:.4g} mV")
    except ngspice.RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pulse_devices = {switched}")
    print(f"quasi_static_step_mv = {quasi_mv:.4f}")
    print(f"nqs_step_mv = {nqs_mv:.4f}")
    print(f"nqs_change_pct = {abs(nqs_mv / quasi_mv - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
