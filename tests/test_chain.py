import numpy as np
import pytest

from corspin import chain, timing
from corspin.measure import MeasureError

H = timing.HALF
VDD = 1.8
T0 = 0.5e-6


def clock(stop, pause_after=None, pause=400e-9, step=0.1e-9):
    """Bench clock whose rising edges start at T0 - 2 h; the clock rests after each listed falling edge.

    pause_after counts half periods from T0 - 2 h, before any pause; one number or a list.
    """
    t = np.arange(0.0, stop, step)
    phase = (t - (T0 - 2 * H)) / H
    if pause_after is not None:
        for after in np.atleast_1d(pause_after):
            late = phase > after
            phase = np.where(late, np.maximum(after, phase - pause / H), phase)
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


def pair_wave(t, grid, values, other):
    """Output that holds values[p] over phase pair p's second phase, and other in every pair not listed."""
    vout = np.full_like(t, 40 * other)
    pair = 0
    while 16 * (2 * pair + 1) + 15 <= grid.last_index:
        window = (t >= grid.time(16 * (2 * pair + 1))) & (t < grid.time(16 * (2 * pair + 1) + 15))
        vout[window] = 40 * values.get(pair, other)
        pair += 1
    return vout


# the deck stops at the end of pair 7, t0 + 256 h
RIPPLE_PAIR_STOP = T0 + 256 * H


def ripple_run(stop, error_d0, error_dh, swap=True, amplitude=25e-3):
    """Zero-field chain outputs around a 32 MHz supply square whose delay grows by h at phase 10.

    Power-up pairs 0 to 2 and pair 5, whose channel A auto-zeroed before the swap, read far off.
    """
    t, clk, rst_n = clock(stop)
    grid = chain.grid_from_clock(t, clk, rst_n, VDD)
    swap_at = grid.time(16 * 10) + 3e-9
    since = (t - grid.time(0) - 3e-9) / H + (swap & (t >= swap_at))
    ripple = np.where(np.floor(since) % 2 == 0, amplitude, -amplitude)
    values = {3: error_d0 - 10e-6, 4: error_d0 + 10e-6, 6: error_dh + 5e-6, 7: error_dh - 5e-6}
    vout = pair_wave(t, grid, values, other=900e-6)
    traces = {"v(clk)": clk, "v(vbench)": VDD + ripple, "v(track)": track_wave(t, grid, range(3, 48, 2))}
    return t, traces, grid, vout


def test_ripple_pair_takes_the_worse_delay_in_both_orders():
    for first, second in ((30e-6, -120e-6), (-120e-6, 30e-6)):
        t, traces, grid, vout = ripple_run(RIPPLE_PAIR_STOP, first, second)
        errors = chain.ripple_pair_errors(t, traces, VDD, grid, vout)
        assert errors["error_d0_uv"] == pytest.approx(abs(first) * 1e6, rel=1e-6)
        assert errors["error_dh_uv"] == pytest.approx(abs(second) * 1e6, rel=1e-6)
        assert errors["error_uv"] == pytest.approx(120.0, rel=1e-6)


def test_ripple_pair_without_the_swap_fails():
    t, traces, grid, vout = ripple_run(RIPPLE_PAIR_STOP, 10e-6, 10e-6, swap=False)
    with pytest.raises(MeasureError, match="does not move"):
        chain.ripple_pair_errors(t, traces, VDD, grid, vout)


def test_ripple_pair_without_ripple_fails():
    t, traces, grid, vout = ripple_run(RIPPLE_PAIR_STOP, 10e-6, 10e-6, amplitude=0.0)
    with pytest.raises(MeasureError, match="rising edges"):
        chain.ripple_pair_errors(t, traces, VDD, grid, vout)


def test_ripple_pair_cut_short_fails():
    t, traces, grid, vout = ripple_run(RIPPLE_PAIR_STOP - 0.1e-6, 10e-6, 10e-6)
    with pytest.raises(MeasureError, match="ends before"):
        chain.ripple_pair_errors(t, traces, VDD, grid, vout)


def sweep_run(errors, delay_step=H / 4, stop=T0 + 832 * H):
    """Zero-field outputs around a supply square whose delay grows by delay_step every three pairs.

    Delay k reads errors[k] on pairs 3 + 3k and 4 + 3k; power-up and the pair after each swap read far off.
    """
    t, clk, rst_n = clock(stop, step=0.05e-9)
    grid = chain.grid_from_clock(t, clk, rst_n, VDD)
    segment = np.clip((t - grid.time(0) - 4 * timing.PHASE) // (6 * timing.PHASE), 0, len(errors) - 1)
    since = (t - (T0 - 2 * H) - segment * delay_step) / H
    ripple = np.where(np.floor(since) % 2 == 0, 25e-3, -25e-3)
    values = {}
    for k, error in enumerate(errors):
        values[3 + 3 * k] = error - 4e-6
        values[4 + 3 * k] = error + 4e-6
    vout = pair_wave(t, grid, values, other=-700e-6)
    traces = {"v(clk)": clk, "v(vbench)": VDD + ripple, "v(track)": track_wave(t, grid, range(3, 140, 2))}
    return t, traces, grid, vout


def test_ripple_sweep_reads_each_delay():
    errors = [10e-6, -20e-6, 30e-6, -150e-6, 40e-6, 5e-6, -60e-6, 70e-6]
    t, traces, grid, vout = sweep_run(errors)
    figures = chain.ripple_sweep_errors(t, traces, VDD, grid, vout)
    for step, error in enumerate(errors):
        assert figures[f"error_delay{step}_uv"] == pytest.approx(abs(error) * 1e6, rel=1e-6)
    assert figures["error_uv"] == pytest.approx(150.0, rel=1e-6)
    assert figures["worst_delay_ns"] == pytest.approx(3 * H / 4 * 1e9)


def test_ripple_sweep_worst_at_either_end():
    for worst in (0, 7):
        errors = [20e-6] * 8
        errors[worst] = -90e-6
        t, traces, grid, vout = sweep_run(errors)
        figures = chain.ripple_sweep_errors(t, traces, VDD, grid, vout)
        assert figures["error_uv"] == pytest.approx(90.0, rel=1e-6)
        assert figures["worst_delay_ns"] == pytest.approx(worst * H / 4 * 1e9)


def test_ripple_sweep_with_wrong_steps_fails():
    t, traces, grid, vout = sweep_run([10e-6] * 8, delay_step=H / 2)
    with pytest.raises(MeasureError, match="after the first"):
        chain.ripple_sweep_errors(t, traces, VDD, grid, vout)


def test_ripple_sweep_cut_short_fails():
    t, traces, grid, vout = sweep_run([10e-6] * 8, stop=T0 + 832 * H - 0.1e-6)
    with pytest.raises((MeasureError, timing.TimingError)):
        chain.ripple_sweep_errors(t, traces, VDD, grid, vout)


def plate_wave(t, grid):
    """+20 mV in phi1 and phi2, -20 mV in phi3 and phi4, on the run's own phase edges."""
    vh = np.full_like(t, -20e-3)
    phase = 0
    while 16 * phase <= grid.last_index:
        vh[t >= grid.time(16 * phase)] = 20e-3 if phase % 4 < 2 else -20e-3
        phase += 1
    return vh


def fake_raw(monkeypatch, t, traces):
    def read(path, names):
        missing = [name for name in names if name not in traces]
        if missing:
            raise MeasureError(f"raw file {path} has no trace {missing[0]}")
        return t, {name: traces[name] for name in names}
    monkeypatch.setattr(chain.raw, "read", read)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def step_run(monkeypatch, stop=6.2e-6):
    """Ideal step run: pairs 3 and 4 read 40*VH, every other pair 8 mV high, pauses from phase 12."""
    t, clk, rst_n = clock(stop, pause_after=[16 * phase + 15 for phase in range(12, 16)], step=0.1e-9)
    grid = chain.grid_from_clock(t, clk, rst_n, VDD)
    vh = plate_wave(t, grid)
    error = np.full_like(t, 8e-3)
    for pair in (3, 4):
        error[(t >= grid.time(32 * pair)) & (t < grid.time(32 * pair + 32))] = 0.0
    error[t >= grid.time(16 * 12)] = 0.0
    vout = 40 * vh + error
    idd = np.where((t >= grid.time(16 * 6)) & (t < grid.time(16 * 10)), 1.3e-3, 2.0e-3)
    traces = {"v(clk)": clk, "v(rst_n)": rst_n, "v(vh)": vh, "v(outp)": VDD / 2 + vout / 2,
              "v(outn)": VDD / 2 - vout / 2, "v(adcp)": np.zeros_like(t), "v(adcn)": np.zeros_like(t),
              "v(track)": track_wave(t, grid, range(3, 16, 2)), "i(vmeas)": -idd}
    for gate, wave in enumerate(bias_waves(t, grid)):
        traces[f"v(xchain.xfe.b{gate + 1})"] = wave
    fake_raw(monkeypatch, t, traces)


def test_step_reads_the_settled_pairs(monkeypatch):
    # pairs 2 and 5, which the bench once read, are 8 mV high here: 1 % of full scale
    step_run(monkeypatch)
    figures = chain.BENCHES["step"]("step.raw")
    assert figures["gain"] == pytest.approx(40.0, rel=1e-4)
    assert figures["error_pct"] < 0.01
    assert figures["settle_mv"] < 0.01
    assert figures["idd_ma"] == pytest.approx(1.3, rel=1e-3)


def test_step_cut_before_the_pauses_fail(monkeypatch):
    step_run(monkeypatch, stop=5.0e-6)
    with pytest.raises((MeasureError, timing.TimingError)):
        chain.BENCHES["step"]("step.raw")


def zero_field_run(monkeypatch, stop, values, other=400e-6):
    t, clk, rst_n = clock(stop)
    grid = chain.grid_from_clock(t, clk, rst_n, VDD)
    vout = pair_wave(t, grid, values, other)
    zero = np.zeros_like(t)
    traces = {"v(clk)": clk, "v(rst_n)": rst_n, "v(vh)": zero, "v(outp)": VDD / 2 + vout / 2,
              "v(outn)": VDD / 2 - vout / 2, "v(adcp)": zero, "v(adcn)": zero,
              "v(track)": track_wave(t, grid, range(3, 40, 2))}
    fake_raw(monkeypatch, t, traces)


def test_offset_is_the_mean_of_pairs_3_and_4(monkeypatch):
    # power-up pairs and the pairs after 4 read 400 uV
    for first, second in ((30e-6, 50e-6), (-50e-6, -30e-6)):
        zero_field_run(monkeypatch, 4.0e-6, {3: first, 4: second})
        assert chain.BENCHES["offset"]("offset.raw") == {"residual_uv": pytest.approx(40.0, rel=1e-6)}


def test_offset_run_cut_before_pair_4_fails(monkeypatch):
    zero_field_run(monkeypatch, 2.9e-6, {3: 30e-6, 4: 50e-6})
    with pytest.raises(MeasureError, match="ends before phase pair 4"):
        chain.BENCHES["offset"]("offset.raw")


def bias_waves(t, grid, length=16, order=(0, 1, 2, 3)):
    """b1..b4 high from each phase edge for length half periods, gate order[phase % 4] in each phase."""
    waves = [np.zeros_like(t) for _ in range(4)]
    for phase in range(grid.last_index // 16):
        start = grid.time(16 * phase)
        stop = grid.time(min(16 * phase + length, grid.last_index))
        waves[order[phase % 4]][(t >= start + 1e-9) & (t < stop + 1e-9)] = VDD
    return waves


def check_bias(**kwargs):
    t, clk, rst_n = clock(4e-6)
    grid = chain.grid_from_clock(t, clk, rst_n, VDD)
    chain.check_bias_phases(t, bias_waves(t, grid, **kwargs), grid, 4, 11, VDD)


def test_bias_gates_of_16_h_in_order_pass():
    check_bias()


def test_bias_gates_of_8_h_fail():
    # the sequencer clocked twice per edge through an X
    with pytest.raises(MeasureError, match="16 h"):
        check_bias(length=8)


def test_bias_gates_out_of_order_fail():
    with pytest.raises(MeasureError, match="b2"):
        check_bias(order=(0, 2, 1, 3))


def test_track_in_every_phase_fails():
    # a converter would also sample in phi1 and phi3, where only channel A's charge is present
    with pytest.raises(MeasureError, match="away from every hold"):
        check_track_phases(range(3, 17))


def test_psrr_tone_defaults_to_100_khz(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FTONE", raising=False)
    monkeypatch.delenv("SIGNOFF_ftone", raising=False)
    assert chain.tone_frequency() == 100e3


def test_psrr_tone_follows_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FTONE", "400000.0")
    assert chain.tone_frequency() == 400e3


def test_garbled_psrr_tone_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FTONE", "fast")
    with pytest.raises(MeasureError, match="not a frequency"):
        chain.tone_frequency()
