import math

import numpy as np
import pytest

from corspin import measure, timing
from chain_signals import grid, ideal_output

FULL_SCALE = 20e-3


def sine(t):
    return FULL_SCALE * np.sin(2 * math.pi * 100e3 * t)


def run(vh_of_t, stop=10e-6, **kwargs):
    t = grid(stop)
    return t, ideal_output(t, vh_of_t, **kwargs), vh_of_t(t)


def test_ideal_sine_is_exact():
    t, vout, vh = run(sine)
    samples = timing.samples(0, t[-1])
    assert len(samples) == 20
    assert measure.error_pct(t, vout, vh, samples) < 0.05
    assert measure.measured_gain(t, vout, vh, samples) == pytest.approx(40, rel=1e-3)


def test_sine_against_hold_instant_is_worked_answer():
    # channel A's half is 15 h older than the hold, so comparing with 40*VH at the
    # hold is off by up to 20 * 2 * 20 mV * sin(pi f 15 h), about 7.36 % of 0.8 V
    t, vout, vh = run(sine)
    samples = timing.samples(0, t[-1])
    naive = [timing.Sample(s.hold, s.hold, s.hold) for s in samples]
    bound = 100 * math.sin(math.pi * 100e3 * 15 * timing.HALF)
    assert bound == pytest.approx(7.36, abs=0.01)
    assert 6.5 < measure.error_pct(t, vout, vh, naive) <= bound + 0.05


def test_reference_of_channel_b_is_the_hold():
    # taking B's half at 15 h, as if frozen with xfer_b, is off by 20 * 2 * sin(pi f h) * 20 mV
    t, vout, vh = run(sine)
    samples = timing.samples(0, t[-1])
    late = [timing.Sample(s.hold, s.vh_a, s.hold + timing.HALF) for s in samples]
    assert measure.error_pct(t, vout, vh, samples) < 0.05
    assert measure.error_pct(t, vout, vh, late) > 0.4


@pytest.mark.parametrize("factor", [2.0, 1.05])
def test_wrong_gain_is_caught(factor):
    t, vout, vh = run(sine)
    samples = timing.samples(0, t[-1])
    error = measure.error_pct(t, factor * vout, vh, samples)
    gain = measure.measured_gain(t, factor * vout, vh, samples)
    assert error > 4
    assert not 38.8 <= gain <= 41.2


def test_swapped_phase_order_is_caught():
    # phi2 and phi3 swapped: held pairs see -o in both channels, then +o in both,
    # so the mean hides it and the worst sample is 20 * 2 * 5 mV off
    t, vout, vh = run(lambda x: np.zeros_like(np.asarray(x, dtype=float)), stop=4e-6,
                      phase_order=(0, 2, 1, 3))
    samples = timing.samples(0, t[-1])
    errors = measure.sample_errors(t, vout, vh, samples)
    assert errors[0] == pytest.approx(-0.2) and errors[1] == pytest.approx(0.2)
    assert measure.error_pct(t, vout, vh, samples) == pytest.approx(25.0, abs=0.01)


def test_right_phase_order_cancels_offset():
    t, vout, vh = run(lambda x: np.zeros_like(np.asarray(x, dtype=float)), stop=4e-6)
    samples = timing.samples(0, t[-1])
    assert measure.residual_uv(t, vout, samples) == pytest.approx(0, abs=1e-9)


def step_on_phi2_edge(x):
    x = np.asarray(x, dtype=float)
    return np.where(x < timing.PHASE, FULL_SCALE, -FULL_SCALE)


def test_step_on_phi2_edge_is_judged_fairly():
    t, vout, vh = run(step_on_phi2_edge, stop=2e-6)
    samples = timing.samples(0, t[-1])
    # held in phi2: 20 * (+20 mV) + 20 * (-20 mV) = 0 against 40 * mean(+20, -20) mV = 0
    assert measure.value_at(t, vout, samples[0].hold) == pytest.approx(0, abs=1e-12)
    assert measure.error_pct(t, vout, vh, samples) == pytest.approx(0, abs=1e-9)
    naive = [timing.Sample(s.hold, s.hold, s.hold) for s in samples[:1]]
    assert measure.error_pct(t, vout, vh, naive) == pytest.approx(100, abs=1e-6)


def paused_run(tau, amplitude=0.1, pause=400e-9):
    # each phase decays from +-amplitude; the clock rests from 13 h to 14 h + pause
    t = grid(4 * (timing.PHASE + pause), 0.1e-9)
    vout = np.zeros_like(t)
    windows = []
    for k in range(4):
        edge = k * (timing.PHASE + pause)
        end = edge + 14 * timing.HALF + pause - 2e-9
        window = (t >= edge) & (t < edge + timing.PHASE + pause)
        sign = 1 if k % 2 else -1
        vout[window] = sign * amplitude * np.exp(-(t[window] - edge) / tau)
        windows.append((edge, end))
    return t, vout, np.zeros_like(t), windows


def test_settle_mv_exponential_worked_answer():
    tau = 40e-9
    t, vout, vh, windows = paused_run(tau)
    expected = 0.1 * math.exp(-200e-9 / tau) * 1e3
    assert expected == pytest.approx(0.6738, abs=1e-3)
    assert measure.settle_mv(t, vout, vh, windows) == pytest.approx(expected, rel=2e-3)
    # the old reference at 15 h would have read it about 42 % low
    at_15h = max(abs(measure.value_at(t, vout, edge + 200e-9) - measure.value_at(t, vout, edge + 15 * timing.HALF))
                 for edge, _ in windows) * 1e3
    assert at_15h < 0.6 * expected


def test_settle_mv_fails_on_moving_reference():
    t, vout, vh, windows = paused_run(tau=200e-9)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.settle_mv(t, vout, vh, windows)


def test_settle_mv_fails_when_vh_moves_in_pause():
    t, vout, vh, windows = paused_run(tau=20e-9)
    vh = np.where(t > windows[1][1] - 50e-9, 20e-3, 0.0)
    with pytest.raises(measure.MeasureError, match="VH moves"):
        measure.settle_mv(t, vout, vh, windows)


def test_tone_amplitude_at_sample_instants():
    instants = 2e-6 + 0.5e-6 * np.arange(24)
    values = 3e-3 + 1e-4 * instants / 1e-6 + 2e-4 * np.sin(2 * math.pi * 100e3 * instants + 0.3)
    assert measure.tone_amplitude(instants, values, 100e3) == pytest.approx(2e-4, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(instants[:4], values[:4], 100e3)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(instants[:8], values[:8], 100e3)


@pytest.mark.parametrize("values, expected", [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0),
                                              ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_instant_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_tone_amplitude_over_part_of_a_period_without_drift():
    # nine samples whose span falls a little short of 0.4 of the period, as on measured edges
    instants = 2e-6 + 0.5e-6 * np.arange(9) - 1e-12 * np.arange(9)
    values = 3e-3 + 2e-4 * np.sin(2 * math.pi * 100e3 * instants + 0.3)
    assert measure.tone_amplitude(instants, values, 100e3, drift=False, periods=0.375) == \
        pytest.approx(2e-4, rel=1e-6)
    assert measure.tone_amplitude(instants, 2 * values, 100e3, drift=False, periods=0.375) == \
        pytest.approx(4e-4, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="less than 0.375"):
        measure.tone_amplitude(instants[:8], values[:8], 100e3, drift=False, periods=0.375)
