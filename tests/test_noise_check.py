import math

import numpy as np
import pytest

from corspin import noise, noise_check, timing
from corspin.measure import MeasureError

H = timing.HALF
LEAD = 1e-6
CYCLE = 16 * H


def one_pole(tau, gain=10.0):
    frequency = np.logspace(3, 10, 3001)
    return frequency, gain / np.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)


def pulses(t, start, width, high=1.8):
    """Periodic pulses of one cycle's period with 1 ns edges, centred on the grid instants."""
    phase = np.mod(t - LEAD - start, CYCLE)
    rising = np.clip((phase + 0.5e-9) / 1e-9, 0, 1)
    falling = np.clip((width + 0.5e-9 - phase) / 1e-9, 0, 1)
    wave = high * np.minimum(rising, falling)
    return np.where(t < LEAD, 0.0, wave)


def schedule_traces(cycles=40, bypass=(H, 5 * H), azb=(H, 13 * H), levels=None):
    t = np.arange(0, LEAD + cycles * CYCLE, 0.1e-9)
    if bypass == "open":
        bypass_wave = np.zeros_like(t)
    elif bypass == "closed":
        bypass_wave = np.full_like(t, 1.8)
    else:
        bypass_wave = pulses(t, *bypass)
    index = np.clip(((t - LEAD) // CYCLE).astype(int), 0, cycles - 1)
    cs = np.zeros_like(t) if levels is None else np.asarray(levels)[index]
    return t, {"v(cs)": cs, "v(azb)": pulses(t, *azb), "v(bypass)": bypass_wave}


def write_run(folder, mode_levels=(0.0, 1.0), density=14e-9, step=1.7e-9):
    frequency, fast = one_pole(10e-9)
    _, slow = one_pole(60e-9)
    for name, transfer in (("fast", fast), ("slow", slow)):
        rows = [f" {f:.10e}  {m:.10e} " for f, m in zip(frequency, transfer)]
        (folder / f"noise_check_{name}.txt").write_text("\n".join(rows) + "\n")
    (folder / "noise_check_source.txt").write_text(
        f"density = {density:.10e}\nstep_time = {step:.10e}\n"
        f"bypass_low = {mode_levels[0]:.10e}\nbypass_high = {mode_levels[1]:.10e}\n")
    return noise_check.predicted(frequency, fast, slow, density, step)


def test_prediction_of_one_pole_states():
    # a one-pole gain G with time constant tau holds G^2 density^2 / (4 tau)
    frequency, fast = one_pole(10e-9)
    _, slow = one_pole(40e-9)
    density = 10e-9
    fast_variance, slow_variance, tau = noise_check.predicted(frequency, fast, slow, density, 1e-12)
    assert fast_variance == pytest.approx(100 * density ** 2 / 40e-9, rel=0.01)
    assert slow_variance == pytest.approx(fast_variance / 4, rel=0.01)
    assert tau == pytest.approx(40e-9, rel=0.01)


def test_held_source_is_shaped_by_its_step():
    # a held step T has lost (2/pi)^2 of its density at 1/(2T), and all of it at 1/T
    power = noise_check.source_power(np.array([1.0, 0.5e9, 1e9]), 10e-9, 1e-9)
    assert power[0] == pytest.approx(1e-16, rel=1e-9)
    assert power[1] == pytest.approx(1e-16 * (2 / math.pi) ** 2, rel=1e-9)
    assert power[2] == pytest.approx(0.0, abs=1e-30)


def test_weighting_of_the_bypass_opening():
    fast_variance, slow_variance, tau = 4e-8, 1e-8, 60e-9
    assert noise_check.weighted(fast_variance, slow_variance, tau, -1e-9) == fast_variance
    share = math.exp(-2 * 8 * H / tau)
    assert noise_check.weighted(fast_variance, slow_variance, tau, 8 * H) == pytest.approx(
        slow_variance + share * 3e-8, rel=1e-9)
    # the two states swapped nearly give the fast state's variance
    assert noise_check.weighted(slow_variance, fast_variance, tau, 8 * H) > 3.5e-8


def test_schedule_of_the_auto_zero_cycle():
    t, traces = schedule_traces()
    freezes, switches = noise_check.schedule(t, traces["v(azb)"], traces["v(bypass)"], 0.9)
    assert len(freezes) == 40
    assert freezes[0] == pytest.approx(LEAD + 14 * H, abs=1e-11)
    assert np.allclose(freezes - switches, noise.BYPASS_TO_FREEZE, atol=1e-11)


def test_bypass_opening_an_hour_early_fails():
    t, traces = schedule_traces(bypass=(H, 4 * H))
    with pytest.raises(MeasureError, match="did not open"):
        noise_check.schedule(t, traces["v(azb)"], traces["v(bypass)"], 0.9)


def test_azb_window_of_the_wrong_length_fails():
    t, traces = schedule_traces(azb=(H, 12 * H))
    with pytest.raises(MeasureError, match="13 h"):
        noise_check.schedule(t, traces["v(azb)"], traces["v(bypass)"], 0.9)


def test_held_bypass_gives_no_switch():
    for held in ("open", "closed"):
        t, traces = schedule_traces(bypass=held)
        _, switches = noise_check.schedule(t, traces["v(azb)"], traces["v(bypass)"], 0.9)
        assert switches is None


def test_held_spread_of_a_known_sequence():
    period = 100e-9
    t = np.arange(0, 50e-6, 1e-9)
    rng = np.random.default_rng(3)
    levels = rng.normal(0.0, 2e-3, size=int(t[-1] / period) + 1)
    values = levels[(t // period).astype(int)] + 0.5
    spread = noise_check.held_spread(t, values, 50e-9 + period * np.arange(400))
    assert spread == pytest.approx(np.var(levels[:400], ddof=1), rel=1e-6)
    assert spread == pytest.approx(4e-6, rel=0.2)


def test_held_spread_past_the_run_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="every sampling instant"):
        noise_check.held_spread(t, np.zeros_like(t), 50e-9 + 100e-9 * np.arange(20))


@pytest.mark.parametrize("levels, mode, expected", [
    ((0.0, 1.0), "schedule", "schedule"), ((0.0, 0.0), "open", "slow"), ((1.0, 1.0), "closed", "fast")])
def test_ratio_of_a_run_with_known_spread(tmp_path, monkeypatch, levels, mode, expected):
    fast_variance, slow_variance, tau = write_run(tmp_path, levels)
    target = {"schedule": noise_check.weighted(fast_variance, slow_variance, tau, noise.BYPASS_TO_FREEZE),
              "slow": slow_variance, "fast": fast_variance}[expected]
    # alternating levels of +-a over n cycles have a variance of a^2 n/(n-1)
    cycles = 40
    used = cycles - noise_check.SKIPPED
    amplitude = math.sqrt(target * (used - 1) / used)
    signs = np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    bypass = {"schedule": (H, 5 * H), "open": "open", "closed": "closed"}[mode]
    traces = schedule_traces(cycles, bypass=bypass, levels=amplitude * signs)
    monkeypatch.setattr(noise_check.raw, "read", lambda path, names: traces)
    found, figures = noise_check.check(tmp_path)
    assert found == mode
    assert figures["samples"] == used
    assert figures["ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["ratio_sigma"] == pytest.approx(math.sqrt(2 / (used - 1)), rel=1e-6)
    assert ("ratio_7h" in figures) == (mode == "schedule")
    assert figures["freeze_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert figures["freeze_ratio_sigma"] == pytest.approx(0.0, abs=1e-6)


def test_run_whose_bypass_disagrees_with_its_levels_fails(tmp_path, monkeypatch):
    write_run(tmp_path, (0.0, 0.0))
    traces = schedule_traces()
    monkeypatch.setattr(noise_check.raw, "read", lambda path, names: traces)
    with pytest.raises(MeasureError, match="open schedule"):
        noise_check.check(tmp_path)


def test_paired_ratio_of_known_spreads():
    rng = np.random.default_rng(5)
    first = rng.normal(0.0, 1.0, 2000)
    ratio, sigma = noise_check.paired_ratio(0.9 * first, first)
    assert ratio == pytest.approx(0.81, rel=1e-9)
    assert sigma == pytest.approx(0.0, abs=1e-6)
    ratio, sigma = noise_check.paired_ratio(first, 2 * rng.normal(0.0, 1.0, 2000))
    assert ratio == pytest.approx(0.25, rel=0.1)
    assert sigma == pytest.approx(ratio * math.sqrt(4 / 1999), rel=0.01)
    with pytest.raises(MeasureError, match="paired"):
        noise_check.paired_ratio(first, first[:-1])


def test_garbled_transfer_fails(tmp_path):
    (tmp_path / "t.txt").write_text("1e3 2.0\n2e3 nan?\n")
    with pytest.raises(MeasureError, match="unreadable"):
        noise_check.read_transfer(tmp_path / "t.txt")
    with pytest.raises(MeasureError, match="missing"):
        noise_check.read_transfer(tmp_path / "none.txt")


def test_source_must_be_printed_once(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_check_source.txt"
    assert noise_check.read_source(path)["density"] == pytest.approx(14e-9)
    path.write_text("density = 1.4e-08\nstep_time = 1.7e-09\nbypass_low = 0\n")
    with pytest.raises(MeasureError, match="bypass_high 0 times"):
        noise_check.read_source(path)


def test_unknown_bypass_levels_fail():
    assert noise_check.mode_of(0, 1) == "schedule"
    with pytest.raises(MeasureError, match="no schedule"):
        noise_check.mode_of(1, 0)
