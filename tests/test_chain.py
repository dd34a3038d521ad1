import numpy as np
import pytest

from corspin import chain, timing
from corspin.measure import MeasureError

H = timing.HALF
VDD = 1.8
T0 = 0.5e-6


def clock(stop, pause_after=None, pause=400e-9, step=0.1e-9):
    """Bench clock whose rising edges start at T0 - 2 h; one optional pause after a falling edge."""
    t = np.arange(0.0, stop, step)
    phase = (t - (T0 - 2 * H)) / H
    if pause_after is not None:
        late = phase > pause_after
        phase = np.where(late, np.maximum(pause_after, phase - pause / H), phase)
    level = np.where((phase >= 0) & (np.floor(phase) % 2 == 0), VDD, 0.0)
    rst_n = np.where(t > T0 + H, VDD, 0.0)
    return t, level, rst_n


def test_grid_follows_clock_from_reset():
    t, clk, rst_n = clock(3e-6)
    grid = chain.grid_from_clock(t, clk, rst_n, VDD)
    edges = grid.phase_edges()
    assert edges[0] == pytest.approx(T0, abs=0.2e-9)
    assert np.diff(edges) == pytest.approx(timing.PHASE, abs=0.2e-9)


def test_grid_stretches_over_a_pause():
    # the clock rests after the falling edge at 13 h of phase 5
    t, clk, rst_n = clock(4e-6, pause_after=2 + 16 * 5 + 13 - 2 + 2)
    grid = chain.grid_from_clock(t, clk, rst_n, VDD)
    assert grid.time(16 * 5 + 14) - grid.time(16 * 5 + 13) == pytest.approx(H + 400e-9, abs=0.3e-9)
    assert grid.time(16 * 6) - grid.time(16 * 5) == pytest.approx(timing.PHASE + 400e-9, abs=0.3e-9)


def test_reset_released_twice_fails():
    t, clk, rst_n = clock(2e-6)
    rst_n = np.where((t > 1e-6) & (t < 1.1e-6), 0.0, rst_n)
    with pytest.raises(MeasureError, match="released 2 times"):
        chain.grid_from_clock(t, clk, rst_n, VDD)


def track_wave(t, grid, phases):
    track = np.zeros_like(t)
    for phase in phases:
        if 16 * phase + 14 > grid.last_index:
            break
        track[(t >= grid.time(16 * phase + 1)) & (t < grid.time(16 * phase + 14))] = VDD
    return track


def check_track_phases(phases):
    t, clk, rst_n = clock(4e-6)
    grid = chain.grid_from_clock(t, clk, rst_n, VDD)
    chain.check_track(t, track_wave(t, grid, phases), grid, grid.samples(first_pair=1), VDD)


def test_track_from_first_phi4_passes():
    check_track_phases(range(3, 17, 2))


def test_track_in_first_phi2_fails():
    # before the first phi4 neither channel has auto-zeroed
    with pytest.raises(MeasureError, match="before the first phi4"):
        check_track_phases(range(1, 17, 2))


def test_track_in_phi1_and_phi3_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        check_track_phases(range(4, 17, 2))


def test_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main(["chain", "step", "step.raw"]) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert chain.main(["chain", "nobench", "x.raw"]) == 2
