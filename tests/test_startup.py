import numpy as np
import pytest

from corspin import startup, timing
from corspin.measure import MeasureError

H = timing.HALF
VDD = 1.8
VH = 20e-3
T0 = 1.0e-6
TDOWN = T0 + 196 * H
T1 = TDOWN + 1.0e-6
STOP = T1 + 196 * H


def first_hold(t0):
    return t0 + (16 * 3 + 14) * H


def signals(held=0.8, later=0.8, current=1.40e-3, reference=1.33e-3, track_phases=range(3, 12, 2),
            resets=1, vh=VH, step=0.5e-9):
    """Two start-ups on the bench's grid, each flagging track in the given phases."""
    t = np.arange(0.0, STOP, step)
    clk = np.zeros_like(t)
    rst_n = np.zeros_like(t)
    track = np.zeros_like(t)
    vout = np.zeros_like(t)
    supply_current = np.zeros_like(t)
    for t0, end, drawn in ((T0, TDOWN, current), (T1, STOP, reference)):
        phase = (t - (t0 - 2 * H)) / H
        running = (phase >= 0) & (phase < 195)
        clk[running & (np.floor(phase) % 2 == 0)] = VDD
        rst_n[(t > t0 + H / 2) & (t < end)] = VDD
        for p in track_phases:
            track[(t >= t0 + (16 * p + 1) * H) & (t < t0 + (16 * p + 14) * H)] = VDD
        life = (t >= t0) & (t < end)
        vout[life] = np.where(t[life] < first_hold(t0) + 10 * H, held, later)
        supply_current[life] = -drawn
    if resets == 2:
        rst_n[(t > T0 + 100 * H) & (t < T0 + 110 * H)] = 0.0
    return t, {
        "v(clk)": clk, "v(rst_n)": rst_n, "v(vh)": np.full_like(t, vh),
        "v(outp)": VDD / 2 + vout / 2, "v(outn)": VDD / 2 - vout / 2, "v(track)": track,
        "i(vmeas)": supply_current, "v(xchain.xfe.vcm)": np.full_like(t, VDD / 2 + 2e-3),
    }


def figures(**kwargs):
    t, traces = signals(**kwargs)
    return startup.figures(t, traces, VDD)


def test_known_first_sample_and_current():
    values = figures(held=0.784)
    assert values["first_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert values["first_held_mv"] == pytest.approx(784.0, abs=1e-3)
    assert values["idd_ma"] == pytest.approx(1.40, rel=1e-3)
    assert values["idd_ref_ma"] == pytest.approx(1.33, rel=1e-3)
    assert values["current_pct"] == pytest.approx(100 * 0.07 / 1.33, rel=1e-3)
    assert values["vcm_release_mv"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("held, error", [(0.4, 50.0), (1.6, 100.0), (-0.8, 200.0)])
def test_half_double_and_inverted_samples(held, error):
    assert figures(held=held)["first_error_pct"] == pytest.approx(error, rel=1e-6)


def test_only_the_first_flagged_sample_counts():
    # later samples 72 % low must not hide a good first one, nor the other way round
    assert figures(held=0.8, later=0.224)["first_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures(held=0.224, later=0.8)["first_error_pct"] == pytest.approx(72.0, rel=1e-6)


def test_current_in_both_orders():
    higher = figures(current=1.40e-3, reference=1.33e-3)["current_pct"]
    lower = figures(current=1.33e-3, reference=1.40e-3)["current_pct"]
    assert higher == pytest.approx(100 * 0.07 / 1.33, rel=1e-3)
    assert lower == pytest.approx(100 * 0.07 / 1.40, rel=1e-3)


def test_track_before_the_first_phi4_fails():
    with pytest.raises(MeasureError, match="before the first phi4"):
        figures(track_phases=range(1, 12, 2))


def test_track_that_skips_the_first_phi4_fails():
    with pytest.raises(MeasureError, match="does not fall at the hold"):
        figures(track_phases=range(5, 12, 2))


def test_track_that_never_flags_fails():
    with pytest.raises(MeasureError, match="never flags"):
        figures(track_phases=())


def test_reset_asserted_twice_in_one_start_up_fails():
    with pytest.raises(MeasureError, match="asserted 2 times"):
        figures(resets=2)


def test_no_field_fails():
    with pytest.raises(MeasureError, match="too small"):
        figures(vh=0.0)


def test_run_cut_before_the_current_window_fails():
    t, traces = signals()
    keep = t < T1 + 150 * H
    with pytest.raises((MeasureError, timing.TimingError)):
        startup.figures(t[keep], {name: wave[keep] for name, wave in traces.items()}, VDD)


def test_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["startup", "startup.raw"]) == 1
    assert "missing" in capsys.readouterr().err


LOG = """\
startup_clocked {corner} lead=3200.0 ramp=100u: cpu_s=1012.5, first_error_pct=0.0712, first_held_mv=800.57, idd_ma=1.2903, \
idd_ref_ma=1.2901, current_pct=0.0155, vcm_release_mv=-1.2, first_error_ref_pct=0.0273
row startup_clocked_first_error, met on the schematic: 0.0712 % (at most 3) at {corner} lead=3200.0 ramp=100u
row startup_clocked_current, met on the schematic: 0.0155 % (at most 5) at {corner} lead=3200.0 ramp=100u
exit 0
"""


def report_folder(tmp_path, corners=("typical", "slow_cold", "fast_hot"), text=LOG):
    (tmp_path / "commit").write_text("abc1234\n")
    for corner in corners:
        (tmp_path / f"{corner}.log").write_text(text.format(corner=corner))
    return tmp_path


def test_report_tables_every_corner(tmp_path, capsys):
    assert startup.main(["startup", "report", str(report_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "made at abc1234" in out
    rows = [line for line in out.splitlines() if line.startswith("| slow_cold")]
    assert len(rows) == 1
    assert "| 0.071 | 800.57 | 1.2903 | 1.2901 | 0.0155 | -1.20 | 0.027 | 1012 |" in rows[0]
    assert "startup_clocked_current met, startup_clocked_first_error met" in rows[0]


def test_report_with_a_missing_run_fails(tmp_path, capsys):
    assert startup.main(["startup", "report", str(report_folder(tmp_path, corners=("typical",)))]) == 1
    assert "run failed" in capsys.readouterr().out


@pytest.mark.parametrize("garbled", ["idd_ma=1.29 mA", "idd_ma=nan"])
def test_report_with_a_garbled_figure_fails(tmp_path, capsys, garbled):
    folder = report_folder(tmp_path, text=LOG.replace("idd_ma=1.2903", garbled))
    assert startup.main(["startup", "report", str(folder)]) == 1


def test_report_without_rows_fails(tmp_path, capsys):
    folder = report_folder(tmp_path, text="\n".join(LOG.splitlines()[:1] + ["exit 1"]))
    assert startup.main(["startup", "report", str(folder)]) == 1
    assert "judges 0 rows" in capsys.readouterr().out


def test_report_without_commit_fails(tmp_path, capsys):
    (tmp_path / "typical.log").write_text(LOG.format(corner="typical"))
    assert startup.main(["startup", "report", str(tmp_path)]) == 1
    assert "commit" in capsys.readouterr().err
