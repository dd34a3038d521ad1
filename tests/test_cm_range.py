import numpy as np
import pytest

from corspin import cm_range
from corspin.measure import MeasureError

VCM = 0.81
VDD = 1.62


def traces(cm_mv=None, lost_at=None, stuck=None, step=5e-9):
    """The bench's waveforms: every DDA at VCM plus its own CM error, the one
    at index lost_at running to VDD once the pulled current passes 40 uA, and
    the one at index stuck staying there after the current is gone."""
    t = np.arange(0.0, cm_range.END + step / 2, step)
    inj = np.interp(t, [0, 0.2e-6, 1.0e-6, 1.1e-6, 1.3e-6, 2.5e-6], [0, 0, 60, 60, 0, 0])
    out = {"v(inj)": inj}
    n = 0
    for g in range(1, cm_range.PAIRS + 1):
        out[f"v(vcm{g})"] = np.full_like(t, VCM)
        for ch in cm_range.CHANNELS:
            cm = np.full_like(t, VCM + (cm_mv[n] if cm_mv else 0.0) / 1000)
            if n == lost_at or n == stuck:
                rising = np.cumsum(inj >= 40) > 0
                at_rail = rising if n == stuck else rising & (inj >= 40)
                cm = np.where(at_rail, VDD, cm)
            out[f"v(outp{ch}{g})"] = cm
            out[f"v(outn{ch}{g})"] = cm
            out[f"v(x{g}.x{ch}.xdda.vbcm)"] = np.full_like(t, 0.75)
            n += 1
    return t, out


def test_quiet_dda_keeps_the_whole_sweep():
    t, tr = traces(cm_mv=[10.0] * 12)
    values = cm_range.figures(t, tr)
    assert values["cm_error_mv"] == pytest.approx(10.0)
    assert values["range_ua"] == pytest.approx(60.0)
    assert values["return_mv"] == pytest.approx(0.0, abs=1e-9)


def test_lost_dda_sets_the_range():
    t, tr = traces(lost_at=5)
    values = cm_range.figures(t, tr)
    assert values["range_ua"] == pytest.approx(40.0, abs=0.5)
    assert values["return_mv"] == pytest.approx(0.0, abs=1e-9)


def test_dda_held_at_the_rail_shows_in_return():
    t, tr = traces(stuck=3)
    values = cm_range.figures(t, tr)
    assert values["return_mv"] == pytest.approx((VDD - VCM) * 1000)


def test_run_without_the_current_waveform_fails():
    t, tr = traces()
    tr["v(inj)"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        cm_range.figures(t, tr)
