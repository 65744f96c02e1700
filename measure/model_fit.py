"""Fit of the real-number model"""

import math
import re

import numpy as np
from scipy.optimize import least_squares

# parameters in the order of the values file
NAMES = ("STEP_GAIN", "CUT_V", "STEP_DRIFT", "GATE_OPEN_NS", "GATE_OPEN_TAU_NS",
         "GATE_CLOSE_NS", "GATE_CLOSE_TAU_NS", "WINDOW_OPEN_DELAY_NS", "WINDOW_CLOSE_DELAY_NS", "LEVEL_GAIN",
         "LEVEL_SHIFT_V", "LEVEL_TAU_US", "LEVEL_LIFT_MV", "DROOP_MV_PER_US", "RELEASE_MV", "REFERENCE_RELEASE_MV",
         "FOLLOWER_GAIN", "FOLLOWER_SHIFT_V", "NOISE_MV", "OFFSET_MV")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    """Data that the fit can't use."""


def printed_values(text):
    """Every 'name = number' line of a log, by lower-case name. A name printed with
    something else than a number is an error, because a failed measure prints so."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if re.fullmatch(NUMBER, word):
            found[name] = float(word)
    return found


def take(found, name):
    if name not in found:
        raise FitError(f"the run printed no {name}")
    value = found[name]
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    return value


def bench_levels(text):
    """vtrim_hi and vtrim_lo, in volts, from the .param lines of the bench rig's text."""
    found = {}
    for line in text.splitlines():
        if re.match(r"(?i)^\s*\.param\b", line):
            found.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    levels = []
    for name in ("vtrim_hi", "vtrim_lo"):
        if name not in found:
            raise FitError(f"the rig sets no {name}")
        if not re.fullmatch(NUMBER, found[name]):
            raise FitError(f"the rig's {name} is {found[name]!r}, not a number in volts")
        levels.append(float(found[name]))
    if levels[0] <= levels[1]:
        raise FitError(f"the rig's vtrim_hi ({levels[0]} V) is not above its vtrim_lo ({levels[1]} V)")
    return tuple(levels)


def step_line(levels, steps):
    """Gain and cut-off of s = gain (cut - level), by least squares, in the units of `steps`
    over those of `levels` and in those of `levels`."""
    levels, steps = np.asarray(levels, float), np.asarray(steps, float)
    if levels.size < 2 or levels.size != steps.size or np.ptp(levels) == 0:
        raise FitError("the step needs two window levels or more")
    if np.any(steps <= 0):
        raise FitError("a step is not a drop of the store")
    slope, intercept = np.polyfit(levels, steps, 1)
    if slope >= 0:
        raise FitError("the step does not fall as the window level rises")
    return -slope, intercept / -slope


def drift(steps):
    """d of s_n = s_0 (1 - d n), from a staircase's steps in order."""
    steps = np.asarray(steps, float)
    if steps.size < 3:
        raise FitError("the staircase needs three steps or more")
    if np.any(steps <= 0):
        raise FitError("a staircase step is not a drop of the store")
    slope, first = np.polyfit(np.arange(steps.size), steps, 1)
    return -slope / first


def gate_share(time, opening, open_tau, closing, close_tau):
    """Share of a full step for a photon at `time`, the architecture's two-edge profile."""
    time = np.asarray(time, float)
    rise = 1 / (1 + np.exp(np.clip(-(time - opening) / open_tau, -60, 60)))
    fall = 1 / (1 + np.exp(np.clip((time - closing) / close_tau, -60, 60)))
    return rise * fall


def gate_profile(times, shares, window):
    """Opening, its width, closing and its width of the profile, in the units of `times`,
    with `window` a first guess of the time from opening to closing."""
    times, shares = np.asarray(times, float), np.asarray(shares, float)
    if times.size < 5 or times.size != shares.size:
        raise FitError("the gate profile needs five points or more")
    if np.max(shares) < 0.5 or np.min(shares) > 0.5:
        raise FitError("the gate profile does not cross half a step")
    # fit in units of the window, where the solver's tolerances suit the numbers
    scaled = times / window
    inside = scaled[shares >= 0.5]
    guess = [inside.min(), 0.05, inside.max(), 0.05]

    def residual(p):
        return gate_share(scaled, p[0], abs(p[1]) + 1e-6, p[2], abs(p[3]) + 1e-6) - shares

    result = least_squares(residual, guess, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise FitError(f"the gate profile fit failed: {result.message}")
    opening, open_tau, closing, close_tau = result.x * window
    if closing <= opening:
        raise FitError("the gate profile closes before it opens")
    return opening, abs(open_tau), closing, abs(close_tau)


def settling(times, levels):
    """Final level, first error and time constant of a first-order approach,
    level = final + error exp(-time / constant), by least squares."""
    times, levels = np.asarray(times, float), np.asarray(levels, float)
    if times.size < 4:
        raise FitError("the settling needs four points or more")
    span = times[-1] - times[0]
    if span <= 0 or np.ptp(levels) == 0:
        raise FitError("the settling neither moves nor lasts")
    guess = [levels[-1], levels[0] - levels[-1], span / 5]

    def residual(p):
        return p[0] + p[1] * np.exp(-(times - times[0]) / abs(p[2])) - levels

    result = least_squares(residual, guess, x_scale=[np.ptp(levels), np.ptp(levels), span])
    final, error, constant = result.x
    if not result.success or abs(constant) > 2 * span:
        raise FitError("the settling is no first-order approach within the run")
    return final, error * np.exp(times[0] / abs(constant)), abs(constant)


def count_lift(times, levels, counts, tau):
    """Lift of a level by each count, from levels at `times` around `counts` (time, number of
    counts), each lift decaying with time constant `tau`, over a straight trend."""
    times, levels = np.asarray(times, float), np.asarray(levels, float)
    if times.size < 4 or times.size != levels.size:
        raise FitError("the lift needs four levels or more")
    held = np.array([sum(number * np.exp(-(time - counted) / tau) for counted, number in counts if counted < time)
                     for time in times])
    if np.count_nonzero(held) == 0 or np.count_nonzero(held) == held.size:
        raise FitError("the lift needs levels both before and after the counts")
    span = times - times[0]
    solution, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(span), span / np.ptp(span), held]), levels,
                                   rcond=None)
    return solution[2]


def droop(times, levels):
    """Rate at which a held store falls, in the units of levels over times."""
    times, levels = np.asarray(times, float), np.asarray(levels, float)
    if times.size < 2 or np.ptp(times) == 0:
        raise FitError("the dark hold needs two times or more")
    slope, _ = np.polyfit(times, levels, 1)
    return -slope


def step_errors(transistor, model):
    """The model's error against the transistors at each code, in percent of the transistors'
    step, and the largest magnitude among them."""
    if not transistor or set(transistor) != set(model):
        raise FitError("the model and the transistors give steps at different codes")
    errors = {}
    for code in sorted(transistor):
        if transistor[code] <= 0:
            raise FitError(f"the transistors' step at code {code} is {transistor[code]:.4g} mV")
        errors[code] = (model[code] - transistor[code]) / transistor[code] * 100
    return errors, max(abs(error) for error in errors.values())


def values_text(parameters):
    """The model's values file."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = ["// ingate model values, written by benches/model.py from the fit runs of one corner"]
    lines += [f"parameter real {name} = {parameters[name]:.6g};" for name in NAMES]
    return "\n".join(lines) + "\n"
