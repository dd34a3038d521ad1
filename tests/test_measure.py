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
    # held sample stands for VH 7 h before the hold on average, so comparing with
    # 40*VH at the hold is off by up to 0.8 V * 2 sin(pi f 7 h), about 6.87 %
    t, vout, vh = run(sine)
    samples = timing.samples(0, t[-1])
    naive = [timing.Sample(s.hold, s.hold, s.hold) for s in samples]
    bound = 0.8 * 2 * math.sin(math.pi * 100e3 * 7 * timing.HALF) / 0.8 * 100
    assert bound == pytest.approx(6.87, abs=0.01)
    assert 6.0 < measure.error_pct(t, vout, vh, naive) <= bound + 0.05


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


def test_settle_mv_exponential_worked_answer():
    tau = 40e-9
    amplitude = 0.1
    t = grid(2e-6, 0.1e-9)
    edges = timing.phase_edges(0, t[-1])
    vout = np.zeros_like(t)
    for k, edge in enumerate(edges):
        window = (t >= edge) & (t < edge + timing.PHASE)
        sign = 1 if k % 2 else -1
        vout[window] = sign * amplitude * np.exp(-(t[window] - edge) / tau)
    expected = amplitude * (math.exp(-200e-9 / tau) - math.exp(-15 * timing.HALF / tau)) * 1e3
    assert expected == pytest.approx(0.3885, abs=1e-3)
    assert measure.settle_mv(t, vout, edges) == pytest.approx(expected, rel=1e-3)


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
