from corspin import crossings


def test_figures_and_verdicts_are_read(tmp_path):
    log = tmp_path / "dda_loop@ss_cold.log"
    log.write_text("dda_loop ss_cold: pm_deg=71.2, ugf_mhz=9.5\n"
                   "row dda_pm, met on the schematic: 71.2 deg (at least 55) at ss_cold\n"
                   "row other, missed on the schematic: 3.1 mV (at most 1.5) at ss_cold\n"
                   "exit 0\n")
    figures, verdict = crossings.read_run(log)
    assert figures == "pm_deg = 71.2, ugf_mhz = 9.5"
    assert verdict == "dda_pm met (71.2 deg), other missed (3.1 mV)"


def test_a_run_without_figures_is_a_failure(tmp_path):
    log = tmp_path / "step@ss_cold.log"
    log.write_text("ngspice: error: no such node\nexit 1\n")
    figures, verdict = crossings.read_run(log)
    assert figures is None
    assert verdict == "run failed: ngspice: error: no such node"


def test_a_nonzero_exit_is_a_failure_even_with_figures(tmp_path):
    log = tmp_path / "bias@ss_cold.log"
    log.write_text("bias ss_cold: vcm_error_mv=0.1\nexit 2\n")
    figures, verdict = crossings.read_run(log)
    assert figures is None
