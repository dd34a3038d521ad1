import shutil
from pathlib import Path

import pytest

from corspin import flow
from corspin.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def build_run(folder, route_log="flow_route_clean.log", route_report="flow_route_drc_clean.rpt",
              drc="flow_drc_clean.lyrdb", slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt"):
    """A run folder laid out as flow/run.sh leaves it, from the case files."""
    reports = folder / "reports" / flow.ORFS_PART
    logs = folder / "logs" / flow.ORFS_PART
    ours = folder / "reports" / "corspin"
    for path in (reports, logs, ours):
        path.mkdir(parents=True, exist_ok=True)
    copies = {
        route_log: logs / "5_2_route.log",
        route_report: reports / "5_route_drc.rpt",
        drc: reports / "6_drc.lyrdb",
        slow: ours / "slow_timing.rpt",
        fast: ours / "fast_timing.rpt",
        "flow_metrics.json": logs / "6_report.json",
        "flow_power.rpt": ours / "power.rpt",
    }
    for case, target in copies.items():
        shutil.copy(CASES / case, target)
    return folder


# clean run

def test_clean_run_reads_every_figure(tmp_path):
    values = flow.figures(build_run(tmp_path))
    assert values["violations"] == 0
    assert values["slow_setup_slack_ns"] == pytest.approx(2.698)
    assert values["slow_hold_slack_ns"] == pytest.approx(0.822)
    assert values["fast_setup_slack_ns"] == pytest.approx(4.467)
    assert values["fast_hold_slack_ns"] == pytest.approx(0.225)
    assert values["area_um2"] == pytest.approx(3343.15)
    assert values["cell_area_um2"] == pytest.approx(1481.42)
    assert values["cells"] == 148
    assert values["power_uw"] == pytest.approx(83.92702)


def test_worst_slack_is_hold_when_hold_is_smaller(tmp_path):
    values = flow.figures(build_run(tmp_path))
    assert values["slow_slack_ns"] == pytest.approx(0.822)
    assert values["fast_slack_ns"] == pytest.approx(0.225)


def test_corners_are_not_swapped(tmp_path):
    values = flow.figures(build_run(tmp_path, slow="flow_timing_fast.rpt", fast="flow_timing_slow.rpt"))
    assert values["slow_slack_ns"] == pytest.approx(0.225)
    assert values["fast_slack_ns"] == pytest.approx(0.822)


# negative slack

def test_negative_setup_is_the_worst(tmp_path):
    values = flow.figures(build_run(tmp_path, fast="flow_timing_negative.rpt"))
    assert values["fast_setup_slack_ns"] == pytest.approx(-0.302)
    assert values["fast_hold_slack_ns"] == pytest.approx(0.822)
    assert values["fast_slack_ns"] == pytest.approx(-0.302)
    assert values["slow_slack_ns"] == pytest.approx(0.822)


# violations

def test_violations_add_router_antenna_and_klayout(tmp_path):
    values = flow.figures(build_run(tmp_path, route_log="flow_route_violations.log",
                                    route_report="flow_route_drc_violations.rpt",
                                    drc="flow_drc_violations.lyrdb"))
    assert values["route_violations"] == 3
    assert values["antenna_violations"] == 2
    assert values["klayout_drc_violations"] == 3
    assert values["violations"] == 8


def test_klayout_violations_alone(tmp_path):
    values = flow.figures(build_run(tmp_path, drc="flow_drc_violations.lyrdb"))
    assert values["violations"] == 3


def test_router_report_must_agree_with_its_log(tmp_path):
    folder = build_run(tmp_path, route_report="flow_route_drc_violations.rpt")
    with pytest.raises(MeasureError, match="router's log ends with 0"):
        flow.figures(folder)


# missing, cut or garbled reports

def test_cut_timing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="cut off"):
        flow.figures(build_run(tmp_path, slow="flow_timing_cut.rpt"))


@pytest.mark.parametrize("report", [
    "reports/corspin/fast_timing.rpt",
    "reports/corspin/power.rpt",
    f"reports/{flow.ORFS_PART}/5_route_drc.rpt",
    f"reports/{flow.ORFS_PART}/6_drc.lyrdb",
    f"logs/{flow.ORFS_PART}/6_report.json",
])
def test_missing_report_fails(tmp_path, report):
    folder = build_run(tmp_path)
    (folder / report).unlink()
    with pytest.raises(MeasureError, match="missing"):
        flow.figures(folder)


def test_unconstrained_paths_fail(tmp_path):
    with pytest.raises(MeasureError, match="unconstrained"):
        flow.figures(build_run(tmp_path, fast="flow_timing_unconstrained.rpt"))


# report, text as written, garbled text, expected complaint
GARBLED = [
    ("reports/corspin/slow_timing.rpt", "worst slack min 0.822", "worst slack min INF", "INF"),
    (f"reports/{flow.ORFS_PART}/6_drc.lyrdb", "</report-database>", "", "not a readable"),
    (f"logs/{flow.ORFS_PART}/5_2_route.log", "Number of violations", "Number of", "DRT-0199"),
    ("reports/corspin/power.rpt", "unannotated     0", "unannotated   359", "no activity"),
    ("reports/corspin/power.rpt", "Total   ", "Sum   ", "Total"),
    (f"logs/{flow.ORFS_PART}/6_report.json", "finish__design__die__area", "die", "die__area"),
]


@pytest.mark.parametrize("report, written, garbled, complaint", GARBLED)
def test_garbled_report_fails(tmp_path, report, written, garbled, complaint):
    folder = build_run(tmp_path)
    path = folder / report
    text = path.read_text()
    assert written in text
    path.write_text(text.replace(written, garbled))
    with pytest.raises(MeasureError, match=complaint):
        flow.figures(folder)


def test_command_exits_nonzero_without_reports(tmp_path, capsys):
    assert flow.main(["flow", "--read", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
