"""Figures of the chain benches."""

import numpy as np

from . import timing

GAIN = 40.0
FULL_SCALE_OUT = 0.8


class MeasureError(ValueError):
    pass


def value_at(t, v, instant):
    t = np.asarray(t, dtype=float)
    if instant < t[0] or instant > t[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(instant, t, np.asarray(v, dtype=float)))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick a worst from")
    return max(values, key=abs)


def sample_errors(t, vout, vh, samples, gain=GAIN):
    """Held output minus gain times the mean VH at the sample's two xfer-open instants."""
    errors = []
    for s in samples:
        reference = gain * 0.5 * (value_at(t, vh, s.xfer_a_open) + value_at(t, vh, s.xfer_b_open))
        errors.append(value_at(t, vout, s.hold) - reference)
    return errors


def error_pct(t, vout, vh, samples, gain=GAIN, full_scale=FULL_SCALE_OUT):
    """Worst sample error in percent of the full-scale output."""
    if not samples:
        raise MeasureError("no held sample in the run")
    return abs(worst(sample_errors(t, vout, vh, samples, gain))) / full_scale * 100.0


def measured_gain(t, vout, vh, samples):
    """Least-squares gain of held samples against their reference VH."""
    x = []
    y = []
    for s in samples:
        x.append(0.5 * (value_at(t, vh, s.xfer_a_open) + value_at(t, vh, s.xfer_b_open)))
        y.append(value_at(t, vout, s.hold))
    x = np.array(x)
    y = np.array(y)
    x0 = x - x.mean()
    if not np.any(x0):
        raise MeasureError("VH does not move, so no gain can be fitted")
    return float(np.dot(x0, y - y.mean()) / np.dot(x0, x0))


def settle_mv(t, vout, edges):
    """Largest difference between the output 200 ns after a phase edge and at 15 h."""
    if not edges:
        raise MeasureError("no whole phase in the run")
    diffs = [
        value_at(t, vout, edge + 200e-9) - value_at(t, vout, edge + 15 * timing.HALF)
        for edge in edges
    ]
    return abs(worst(diffs)) * 1e3


def residual_uv(t, vout, samples, gain=GAIN):
    """Mean held output at zero field, referred to the plate."""
    if not samples:
        raise MeasureError("no held sample in the run")
    held = [value_at(t, vout, s.hold) for s in samples]
    return float(np.mean(held)) / gain * 1e6
