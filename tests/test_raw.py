import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from corspin import raw
from corspin.measure import MeasureError

DECK = Path(__file__).parent / "cases" / "rc_step.sp"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    deck = folder / "rc_step.sp"
    text = DECK.read_text().replace("$rawfile", str(folder / "rc.raw"))
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=folder)
    return folder / "rc.raw"


def test_reads_rc_step(rc_raw):
    t, traces = raw.read(rc_raw, ["v(out)"])
    expected = 1 - math.exp(-(50e-9 - 1e-9) / 10e-9)
    got = float(np.interp(50e-9, t, traces["v(out)"]))
    assert got == pytest.approx(expected, abs=0.01)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        raw.read(tmp_path / "none.raw", ["v(out)"])


def test_empty_raw_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        raw.read(empty, ["v(out)"])


def test_garbled_raw_fails(tmp_path, rc_raw):
    garbled = tmp_path / "garbled.raw"
    data = rc_raw.read_bytes()
    garbled.write_bytes(b"Title: junk\nNo. Variables: x\n" + data[200:400])
    with pytest.raises(MeasureError):
        raw.read(garbled, ["v(out)"])


def test_cut_raw_fails(tmp_path, rc_raw):
    cut = tmp_path / "cut.raw"
    data = rc_raw.read_bytes()
    cut.write_bytes(data[: len(data) // 3])
    with pytest.raises(MeasureError):
        raw.read(cut, ["v(out)"])


def test_unknown_trace_fails(rc_raw):
    with pytest.raises(MeasureError):
        raw.read(rc_raw, ["v(nowhere)"])


def test_read_real_gives_every_vector(rc_raw):
    vectors = raw.read_real(rc_raw)
    t, traces = raw.read(rc_raw, ["v(out)"])
    assert np.allclose(np.abs(vectors["time"]), t)
    assert np.allclose(vectors["v(out)"], traces["v(out)"])


def test_read_real_cut_short_fails(rc_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rc_raw.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes of data"):
        raw.read_real(cut)


def test_read_real_of_text_fails(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        raw.read_real(text)
