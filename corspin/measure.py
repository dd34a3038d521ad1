"""Figures of the chain benches."""

import numpy as np

GAIN = 40.0
FULL_SCALE_OUT = 0.8

# The held value is the summer's output at the hold instant, which the ADC's
# switch samples a buffer delay later. The charge that the bench model's plain
# switch injects as it opens is the converter's own error and is left out.
READ_DELAY = 0.0

# settle_mv's reference must have stopped moving over the end of the pause.
STILL_WINDOW = 100e-9
STILL_LIMIT = 0.1e-3
SETTLE_AFTER = 200e-9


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


def reference_vh(t, vh, sample):
    return 0.5 * (value_at(t, vh, sample.vh_a) + value_at(t, vh, sample.vh_b))


def held(t, vout, sample):
    return value_at(t, vout, sample.hold + READ_DELAY)


def sample_errors(t, vout, vh, samples, gain=GAIN):
    """Held output minus gain times the mean VH at the sample's two reference instants."""
    return [held(t, vout, s) - gain * reference_vh(t, vh, s) for s in samples]


def error_pct(t, vout, vh, samples, gain=GAIN, full_scale=FULL_SCALE_OUT):
    """Worst sample error in percent of the full-scale output."""
    if not samples:
        raise MeasureError("no held sample in the run")
    return abs(worst(sample_errors(t, vout, vh, samples, gain))) / full_scale * 100.0


def measured_gain(t, vout, vh, samples):
    """Least-squares gain of held samples against their reference VH."""
    x = np.array([reference_vh(t, vh, s) for s in samples])
    y = np.array([held(t, vout, s) for s in samples])
    if len(x) < 2:
        raise MeasureError("a gain needs two held samples or more")
    x0 = x - x.mean()
    if not np.any(np.abs(x0) > 1e-6):
        raise MeasureError("VH does not move, so no gain can be fitted")
    return float(np.dot(x0, y - y.mean()) / np.dot(x0, x0))


def settle_mv(t, vout, vh, windows):
    """Largest error 200 ns after a phase edge against the end of that phase's pause.

    windows holds (phase edge, end of pause) pairs. The reference must have
    stopped moving and VH must not have moved, or the figure means nothing.
    """
    if not windows:
        raise MeasureError("no paused phase in the run")
    errors = []
    for edge, end in windows:
        if end - STILL_WINDOW < edge + SETTLE_AFTER:
            raise MeasureError(f"the pause ending at {end:.4g} s is too short to show a settled output")
        final = value_at(t, vout, end)
        drift = final - value_at(t, vout, end - STILL_WINDOW)
        if abs(drift) >= STILL_LIMIT:
            raise MeasureError(f"the output still moves {drift * 1e3:.3f} mV at the end of the pause at {end:.4g} s")
        if abs(value_at(t, vh, end) - value_at(t, vh, edge + SETTLE_AFTER)) > 1e-6:
            raise MeasureError(f"VH moves during the pause ending at {end:.4g} s")
        errors.append(value_at(t, vout, edge + SETTLE_AFTER) - final)
    return abs(worst(errors)) * 1e3


def residual_uv(t, vout, samples, gain=GAIN):
    """Mean held output at zero field, referred to the plate."""
    if not samples:
        raise MeasureError("no held sample in the run")
    return float(np.mean([held(t, vout, s) for s in samples])) / gain * 1e6


def tone_amplitude(instants, values, frequency, drift=True, periods=0.9):
    """Amplitude of one tone in samples at arbitrary instants, with the mean (and a drift) fitted out.

    The samples must span at least periods of the tone.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(instants) < 5:
        raise MeasureError("a tone needs five samples or more")
    span = instants[-1] - instants[0]
    if span * frequency < periods - 1e-9:
        raise MeasureError(f"the samples cover less than {periods:g} of a period of the tone")
    w = 2 * np.pi * frequency
    columns = [np.ones_like(instants)]
    if drift:
        columns.append(instants - instants.mean())
    columns += [np.sin(w * instants), np.cos(w * instants)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(np.hypot(coefficients[-2], coefficients[-1]))
