import math
import shutil
import subprocess

import numpy as np
import pytest

from corspin import measure, model, timing
from corspin.measure import MeasureError

CASES = model.ROOT / "tests" / "cases"


def exponential(tau, start=100e-9, stop=400e-9, step=0.2e-9, a=0.3, b=-0.2):
    t = np.arange(0.0, stop, step)
    v = np.where(t < start, a + b, a + b * np.exp(-(t - start) / tau))
    return t, v


@pytest.mark.parametrize("tau", [8e-9, 15e-9, 30e-9])
def test_fit_finds_known_time_constant(tau):
    t, v = exponential(tau)
    a, b, fitted = model.fit_exponential(t, v, 100e-9)
    assert fitted == pytest.approx(tau, rel=0.01)
    assert a == pytest.approx(0.3, abs=1e-4)
    assert b == pytest.approx(-0.2, abs=1e-3)


def test_fit_of_a_ramp_fails():
    t = np.arange(0.0, 400e-9, 0.2e-9)
    with pytest.raises(MeasureError, match="does not converge|no exponential"):
        model.fit_exponential(t, 1e6 * t, 100e-9)


def test_fit_of_a_ringing_step_fails():
    t, v = exponential(15e-9)
    ringing = v + 0.1 * np.sin(2 * np.pi * 20e6 * t) * (t > 100e-9)
    with pytest.raises(MeasureError, match="no exponential"):
        model.fit_exponential(t, ringing, 100e-9)


def tone(count, amplitude=1.0, sigma=0.0, harmonic=0.0, rate=2e6, frequency=100e3, seed=3):
    n = np.arange(count)
    phase = 2 * np.pi * frequency / rate * n + 0.4
    generator = np.random.default_rng(seed)
    return amplitude * np.sin(phase) + harmonic * np.sin(3 * phase) + sigma * generator.standard_normal(count)


@pytest.mark.parametrize("count", [4000, 4096])
def test_sndr_of_sine_in_white_noise(count):
    sigma = 1e-3
    expected = 10 * math.log10(0.5 / sigma ** 2)
    assert model.sndr_db(tone(count, sigma=sigma), 2e6, 100e3, 1e6) == pytest.approx(expected, abs=0.4)


def test_sndr_counts_harmonics():
    # a third harmonic 40 dB down and no noise
    assert model.sndr_db(tone(4000, harmonic=0.01), 2e6, 100e3, 1e6) == pytest.approx(40.0, abs=0.1)


def test_sndr_counts_only_the_band():
    # white noise over the whole Nyquist band, counted up to half of it
    whole = model.sndr_db(tone(4000, sigma=1e-3), 2e6, 100e3, 1e6)
    half = model.sndr_db(tone(4000, sigma=1e-3), 2e6, 100e3, 0.5e6)
    assert half - whole == pytest.approx(10 * math.log10(2), abs=0.4)


def test_sndr_of_garbled_samples_fails():
    samples = tone(4000, sigma=1e-3)
    samples[10] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        model.sndr_db(samples, 2e6, 100e3, 1e6)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.read_columns(tmp_path / "dda_step.txt", 2)


def test_garbled_wrdata_file_fails(tmp_path):
    (tmp_path / "dda_step.txt").write_text(" 0.0 1.0\n 1e-9 nan?\n")
    with pytest.raises(MeasureError, match="unreadable"):
        model.read_columns(tmp_path / "dda_step.txt", 2)


def test_printed_value_read_once(tmp_path):
    (tmp_path / "dda_supply.txt").write_text("coupling_100k = 2.5e-05\ncoupling_32m = 3.1e-03\n")
    values = model.read_printed(tmp_path / "dda_supply.txt", ["coupling_100k", "coupling_32m"])
    assert values == {"coupling_100k": 2.5e-05, "coupling_32m": 3.1e-03}


def test_printed_value_missing_fails(tmp_path):
    (tmp_path / "dda_supply.txt").write_text("coupling_100k = 2.5e-05\n")
    with pytest.raises(MeasureError, match="coupling_32m 0 times"):
        model.read_printed(tmp_path / "dda_supply.txt", ["coupling_100k", "coupling_32m"])


def test_garbled_model_output_fails(tmp_path):
    (tmp_path / "run.txt").write_text("vh 0.0 0.01\nvh 15.625 0.01\nhold 1550.0 -0.8x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        model.read_model_run(tmp_path / "run.txt")


def test_parameter_out_of_range_fails():
    parameters = {name: low for name, (low, high) in model.RANGES.items()}
    parameters["dda_tau"] = 2e-7
    with pytest.raises(MeasureError, match="dda_tau .* physical range"):
        model.check_ranges(parameters)


def test_capacitors_read_from_a_cell():
    netlist = CASES / "model_cells.spice"
    assert model.capacitors(netlist, "sampler", "inp", "bp") == ["sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7"] * 2
    assert model.capacitors(netlist, "summer_net", "sp", "fp") == ["sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7"]
    with pytest.raises(MeasureError, match="no capacitor"):
        model.capacitors(netlist, "summer_net", "sp", "vcm")


def write_run(path, holds, level=0.8):
    """A model output whose held samples follow the step stimulus at gain level / 20 mV."""
    grid = timing.Grid.regular(4e-6, phi1_start=model.T0)
    lines = []
    for k in range(0, grid.last_index + 1):
        vh = 20e-3 if (k // 16) % 4 < 2 else -20e-3
        lines.append(f"vh {grid.time(k) * 1e9:.6f} {vh:.12e}")
    for sample in grid.samples(first_pair=1)[:holds]:
        vh = 20e-3 if int((sample.hold - model.T0) // timing.PHASE) % 4 < 2 else -20e-3
        lines.append(f"hold {sample.hold * 1e9:.6f} {vh / 20e-3 * level:.12e}")
    path.write_text("\n".join(lines) + "\n")


def test_gain_of_a_written_run(tmp_path):
    write_run(tmp_path / "run.txt", holds=5)
    _, values, references = model.held_samples(tmp_path / "run.txt", *model.GAIN_PAIRS)
    assert model.gain_of(values, references) == pytest.approx(40.0, rel=1e-9)


def test_run_missing_a_hold_fails(tmp_path):
    write_run(tmp_path / "run.txt", holds=2)
    with pytest.raises(MeasureError, match="0 times"):
        model.held_samples(tmp_path / "run.txt", *model.GAIN_PAIRS)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    vvp, _ = model.compile_model(folder)
    return folder, vvp


def tone_run(folder, vvp, name, seed, cycles=40):
    arguments = [f"+seed={seed}", "+stimulus=tone", f"+cycles={cycles}", f"+out={name}"]
    subprocess.run(["vvp", "-N", str(vvp), *arguments], cwd=folder, check=True, capture_output=True)
    return (folder / name).read_text()


def test_one_seed_repeats_exactly(compiled):
    folder, vvp = compiled
    first = tone_run(folder, vvp, "first.txt", seed=7)
    second = tone_run(folder, vvp, "second.txt", seed=7)
    other = tone_run(folder, vvp, "other.txt", seed=8)
    assert "hold" in first
    assert first == second
    assert first != other


def test_model_gain_follows_its_parameters(compiled):
    folder, vvp = compiled
    gain, _ = model.model_step(folder, vvp, [], name="design.txt")
    assert gain == pytest.approx(40.0, rel=1e-3)
    gain, _ = model.model_step(folder, vvp, ["+dda_gain=9"], name="short.txt")
    assert gain == pytest.approx(36.0, rel=1e-3)


def test_model_cancels_plate_offset(compiled):
    folder, vvp = compiled
    quiet = ["+noise=0", "+amplitude=0"]
    for offset in ("5e-3", "-5e-3"):
        model.run(["vvp", "-N", str(vvp), *quiet, f"+plate_offset={offset}", "+cycles=3", "+out=zero.txt"],
                  folder, "zero.log")
        _, values, _ = model.held_samples(folder / "zero.txt", 2)
        assert np.max(np.abs(values)) < 1e-6


def test_slow_dda_loses_gain(compiled):
    # A DDA seven times slower is unsettled at the hold and in auto-zero. The auto-zero
    # residue has the sign of the phase before, which makes up part of the loss, and a
    # slower azb path leaves more of it.
    folder, vvp = compiled
    gain, _ = model.model_step(folder, vvp, ["+dda_tau=100e-9"], name="slow.txt")
    assert 37.5 < gain < 39.9
    slower_azb, _ = model.model_step(folder, vvp, ["+dda_tau=100e-9", "+azb_ohm=44e3"], name="slower.txt")
    assert slower_azb > gain + 0.5


def write_rows(path, *columns):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns)))


def dda_run(folder, gain=10.0, tau=15e-9, offset=1e-3, split=2.5e6):
    """Files of a DDA block run with a known closed-loop gain, time constant, offset and supply coupling."""
    t = np.arange(0.0, model.DDA_STEP_END, 0.1e-9)
    rest = gain * offset
    up = rest + gain * model.DDA_STEP * (1 - np.exp(-(t - model.DDA_STEP_UP) / tau))
    down = rest - gain * model.DDA_STEP + 2 * gain * model.DDA_STEP * np.exp(-(t - model.DDA_STEP_DOWN) / tau)
    v = np.where(t < model.DDA_STEP_UP, rest, np.where(t < model.DDA_STEP_DOWN, up, down))
    write_rows(folder / "dda_step.txt", t, v)
    low, high = gain * 1e-5, gain * 3e-4
    (folder / "dda_supply.txt").write_text(f"coupling_100k = {low:.6e}\ncoupling_32m = {high:.6e}\n")
    frequency = np.geomspace(model.SUPPLY_LOW, model.SUPPLY_HIGH, 51)
    write_rows(folder / "dda_supply_sweep.txt", frequency, model.split_coupling(frequency, low, high, split))


def test_dda_figures_of_a_known_run(tmp_path):
    dda_run(tmp_path)
    figures = model.dda_figures(tmp_path)
    assert figures["dda_gain"] == pytest.approx(10.0, rel=1e-3)
    assert figures["dda_tau"] == pytest.approx(15e-9, rel=0.02)
    assert figures["dda_offset"] == pytest.approx(1e-3, rel=1e-3)
    assert figures["dda_supply_100k"] == pytest.approx(1e-5, rel=1e-3)
    assert figures["dda_supply_32m"] == pytest.approx(3e-4, rel=1e-3)
    assert figures["supply_split"] == pytest.approx(2.5e6, rel=0.01)


@pytest.mark.parametrize("split", [300e3, 1.8e6, 12e6])
def test_supply_split_found(split):
    frequency = np.geomspace(model.SUPPLY_LOW, model.SUPPLY_HIGH, 51)
    coupling = model.split_coupling(frequency, 2e-5, 3e-3, split)
    assert model.fit_supply_split(frequency, coupling, 2e-5, 3e-3) == pytest.approx(split, rel=0.01)


def test_supply_sweep_outside_its_figures_fails():
    frequency = np.geomspace(1e9, 1e10, 11)
    with pytest.raises(MeasureError, match="too few points"):
        model.fit_supply_split(frequency, np.full_like(frequency, 1e-4), 2e-5, 3e-3)


def test_zero_supply_coupling_fails():
    frequency = np.geomspace(model.SUPPLY_LOW, model.SUPPLY_HIGH, 51)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_supply_split(frequency, np.zeros_like(frequency), 2e-5, 3e-3)


def test_dda_figures_of_a_slower_dda(tmp_path):
    dda_run(tmp_path, gain=9.0, tau=30e-9)
    figures = model.dda_figures(tmp_path)
    assert figures["dda_gain"] == pytest.approx(9.0, rel=1e-3)
    assert figures["dda_tau"] == pytest.approx(30e-9, rel=0.02)


@pytest.mark.parametrize("tau", [10e-9, 21e-9, 40e-9])
def test_azb_path_from_its_step(tmp_path, tau):
    t = np.arange(0.0, model.SUMMER_STEP_END, 0.1e-9)
    v = np.where(t < model.AZB_STEP_AT, 0.0, 0.095 * np.exp(-(t - model.AZB_STEP_AT) / tau))
    write_rows(tmp_path / "azb_step.txt", t, v)
    assert model.azb_ohm(tmp_path, 1.1e-12) == pytest.approx(tau / 1.1e-12, rel=0.02)


def test_missing_azb_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.azb_ohm(tmp_path, 1e-12)


def test_noise_figures_need_the_cap_factor(tmp_path):
    with pytest.raises(MeasureError, match="cap_factor"):
        model.noise_figures(tmp_path, 27.0)


def summer_run(folder, gain, tau, caps="cs_f = 1.0e-12\ncf_f = 5.0e-13\ncaz_f = 2.0e-12\n"):
    t = np.arange(0.0, model.SUMMER_STEP_END, 0.1e-9)
    v = np.where(t < model.SUMMER_STEP_AT, 0.01,
                 0.01 + gain * model.SUMMER_STEP * (1 - np.exp(-(t - model.SUMMER_STEP_AT) / tau)))
    write_rows(folder / "summer_step.txt", t, v)
    (folder / "summer_caps.txt").write_text(caps)


def test_summer_figures_of_a_known_run(tmp_path):
    summer_run(tmp_path, 2.0, 12e-9)
    figures = model.summer_figures(tmp_path)
    assert figures["summer_gain"] == pytest.approx(2.0, rel=1e-3)
    assert figures["summer_tau"] == pytest.approx(12e-9, rel=0.02)
    assert (figures["cs"], figures["cf"], figures["caz"]) == (1e-12, 5e-13, 2e-12)


def test_summer_figures_of_a_slower_summer(tmp_path):
    summer_run(tmp_path, 1.8, 25e-9)
    figures = model.summer_figures(tmp_path)
    assert figures["summer_gain"] == pytest.approx(1.8, rel=2e-3)
    assert figures["summer_tau"] == pytest.approx(25e-9, rel=0.02)


def test_summer_without_its_capacitors_fails(tmp_path):
    summer_run(tmp_path, 2.0, 12e-9, caps="cs_f = 1.0e-12\ncf_f = 5.0e-13\n")
    with pytest.raises(MeasureError, match="caz_f 0 times"):
        model.summer_figures(tmp_path)


@pytest.mark.parametrize("held", [0.5e-3, 2e-3])
def test_model_noise_is_its_held_figure(compiled, held):
    folder, vvp = compiled
    model.run(["vvp", "-N", str(vvp), "+amplitude=0", "+stimulus=tone", "+cycles=1002", f"+held_noise={held}",
               "+out=quiet.txt"], folder, "quiet.log")
    _, values, _ = model.held_samples(folder / "quiet.txt", 2)
    assert np.std(values) == pytest.approx(held, rel=0.05)


def test_noise_off_holds_no_noise(compiled):
    folder, vvp = compiled
    model.run(["vvp", "-N", str(vvp), "+noise=0", "+amplitude=0", "+stimulus=tone", "+cycles=22",
               "+out=silent.txt"], folder, "silent.log")
    _, values, _ = model.held_samples(folder / "silent.txt", 2)
    assert np.std(values) < 1e-9


def test_inverted_summer_fails_its_range(tmp_path):
    summer_run(tmp_path, -2.0, 12e-9)
    figures = model.summer_figures(tmp_path)
    parameters = {name: low for name, (low, high) in model.RANGES.items()}
    parameters.update(figures)
    with pytest.raises(MeasureError, match="summer_gain"):
        model.check_ranges(parameters)


def test_supply_sine_passes_auto_zero_as_a_difference(compiled):
    # A 100 kHz supply sine reaches a held sample as the difference between each channel's
    # sense sample and its auto-zero sample, 17 h and 16 h before it.
    folder, vvp = compiled
    coupling, ripple, frequency = 0.01, 0.1, 100e3
    arguments = ["+noise=0", "+amplitude=0", "+stimulus=tone", "+cycles=42", f"+ripple={ripple}",
                 f"+dda_supply_100k={coupling}", "+out=ripple.txt"]
    model.run(["vvp", "-N", str(vvp), *arguments], folder, "ripple.log")
    instants, values, _ = model.held_samples(folder / "ripple.txt", 2)
    w = 2 * np.pi * frequency * timing.HALF
    difference = abs(np.exp(-1j * w * 15) - np.exp(-1j * w * 32) + 1 - np.exp(-1j * w * 16))
    expected = 40 / 2 * coupling * ripple * difference
    assert measure.tone_amplitude(instants, values, frequency) == pytest.approx(expected, rel=0.1)


def ripple_offset(folder, vvp, coupling, steps, delay=3.9):
    arguments = ["+noise=0", "+amplitude=0", "+stimulus=tone", "+cycles=6", "+ripple=25e-3",
                 "+ripple_frequency=32e6", f"+ripple_steps={steps}", f"+ripple_delay={delay}",
                 f"+dda_supply_32m={coupling}", "+out=fast_ripple.txt"]
    model.run(["vvp", "-N", str(vvp), *arguments], folder, "fast_ripple.log")
    _, values, _ = model.held_samples(folder / "fast_ripple.txt", 2)
    return float(np.mean(values))


def test_fast_ripple_reaches_a_held_sample_off_the_grid(compiled):
    # On the half-period grid a 32 MHz sine is zero at every step; sampled eight
    # times a half period it reaches the held output in proportion to its coupling.
    folder, vvp = compiled
    quiet = ripple_offset(folder, vvp, 0.0, 8)
    on_grid = ripple_offset(folder, vvp, 0.01, 1, delay=0.0)
    single = ripple_offset(folder, vvp, 0.01, 8) - quiet
    double = ripple_offset(folder, vvp, 0.02, 8) - quiet
    assert abs(on_grid - quiet) < 1e-9
    assert abs(single) > 1e-5
    assert double == pytest.approx(2 * single, rel=0.01)


def test_model_psrr_of_a_known_coupling(compiled):
    # input-referred, the held tone is the coupling times the difference of each channel's
    # sense and auto-zero samples, as in the test above
    folder, vvp = compiled
    coupling = 1e-3
    psrr, _ = model.model_psrr(folder, vvp, [f"+dda_supply_100k={coupling}"])
    w = 2 * np.pi * model.PSRR_FREQUENCY * timing.HALF
    difference = abs(np.exp(-1j * w * 15) - np.exp(-1j * w * 32) + 1 - np.exp(-1j * w * 16))
    assert psrr == pytest.approx(-20 * math.log10(coupling * difference / 2), abs=0.9)


def test_noise_block_run_is_the_noise_bench():
    deck = model.noise_deck("/run/header.spice", "/run/cells.spice").splitlines()
    bench = (model.ROOT / "benches" / "noise.sp").read_text().splitlines()
    assert deck[0] == bench[0]
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("$ROOT" in line for line in deck)
    # KLU breaks .noise
    assert not any(line.lower().startswith(".option") and "klu" in line.lower() for line in deck)


def test_transient_decks_use_klu():
    caps = {"cs": ["c w=1 l=1"], "cf": ["c w=1 l=1"], "caz": ["c w=1 l=1"]}
    for deck in (model.dda_deck("h", "n"), model.summer_deck("h", "n", caps), model.chain_deck("h", "n")):
        assert any(line.split()[:2] == [".option", "klu"] for line in deck.splitlines())
    assert ".option klu xtrtol=7" in model.chain_deck("h", "n").splitlines()
