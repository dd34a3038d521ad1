import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from corspin import noise, raw
from corspin.measure import MeasureError

KT = noise.BOLTZMANN * 300.0


def write_spectrum(path, frequency, first, second):
    rows = [f"{f:.8e} {a:.8e} {f:.8e} {b:.8e}" for f, a, b in zip(frequency, first, second)]
    path.write_text("\n".join(rows) + "\n")


def rc_spectrum(r=10e3, c=1e-12):
    frequency = np.logspace(1, 12, 2201)
    corner = 1 / (2 * math.pi * r * c)
    transfer = 1 / np.sqrt(1 + (frequency / corner) ** 2)
    return frequency, np.sqrt(4 * KT * r) * transfer, transfer, corner


def test_rc_integrates_to_kt_over_c(tmp_path):
    frequency, density, transfer, corner = rc_spectrum()
    write_spectrum(tmp_path / "rc.txt", frequency, density, np.ones_like(density))
    f, out, _ = noise.read_spectrum(tmp_path / "rc.txt")
    assert noise.integrate(f, out) == pytest.approx(KT / 1e-12, rel=0.01)


def test_one_pole_bandwidth_is_pi_over_two_corner():
    frequency, _, transfer, corner = rc_spectrum()
    assert noise.bandwidth_power(frequency, transfer, np.ones_like(transfer)) == pytest.approx(
        math.pi / 2 * corner, rel=0.01)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.read_spectrum(tmp_path / "none.txt")


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("1e3 2e-9 1e3 2e-9\n2e3 nan? 2e3 1e-9\n")
    with pytest.raises(MeasureError, match="unreadable"):
        noise.read_spectrum(tmp_path / "bad.txt")


def test_mismatched_axes_fail(tmp_path):
    (tmp_path / "axes.txt").write_text("1e3 2e-9 1e3 2e-9\n2e3 2e-9 3e3 1e-9\n")
    with pytest.raises(MeasureError, match="frequency axis"):
        noise.read_spectrum(tmp_path / "axes.txt")


@pytest.fixture
def divider_raw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (Path(__file__).parent / "cases" / "divider_noise.sp").read_text()
    raw = tmp_path / "divider.raw"
    (tmp_path / "divider.sp").write_text(deck.replace("$rawfile", str(raw)))
    subprocess.run(["ngspice", "-b", "divider.sp"], check=True, capture_output=True, cwd=tmp_path)
    return raw


def test_contributions_split_a_divider_by_block(divider_raw):
    # each resistor's noise reaches the tap through the other: 3 to 1 for 1k over 3k
    shares, whole = noise.contributions(divider_raw)
    assert set(shares) == {"plate", "summer"}
    assert shares["plate"] / whole == pytest.approx(0.75, rel=0.01)
    assert shares["summer"] / whole == pytest.approx(0.25, rel=0.01)


def test_components_are_not_counted_twice():
    names = ["onoise_spectrum", "onoise.m.xchb.xamp.xdda.x0.msky130_fd_pr__pfet_01v8",
             "onoise.m.xchb.xamp.xdda.x0.msky130_fd_pr__pfet_01v8.id",
             "onoise_r.xplate.r12", "onoise_r.xplate.r12_thermal", "onoise.m.xsp.xmn1.mx"]
    assert noise.device_groups(names) == {
        "onoise.m.xchb.xamp.xdda.x0.msky130_fd_pr__pfet_01v8": "dda",
        "onoise_r.xplate.r12": "plate",
        "onoise.m.xsp.xmn1.mx": "switches",
    }


def test_unknown_instance_fails():
    with pytest.raises(MeasureError, match="no budget group"):
        noise.device_groups(["onoise_r.xmystery.r1"])


def test_missing_contributions_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.contributions(tmp_path / "none.raw")


@pytest.fixture(scope="module")
def storage_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("storage")
    deck = (Path(__file__).parent / "cases" / "storage_gain.sp").read_text()
    raw_path = folder / "storage.raw"
    for name, value in (("$cs", noise.CS), ("$cf", noise.CF), ("$caz", 2e-12), ("$rawfile", str(raw_path))):
        deck = deck.replace(name, f"{value:g}" if isinstance(value, float) else value)
    (folder / "storage.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "storage.sp"], check=True, capture_output=True, cwd=folder)
    vectors = raw.read_real(raw_path)
    return vectors["time"], vectors["v(out)"]


def test_storage_error_grows_one_three_five(storage_run):
    # 1 mV on Caz after store, then channel A joins at 100 ns and channel B at 200 ns
    time, out = storage_run
    held = [np.interp(instant, time, out) / 1e-3 for instant in (40e-9, 90e-9, 190e-9, 290e-9)]
    assert held == pytest.approx([0.0, 1.0, 3.0, 5.0], abs=0.01)
    assert held[3] == pytest.approx(noise.storage_gain(noise.CS, noise.CF), rel=0.002)


def test_charge_on_cf_reaches_the_output_once_with_the_other_sign(storage_run):
    time, out = storage_run
    assert (np.interp(390e-9, time, out) - np.interp(290e-9, time, out)) / 1e-3 == pytest.approx(-1.0, abs=0.01)


def test_storage_gain_of_the_bench_is_checked(tmp_path):
    (tmp_path / "storage_gain.txt").write_text("storage_gain = 5.000000e+00\n")
    assert noise.check_storage_gain(tmp_path / "storage_gain.txt") == 5.0
    (tmp_path / "storage_gain.txt").write_text("storage_gain = 3.000000e+00\n")
    with pytest.raises(MeasureError, match="network by 5"):
        noise.check_storage_gain(tmp_path / "storage_gain.txt")
    with pytest.raises(MeasureError, match="0 times"):
        noise.check_storage_gain(tmp_path / "none.txt")


def flat_flicker(level=2e-8, transfer=2.0):
    frequency = np.logspace(4, 9, 101)
    sense = {("onoise", "m", "x0", "m0", "1overf"): np.full_like(frequency, level)}
    autozero = {("onoise", "m", "x0", "m0", "1overf"): np.full_like(frequency, level / transfer)}
    return frequency, sense, autozero


def test_flicker_sampled_at_once_cancels():
    frequency, sense, autozero = flat_flicker()
    independent, weighted = noise.correlated_flicker(frequency, sense, autozero, 2.0, 1e-15)
    assert independent == pytest.approx(2 * 4e-16 * (1e9 - 1e4), rel=1e-6)
    assert abs(weighted) < 1e-4 * independent


def test_flicker_weighting_of_a_white_band():
    # equal white densities s: the pair gives 2 s^2 (band - sin(2 pi f dt) / (2 pi dt)) over the band
    frequency = np.linspace(0.0, 1e6, 401)[1:]
    s = 1e-8
    sense = {("onoise_r", "x1", "rbody_1overf"): np.full_like(frequency, s)}
    autozero = {("onoise_r", "x1", "rbody_1overf"): np.full_like(frequency, s)}
    dt = 265e-9
    low, high = frequency[0], frequency[-1]
    expected = 2 * s ** 2 * ((high - low) - (np.sin(2 * np.pi * high * dt) - np.sin(2 * np.pi * low * dt))
                             / (2 * np.pi * dt))
    _, weighted = noise.correlated_flicker(frequency, sense, autozero, 1.0, dt)
    assert weighted == pytest.approx(expected, rel=0.01)


def test_flicker_of_unpaired_devices_fails():
    frequency, sense, autozero = flat_flicker()
    with pytest.raises(MeasureError, match="different sets"):
        noise.correlated_flicker(frequency, sense, {}, 2.0, 265e-9)


def test_flicker_spectra_keep_one_dda():
    vectors = {
        "onoise.m.xchb.xamp.xdda.x0.msky130_fd_pr__pfet_01v8.1overf": np.ones(3),
        "onoise.m.xchb.xamp.xdda.x0.msky130_fd_pr__pfet_01v8.id": np.ones(3),
        "onoise_r.xchb.xamp.xdda.x80.x0.rbody_1overf": np.ones(3),
        "onoise.m.xdda.x0.msky130_fd_pr__pfet_01v8.1overf": np.ones(3),
        "onoise.m.xsp.xmn1.mx.1overf": np.ones(3),
    }
    assert set(noise.flicker_spectra(vectors, noise.SENSE_DDA)) == {
        ("onoise", "m", "x0", "msky130_fd_pr__pfet_01v8", "1overf"), ("onoise_r", "x80", "x0", "rbody_1overf")}
    assert set(noise.flicker_spectra(vectors, noise.AUTOZERO_DDA)) == {
        ("onoise", "m", "x0", "msky130_fd_pr__pfet_01v8", "1overf")}


def test_one_pole_time_constant_is_read_back():
    frequency = np.geomspace(1e3, 1e11, 4000)
    tau = 20e-9
    response = 1 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
    assert noise.noise_time_constant(frequency, 3 * response, np.full_like(frequency, 1.0)) == \
        pytest.approx(tau, rel=0.01)


def test_fast_share_decays_with_twice_the_delay():
    assert noise.fast_share(50e-9, 0.0) == pytest.approx(1.0)
    assert noise.fast_share(50e-9, 25e-9) == pytest.approx(np.exp(-1.0))
    assert noise.fast_share(50e-9, 125e-9) == pytest.approx(np.exp(-5.0))


def test_fast_share_refuses_a_negative_delay():
    with pytest.raises(noise.MeasureError):
        noise.fast_share(50e-9, -1e-9)
