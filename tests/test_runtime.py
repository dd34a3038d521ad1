import shutil
import subprocess
from pathlib import Path

import pytest

from corspin import runtime

CPU_SCRIPT = Path(__file__).parent.parent / "benches" / "cpu.sh"


def write_run(root, path, text, log="run.log"):
    folder = root / path
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_sums_by_bench_and_fault(tmp_path):
    write_run(tmp_path, "corspin/spec/offset/typical_sample_1", "residual_uv = 3\ncpu_s = 20.5\n")
    write_run(tmp_path, "corspin/spec/offset/slow_cold_sample_1", "cpu_s = 30\n")
    write_run(tmp_path, "corspin/spec/model/typical", "cpu_blocks_s = 10\ncpu_chain_s = 40\n", "command.log")
    write_run(tmp_path, "corspin/faults/dda_r1_short/run/spec/step/typical", "cpu_s = 7\n")
    table = runtime.collect(tmp_path)
    assert table[("corspin", "", "offset")] == (2, 50.5, 0)
    assert table[("corspin", "", "model")] == (1, 50.0, 0)
    assert table[("corspin", "dda_r1_short", "step")] == (1, 7.0, 0)
    assert "simulation CPU s = 108" in runtime.report(table)


def test_run_without_figure_is_counted_not_zeroed(tmp_path):
    write_run(tmp_path, "corspin/spec/psrr/typical_sample_2", "psrr_db = 90\n")
    write_run(tmp_path, "corspin/spec/flow/typical", "slack = 1\n")
    text = runtime.report(runtime.collect(tmp_path))
    assert "| corspin | - | psrr | 1 | 0 | 1 |" in text
    assert "simulated runs without a CPU figure = 1" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(runtime.RuntimeReportError, match="no signoff folder"):
        runtime.collect(tmp_path / "none")
    with pytest.raises(runtime.RuntimeReportError, match="no bench runs"):
        runtime.collect(tmp_path)


def test_cpu_script_prints_ngspice_seconds(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                    f".control\ntran 0.1n 40u\nshell sh {CPU_SCRIPT}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    log = tmp_path / "run.log"
    log.write_text(done.stdout)
    seconds = runtime.cpu_seconds(log)
    assert seconds is not None and 0.05 < seconds < 60
