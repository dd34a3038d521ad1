"""doc/crossings.md from the logs of `make crossings`: python3 -m corspin.crossings FOLDER."""

import re
import sys
from pathlib import Path

BLOCKS = {
    "tgate_ron": "tgate, tgate_bias",
    "bias": "bias",
    "dda_loop": "dda",
    "cm_loop": "dda, summer_ota",
    "cm_range": "dda, bias",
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
# a mismatch run prints "BENCH CORNER mismatch: ..." with each figure's range
FIGURES = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.+)$")


def read_run(path):
    """(row, figure, verdict) lines of what one signoff sim printed, or the reason it printed none."""
    text = path.read_text(errors="replace").splitlines()
    figures, rows = [], []
    for line in text:
        row = ROW.match(line)
        if row:
            rows.append((row[1], f"{float(row[3]):.4g} {row[4]}", row[2]))
            continue
        found = FIGURES.match(line)
        if found and "=" in found[3]:
            figures.append(found[3])
    # signoff sim exits 1 when a row is missed, so only a missed row excuses a failed exit
    exit_line = [line for line in text if line.startswith("exit ")]
    excused = exit_line and (exit_line[-1] == "exit 0" or any(verdict == "missed" for _, _, verdict in rows))
    if not figures or not excused:
        last = next((line for line in reversed(text) if line.strip() and not line.startswith("exit ")), "no output")
        return [("-", "-", f"run failed: {last.strip()[:120]}")]
    if not rows:
        return [("-", ", ".join(figures)[:120], "no row")]
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m corspin.crossings FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    stamp = folder / "commit"
    if not stamp.exists():
        print(f"crossings: {stamp} is missing, so the runs name no commit", file=sys.stderr)
        return 1
    commit = stamp.read_text().strip()
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench, run once at the crossings of the specification's",
        "ranges, outside CI. The figures and verdicts are what `signoff sim` printed, on",
        "the schematics with the DDA's extraction in both channels. This file is written",
        f"by `make crossings` (corspin/crossings.py); its runs were made at {commit}",
        "(git describe, -dirty meaning uncommitted changes).",
        "",
        "| crossing | corner |",
        "|---|---|",
    ]
    lines += [f"| {name} | {corner} |" for name, corner in CROSSINGS.items()]
    lines += ["", "| block | bench | crossing | row | figure | verdict |", "|---|---|---|---|---|---|"]
    failed = 0
    for bench, block in BLOCKS.items():
        for crossing in CROSSINGS:
            log = folder / f"{bench}@{crossing}.log"
            results = read_run(log) if log.exists() else [("-", "-", "not run")]
            for row, figure, verdict in results:
                failed += verdict.startswith(("run failed", "not run"))
                lines.append(f"| {block} | {bench} | {crossing} | {row} | {figure} | {verdict} |")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
