"""Seeded transient noise of the auto-zero sample against the noise bench's weighting of the bypass."""

import os
import sys
from pathlib import Path

import numpy as np

from . import model, noise, raw, timing
from .measure import MeasureError

# cycles left out while the run leaves its operating point
SKIPPED = 4

# The frozen Cs voltage is read 1 h after azb opens, well before it closes again at 1 h.
FROZEN_READ = timing.HALF

# Instants after the bypass opens at which the unfrozen Cs voltage is read; the first is
# 1 ns before the switch, in the fast state
DELAYS = {"0h": -1e-9, "1h": timing.HALF, "2h": 2 * timing.HALF, "4h": 4 * timing.HALF,
          "7h": 7 * timing.HALF}

# an edge of the schedule may sit this far from its place on the half-period grid
EDGE_TOLERANCE = 1e-9

MODES = {(0.0, 1.0): "schedule", (0.0, 0.0): "open", (1.0, 1.0): "closed"}
SOURCE_NAMES = ("density", "step_time", "bypass_low", "bypass_high")


def read_transfer(path):
    """Frequency and magnitude written by wrdata of one AC vector."""
    data = model.read_columns(path, 2)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"transfer file {Path(path).name} has no rising frequency axis")
    return data[:, 0], data[:, 1]


def read_source(path):
    """Density, time step and bypass levels of the run, as the deck printed them."""
    found = model.read_printed(path, SOURCE_NAMES)
    if found["density"] <= 0 or found["step_time"] <= 0:
        raise MeasureError("the injected density and its time step must be positive")
    return found


def mode_of(low, high):
    """Schedule of the bypass from its two levels as shares of VDD."""
    mode = MODES.get((float(low), float(high)))
    if mode is None:
        raise MeasureError(f"bypass levels {low:g} and {high:g} are no schedule of the check")
    return mode


def source_power(frequency, density, step):
    """One-sided density squared of the difference of two held random sources.

    trrandom holds each draw for one step, which shapes its white density by sinc^2.
    """
    return density ** 2 * np.sinc(np.asarray(frequency) * step) ** 2


def predicted(frequency, fast, slow, density, step):
    """Variances of Cs in the fast and slow states and the slow state's noise time constant."""
    power = source_power(frequency, density, step)
    fast_variance = float(np.trapezoid(np.asarray(fast) ** 2 * power, frequency))
    slow_variance = float(np.trapezoid(np.asarray(slow) ** 2 * power, frequency))
    tau = noise.noise_time_constant(frequency, slow, np.ones_like(slow))
    return fast_variance, slow_variance, tau


def weighted(fast_variance, slow_variance, tau, delay):
    """Variance delay after the bypass opens, as the noise bench counts it."""
    share = 1.0 if delay <= 0 else noise.fast_share(tau, delay)
    return slow_variance + share * (fast_variance - slow_variance)


def edges(t, values, level, rising):
    """Instants at which values cross level upwards (rising) or downwards."""
    values = np.asarray(values, dtype=float)
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def schedule(t, azb, bypass, level):
    """Freeze instants and, where the bypass switches, the instants at which it opens.

    Every freeze must follow a bypass opening by the noise bench's interval, and each
    azb window must last 13 h.
    """
    closes = edges(t, azb, level, True)
    opens = edges(t, azb, level, False)
    opens = opens[opens > closes[0]] if len(closes) else opens
    if len(opens) < SKIPPED + 2:
        raise MeasureError("azb opens too few times in the run")
    for freeze in opens:
        before = closes[closes < freeze]
        if len(before) == 0 or abs(freeze - before[-1] - 13 * timing.HALF) > EDGE_TOLERANCE:
            raise MeasureError(f"azb at {freeze * 1e9:.1f} ns did not close 13 h before it opened")

    bypass = np.asarray(bypass, dtype=float)
    switched = edges(t, bypass, level, False)
    if len(switched) == 0:
        return opens, None
    paired = []
    for freeze in opens:
        before = switched[switched < freeze]
        if len(before) == 0 or abs(freeze - before[-1] - noise.BYPASS_TO_FREEZE) > EDGE_TOLERANCE:
            raise MeasureError(f"the bypass did not open {noise.BYPASS_TO_FREEZE * 1e9:.0f} ns before azb "
                               f"at {freeze * 1e9:.1f} ns")
        paired.append(before[-1])
    return opens, np.array(paired)


def held_spread(t, values, instants):
    """Variance of values over the given instants."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) < 2 or instants[-1] > t[-1] or instants[0] < t[0]:
        raise MeasureError("the run does not hold every sampling instant")
    return float(np.var(np.interp(instants, t, values), ddof=1))


def paired_ratio(first, second):
    """Variance of first over that of second, read in the same cycles, with its standard error.

    The two spreads share their draws, so the error of their ratio shrinks with the
    correlation rho to sqrt(4*(1 - rho^2)/(n - 1)) of it.
    """
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if len(first) != len(second) or len(first) < 3:
        raise MeasureError("a paired spread needs two readings in each of three or more cycles")
    ratio = float(np.var(first, ddof=1) / np.var(second, ddof=1))
    rho = float(np.corrcoef(first, second)[0, 1])
    return ratio, ratio * float(np.sqrt(4 * (1 - rho ** 2) / (len(first) - 1)))


def check(folder):
    folder = Path(folder)
    source = read_source(folder / "noise_check_source.txt")
    mode = mode_of(source["bypass_low"], source["bypass_high"])
    frequency, fast = read_transfer(folder / "noise_check_fast.txt")
    frequency_slow, slow = read_transfer(folder / "noise_check_slow.txt")
    if len(frequency) != len(frequency_slow) or not np.allclose(frequency, frequency_slow):
        raise MeasureError("the fast and slow transfers have different frequency axes")
    if frequency[-1] < 1 / source["step_time"]:
        raise MeasureError("the transfers stop below the injected band")
    fast_variance, slow_variance, tau = predicted(frequency, fast, slow, source["density"], source["step_time"])

    t, traces = raw.read(folder / "noise_check.raw", ["v(cs)", "v(azb)", "v(bypass)"])
    level = 0.5 * float(np.max(traces["v(azb)"]))
    freezes, switches = schedule(t, traces["v(azb)"], traces["v(bypass)"], level)
    if (switches is None) != (mode != "schedule"):
        raise MeasureError(f"the bypass waveform does not follow the {mode} schedule")
    if mode == "closed" and np.min(traces["v(bypass)"][t > freezes[0]]) < level:
        raise MeasureError("the bypass is not held closed")
    if mode == "open" and np.max(traces["v(bypass)"][t > freezes[0]]) > level:
        raise MeasureError("the bypass is not held open")
    freezes = freezes[SKIPPED:]
    switches = None if switches is None else switches[SKIPPED:]
    if freezes[-1] + FROZEN_READ > t[-1]:
        freezes, switches = freezes[:-1], None if switches is None else switches[:-1]

    expected = {"schedule": weighted(fast_variance, slow_variance, tau, noise.BYPASS_TO_FREEZE),
                "open": slow_variance, "closed": fast_variance}[mode]
    measured = held_spread(t, traces["v(cs)"], freezes + FROZEN_READ)
    count = len(freezes)
    figures = {"samples": count, "slow_tau_ns": tau * 1e9,
               "fast_share": noise.fast_share(tau, noise.BYPASS_TO_FREEZE),
               "fast_uv": np.sqrt(fast_variance) * 1e6, "slow_uv": np.sqrt(slow_variance) * 1e6,
               "frozen_uv": np.sqrt(measured) * 1e6, "estimate_uv": np.sqrt(expected) * 1e6,
               "ratio": measured / expected,
               # the variance of a variance over n normal samples is 2/(n-1) of its square
               "ratio_sigma": measured / expected * np.sqrt(2 / (count - 1))}
    # The frozen spread against Cs 1 h before the freeze isolates the freeze itself from the draw.
    before = np.interp(freezes - FROZEN_READ, t, traces["v(cs)"])
    frozen = np.interp(freezes + FROZEN_READ, t, traces["v(cs)"])
    figures["freeze_ratio"], figures["freeze_ratio_sigma"] = paired_ratio(frozen, before)
    if switches is not None:
        for name, delay in DELAYS.items():
            unfrozen = held_spread(t, traces["v(cs)"], switches + delay)
            figures[f"ratio_{name}"] = unfrozen / weighted(fast_variance, slow_variance, tau, delay)
    return mode, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        mode, figures = check(folder)
    except MeasureError as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    print(f"note: bypass {mode}; ratio is the frozen Cs variance of the transient over the noise "
          "bench's weighting of the same deck's transfers for the injected noise, and ratio_Nh "
          "the same for Cs N h after the bypass opens; freeze_ratio is the frozen spread over the spread "
          "1 h before the freeze in the same cycles")
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
