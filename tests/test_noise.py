import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from corspin import noise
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
