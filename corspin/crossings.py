"""doc/crossings.md from the logs of `make crossings`: python3 -m corspin.crossings FOLDER."""

import re
import subprocess
import sys
from pathlib import Path

BLOCKS = {
    "tgate_ron": "tgate, tgate_bias",
    "bias": "bias",
    "dda_loop": "dda",
    "cm_loop": "dda, summer_ota",
    "summer_loop": "summer_ota, summer_net",
    "noise": "sampler, summer_net",
    "step": "front end",
}

CROSSINGS = {
    "ss_cold": "ss, 1.62 V, -40 C",
    "ff_hot_low_vdd": "ff, 1.62 V, 125 C, res and cap low",
    "ss_passives_low": "ss, 1.62 V, -40 C, res and cap low",
    "ff_passives_high": "ff, 1.98 V, 125 C, res and cap high",
}

ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) (\S+)")
FIGURES = re.compile(r"^(\w+) (\w+): (.+)$")


def read_run(path):
    """Figures and row verdicts that one signoff sim printed, or the reason it gave none."""
    text = path.read_text(errors="replace").splitlines()
    figures, rows = [], []
    for line in text:
        row = ROW.match(line)
        if row:
            rows.append(f"{row[1]} {row[2]} ({row[3]} {row[4]})")
            continue
        found = FIGURES.match(line)
        if found and "=" in found[3]:
            figures.append(found[3].replace("=", " = "))
    exit_line = [line for line in text if line.startswith("exit ")]
    failed = not figures or (exit_line and exit_line[-1] != "exit 0")
    if failed:
        last = next((line for line in reversed(text) if line.strip() and not line.startswith("exit ")), "no output")
        return None, f"run failed: {last.strip()[:120]}"
    return "; ".join(figures), ", ".join(rows) if rows else "no row at this corner"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m corspin.crossings FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench, run once at the crossings of the specification's",
        "ranges, outside CI. The figures and verdicts are what `signoff sim` printed, on",
        "the schematics. This file is written by `make crossings` (corspin/crossings.py);",
        f"this copy comes from commit {commit or 'unknown'}" + (" with uncommitted changes." if dirty else "."),
        "",
        "| crossing | corner |",
        "|---|---|",
    ]
    lines += [f"| {name} | {corner} |" for name, corner in CROSSINGS.items()]
    lines += ["", "| block | bench | crossing | figures | verdict |", "|---|---|---|---|---|"]
    missing = 0
    for bench, block in BLOCKS.items():
        for crossing in CROSSINGS:
            log = folder / f"{bench}@{crossing}.log"
            if not log.exists():
                figures, verdict = None, "not run"
            else:
                figures, verdict = read_run(log)
            missing += figures is None
            lines.append(f"| {block} | {bench} | {crossing} | {figures or '-'} | {verdict} |")
    print("\n".join(lines))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
