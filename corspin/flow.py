"""OpenROAD flow of the sequencer and its figures: python3 -m corspin.flow [--read] [OUTDIR]."""

import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ORFS_PART = Path("sky130hd/spin_sequencer/base")
CORNERS = ("slow", "fast")

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    return text


def last_match(pattern, text, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{path} has no line matching {pattern!r}")
    return found[-1]


# Detailed routing writes one "violation type:" entry per marker, and an empty
# file when the layout is clean, so the file's presence is checked from the log.
def route_violations(report, log):
    log_text = read_text(log)
    final = int(last_match(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, log))
    report = Path(report)
    if not report.is_file():
        raise MeasureError(f"{report} is missing")
    entries = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.MULTILINE))
    if entries != final:
        raise MeasureError(f"{report} lists {entries} violations but the router's log ends with {final}")
    return entries


def antenna_violations(log):
    text = read_text(log)
    nets = int(last_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", text, log))
    pins = int(last_match(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$", text, log))
    if (nets == 0) != (pins == 0):
        raise MeasureError(f"{log} reports {nets} antenna nets but {pins} pins")
    return nets


def klayout_violations(lyrdb):
    text = read_text(lyrdb)
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"{lyrdb} is not a readable report database: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None:
        raise MeasureError(f"{lyrdb} is not a KLayout report database")
    # A hierarchical run reports a violation in a cell once, with its count as multiplicity
    items = database.find("items")
    count = 0
    for item in [] if items is None else items.findall("item"):
        word = item.findtext("multiplicity", "1").strip()
        if not word.isdigit() or int(word) < 1:
            raise MeasureError(f"{lyrdb} has an item with multiplicity {word!r}")
        count += int(word)
    return count


def worst_slack(report):
    """Worst setup and hold slack in ns from one corner's OpenSTA report."""
    text = read_text(report)
    if "## worst" not in text:
        raise MeasureError(f"{report} was cut off before its worst slack")
    if re.search(r"^Error", text, re.MULTILINE):
        raise MeasureError(f"{report} holds an OpenSTA error")
    constraints = re.search(r"^## constraints\n(.*?)^## max paths", text, re.MULTILINE | re.DOTALL)
    if not constraints:
        raise MeasureError(f"{report} has no check_setup section")
    if constraints.group(1).strip():
        first = constraints.group(1).strip().splitlines()[0]
        raise MeasureError(f"{report}: the constraints leave paths out ({first})")
    tail = text.split("## worst", 1)[1]
    slack = {}
    for side in ("max", "min"):
        word = last_match(rf"^worst slack {side} (\S+)\s*$", tail, report)
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{report}: worst slack {side} reads {word!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise MeasureError(f"{report}: worst slack {side} is {word}, so no path was timed")
        slack[side] = value
    return slack["max"], slack["min"]


def power_uw(report):
    text = read_text(report)
    annotated = last_match(r"^unannotated\s+(\d+)\s*$", text, report)
    if int(annotated) != 0:
        raise MeasureError(f"{report}: {annotated} pins have no activity from the simulation")
    total = last_match(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%\s*$", text, report)
    return float(total[3]) * 1e6


def design_size(metrics):
    text = read_text(metrics)
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{metrics} is not readable JSON: {error}") from None
    keys = ("finish__design__die__area", "finish__design__instance__area__stdcell",
            "finish__design__instance__count__stdcell")
    missing = [key for key in keys if not isinstance(values.get(key), (int, float))]
    if missing:
        raise MeasureError(f"{metrics} has no {', '.join(missing)}")
    return tuple(values[key] for key in keys)


def figures(folder):
    folder = Path(folder)
    reports = folder / "reports" / ORFS_PART
    logs = folder / "logs" / ORFS_PART
    ours = folder / "reports" / "corspin"

    route = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antenna = antenna_violations(logs / "5_2_route.log")
    klayout = klayout_violations(reports / "6_drc.lyrdb")
    result = {
        "violations": route + antenna + klayout,
        "route_violations": route,
        "antenna_violations": antenna,
        "klayout_drc_violations": klayout,
    }
    for corner in CORNERS:
        setup, hold = worst_slack(ours / f"{corner}_timing.rpt")
        result[f"{corner}_slack_ns"] = min(setup, hold)
        result[f"{corner}_setup_slack_ns"] = setup
        result[f"{corner}_hold_slack_ns"] = hold
    die, cell_area, cells = design_size(logs / "6_report.json")
    result["area_um2"] = die
    result["cell_area_um2"] = cell_area
    result["cells"] = cells
    result["power_uw"] = power_uw(ours / "power.rpt")
    return result


def main(argv):
    arguments = argv[1:]
    read_only = "--read" in arguments
    arguments = [word for word in arguments if word != "--read"]
    if len(arguments) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: name an output folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # The tools' own output goes to a log, where no line can pass for a figure
    if not read_only:
        Path(folder).mkdir(parents=True, exist_ok=True)
        log = Path(folder) / "flow.log"
        with open(log, "w") as stream:
            run = subprocess.run([str(ROOT / "flow" / "run.sh"), folder], stdout=stream,
                                 stderr=subprocess.STDOUT)
        if run.returncode != 0:
            tail = log.read_text(errors="replace").splitlines()[-30:]
            print("\n".join(tail), file=sys.stderr)
            print(f"flow: flow/run.sh stopped with exit status {run.returncode}, see {log}",
                  file=sys.stderr)
            return 1

    try:
        values = figures(folder)
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("note: power at typical with the activity of a gate-level simulation of the routed netlist")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
