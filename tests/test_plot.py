import pytest

from corspin import plot
from corspin.measure import MeasureError


def write_run(folder, name, text):
    run = folder / "spec" / "psrr" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_psrr_points_read_tone_sample_and_figure(tmp_path):
    write_run(tmp_path, "typical_ftone_200000.0_sample_2", "psrr_db = 91.5\n")
    write_run(tmp_path, "typical_ftone_800000.0_sample_1", "psrr_db = 84\n")
    assert sorted(plot.psrr_points([tmp_path])) == [(200e3, 2, 91.5), (800e3, 1, 84.0)]


def test_psrr_run_without_figure_fails(tmp_path):
    write_run(tmp_path, "typical_ftone_200000.0_sample_1", "psrr: no supply tone in the run\n")
    with pytest.raises(MeasureError, match="no psrr_db"):
        plot.psrr_points([tmp_path])


def test_empty_psrr_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no psrr run"):
        plot.psrr_points([tmp_path])
