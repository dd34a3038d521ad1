from pathlib import Path

import pytest

from corspin import sequencer
from corspin.sequencer import SequencerError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/spin_sequencer.sv"
IDEAL_MODEL = ROOT / "tests/cases/frontend_ideal.sv"

GOOD_LOG = """\
level checks = 11254 over 524 table edges, 17 outputs each half period
table: 0
failures = 0
sequencer_tb end
"""


def write(tmp_path, text, name="sequencer_tb.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_good_log_reads_zero(tmp_path):
    assert sequencer.read_log(write(tmp_path, GOOD_LOG), "failures", "sequencer_tb") == 0


def test_log_with_failures_reads_their_count(tmp_path):
    text = GOOD_LOG.replace("table: 0", "FAIL s1 is 0\ntable: 17").replace("= 0", "= 17")
    assert sequencer.read_log(write(tmp_path, text), "failures", "sequencer_tb") == 17


def test_missing_log_fails(tmp_path):
    with pytest.raises(SequencerError, match="missing"):
        sequencer.read_log(tmp_path / "sequencer_tb.log", "failures", "sequencer_tb")


def test_cut_log_fails(tmp_path):
    text = GOOD_LOG.replace("sequencer_tb end\n", "")
    with pytest.raises(SequencerError, match="stops before the end"):
        sequencer.read_log(write(tmp_path, text), "failures", "sequencer_tb")


@pytest.mark.parametrize("line", ["failures = x", "failures = -3", "failures = 2.5", "failures ="])
def test_garbled_figure_fails(tmp_path, line):
    text = GOOD_LOG.replace("failures = 0", line)
    with pytest.raises(SequencerError):
        sequencer.read_log(write(tmp_path, text), "failures", "sequencer_tb")


def test_figure_twice_or_never_fails(tmp_path):
    twice = GOOD_LOG.replace("failures = 0", "failures = 0\nfailures = 3")
    with pytest.raises(SequencerError, match="2 times"):
        sequencer.read_log(write(tmp_path, twice), "failures", "sequencer_tb")
    never = GOOD_LOG.replace("failures = 0", "")
    with pytest.raises(SequencerError, match="0 times"):
        sequencer.read_log(write(tmp_path, never), "failures", "sequencer_tb")


def edited_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "spin_sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


def sequencer_log(tmp_path, rtl, model=IDEAL_MODEL):
    log = sequencer.run_bench("sequencer_tb", [ROOT / "tb/sequencer_tb.sv", rtl, model],
                              tmp_path / "run")
    return log.read_text(), sequencer.read_log(log, "failures", "sequencer_tb")


def output_failures(text):
    lines = [line for line in text.splitlines() if line.startswith("output: ")]
    assert len(lines) == 1
    return int(lines[0].split()[1])


# a stand-in with half or twice the gain, the wrong sign or the 5 mV plate offset left in
@pytest.mark.parametrize("output, caught", [("40.0 * vh", False), ("20.0 * vh", True),
                                            ("80.0 * vh", True), ("-40.0 * vh", True),
                                            ("40.0 * (vh + 5e-3)", True)])
def test_held_output_against_40_vh(tmp_path, output, caught):
    model = tmp_path / "frontend_model.sv"
    model.write_text(IDEAL_MODEL.read_text().replace("40.0 * vh", output))
    text, _ = sequencer_log(tmp_path, RTL, model)
    assert (output_failures(text) > 0) == caught


def test_bench_counts_a_late_edge(tmp_path):
    # xfer_a closes at 6 h instead of 5 h in every phi1 and phi3: 15 such phases
    # after the first release and 6 after the second
    rtl = edited_rtl(tmp_path, "!odd && (k >= 5)", "!odd && (k >= 6)")
    text, failures = sequencer_log(tmp_path, rtl)
    assert "FAIL xfer_a is 0 at release 1, cycle 0, phi1, 5 h, table says 1" in text
    assert failures >= 21


def test_bench_counts_a_bias_gap(tmp_path):
    # b opens 1 h before the next one closes, so the plate bias loses its path
    rtl = edited_rtl(tmp_path, "v[phase] = 1'b1;", "v[phase] = (k < 15);")
    text, failures = sequencer_log(tmp_path, rtl)
    assert "the plate bias has no single path" in text
    assert failures > 0


def test_reset_bench_counts_an_unreset_register(tmp_path):
    rtl = edited_rtl(tmp_path, "    if (reset) armed <= 1'b0;\n    else if", "    if")
    log = sequencer.run_bench("reset_tb", [ROOT / "tb/reset_tb.sv", rtl], tmp_path / "run")
    assert sequencer.read_log(log, "unknown_outputs", "reset_tb") > 0


def test_compile_error_exits_without_figures(tmp_path, capsys):
    rtl = edited_rtl(tmp_path, "endmodule", "endmodul")
    code = sequencer.main(["--out", str(tmp_path / "run"), "--rtl", str(rtl), "--model", str(IDEAL_MODEL)])
    captured = capsys.readouterr()
    assert code != 0
    assert "does not compile" in captured.err
    assert "failures =" not in captured.out


def test_missing_model_exits_without_figures(tmp_path, capsys):
    code = sequencer.main(["--out", str(tmp_path / "run"), "--model", str(tmp_path / "none.sv")])
    captured = capsys.readouterr()
    assert code != 0
    assert "= " not in captured.out


def reset_log(tmp_path, rtl):
    log = sequencer.run_bench("reset_tb", [ROOT / "tb/reset_tb.sv", rtl], tmp_path / "run")
    return (log.read_text(), sequencer.read_log(log, "unknown_outputs", "reset_tb"),
            sequencer.read_log(log, "reset_level_errors", "reset_tb"))


def test_reset_bench_passes_the_design(tmp_path):
    _, unknown, level_errors = reset_log(tmp_path, RTL)
    assert (unknown, level_errors) == (0, 0)


def test_reset_bench_counts_a_reset_unseen_at_time_zero(tmp_path):
    # a continuous assignment gives no edge at time zero, so the registers stay X
    rtl = edited_rtl(tmp_path, "always_comb reset = !rst_n;", "assign reset = !rst_n;")
    text, unknown, level_errors = reset_log(tmp_path, rtl)
    assert "FAIL outputs xxxxxxxxxxxxxxxxxxx before any clock edge" in text
    assert unknown > 0
    assert level_errors >= 3


@pytest.mark.parametrize("old, new", [
    # clr closed in reset ties the summer outputs to VCM
    ("19'b10_0_1000_1010_0001_0001", "19'b10_0_1100_1010_0001_0001"),
    # s1 open in reset leaves channel A's inputs floating
    ("19'b10_0_1000_1010_0001_0001", "19'b10_0_1000_1010_0000_0001"),
    # B's poly left in circuit in reset, unlike its azb
    ("19'b10_0_1000_1010_0001_0001", "19'b00_0_1000_1010_0001_0001"),
])
def test_reset_levels_are_checked_in_both_benches(tmp_path, old, new):
    rtl = edited_rtl(tmp_path, old, new)
    _, _, level_errors = reset_log(tmp_path, rtl)
    assert level_errors > 0
    text, failures = sequencer_log(tmp_path, rtl)
    assert "in reset before the first clock edge" in text
    assert failures > 0


@pytest.mark.parametrize("old, new, text", [
    # the bypass of A's poly opens at 7 h, 1 h late
    ("v[17] = odd && (k >= 1) && (k < 6);", "v[17] = odd && (k >= 1) && (k < 7);",
     "FAIL bypass_a is 1 at release 1, cycle 0, phi2, 6 h, table says 0"),
    # B's bypass closed through the whole phase, past azb_b opening at 14 h
    ("v[18] = !odd && (k >= 1) && (k < 6);", "v[18] = !odd;", "bypass_b closed at"),
])
def test_bench_counts_a_moved_edge(tmp_path, old, new, text):
    rtl = edited_rtl(tmp_path, old, new)
    log, failures = sequencer_log(tmp_path, rtl)
    assert text in log
    assert failures > 0


def test_bench_counts_a_sample_flagged_before_the_auto_zeros(tmp_path):
    # armed at the first phi2: channel A's auto-zero ends at that very hold, and
    # channel B's and the summer's began in reset
    rtl = edited_rtl(tmp_path, "count == 5'd23", "count == 5'd7")
    text, failures = sequencer_log(tmp_path, rtl)
    assert "before A, B and the summer have auto-zeroed since the release (000)" in text
    assert failures > 0
