from corspin import crossings


def test_rows_are_read_with_figure_and_verdict(tmp_path):
    log = tmp_path / "dda_loop@ss_cold.log"
    log.write_text("dda_loop ss_cold: pm_deg=71.2, ugf_mhz=9.5\n"
                   "row dda_pm, met on the schematic: 71.2 deg (at least 55) at ss_cold\n"
                   "row other, missed on the schematic: 3.1 mV (at most 1.5) at ss_cold\n"
                   "exit 0\n")
    assert crossings.read_run(log) == [("dda_pm", "71.2 deg", "met"), ("other", "3.1 mV", "missed")]


def test_figures_without_a_row_are_shown(tmp_path):
    log = tmp_path / "noise@ss_cold.log"
    log.write_text("noise ss_cold: dda_nv=9.1\nexit 0\n")
    assert crossings.read_run(log) == [("-", "dda_nv=9.1", "no row")]


def test_a_run_without_figures_is_a_failure(tmp_path):
    log = tmp_path / "step@ss_cold.log"
    log.write_text("ngspice: error: no such node\nexit 1\n")
    assert crossings.read_run(log) == [("-", "-", "run failed: ngspice: error: no such node")]


def test_a_nonzero_exit_is_a_failure_even_with_figures(tmp_path):
    log = tmp_path / "bias@ss_cold.log"
    log.write_text("bias ss_cold: vcm_error_mv=0.1\nexit 2\n")
    assert crossings.read_run(log)[0][2].startswith("run failed")


def test_a_missed_row_explains_a_failed_exit(tmp_path):
    log = tmp_path / "noise@ss_cold.log"
    log.write_text("noise ss_cold: input_uvrms=49.4\n"
                   "row noise, missed on the schematic: 49.4 uVrms (at most 40) at ss_cold\nexit 1\n")
    assert crossings.read_run(log) == [("noise", "49.4 uVrms", "missed")]


def test_a_failed_exit_with_every_row_met_is_a_failure(tmp_path):
    log = tmp_path / "noise@ss_cold.log"
    log.write_text("noise ss_cold: input_uvrms=30\n"
                   "row noise, met on the schematic: 30 uVrms (at most 40) at ss_cold\nexit 1\n")
    assert crossings.read_run(log)[0][2].startswith("run failed")


def test_a_mismatch_run_is_read(tmp_path):
    log = tmp_path / "cm_range@ss_cold.log"
    log.write_text("cm_range ss_cold mismatch: cpu_s=19.68..23.38(sigma 1.86), range_ua=41.438..43.312(sigma 1.08)\n"
                   "row dda_cm_range, met on the schematic: 41.4375 uA (at least 30) at ss_cold sample 2; "
                   "3 values from 41.438 to 43.312\n"
                   "Not a sign-off. Schematic of bias, tgate; runs in build/crossings/cm_range@ss_cold/spec\n"
                   "exit 0\n")
    assert crossings.read_run(log) == [("dda_cm_range", "41.44 uA", "met")]
