"""ngspice runs of the command benches"""

import re
import subprocess
import sys

from measure.model_fit import printed_values


class RunError(Exception):
    """A run that failed or printed less than its bench needs."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def failed(log):
    """Whether an ngspice log reports an error or a failed measure."""
    return bool(re.search(r"(?mi)^\s*(error\b|.*message: .*failed to)", log))


def run(folder, name, text):
    """Write a deck into the folder, run it and return its printed values."""
    (folder / f"{name}.sp").write_text(text)
    progress(f"running ngspice on {name}.sp")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or failed(log):
        raise RunError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return printed_values(log)


def need(values, *names):
    """The named values of a run, each of which must have been printed."""
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"the run printed no {', '.join(missing)}")
    return [values[name] for name in names]


def header_at(text, temp=None, vdd=None):
    """A copy of signoff's header with its temperature or supply replaced."""
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+$", f".temp {temp:g}", text)
        if count != 1:
            raise RunError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise RunError("the header has no single .param vdd line")
    return text
