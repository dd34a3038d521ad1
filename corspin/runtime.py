"""CPU seconds of the simulations in a signoff run: python3 -m corspin.runtime BUILD_SIGNOFF_DIR."""

import re
import sys
from pathlib import Path

# cpu_s from benches/cpu.sh in a deck's run.log, cpu_NAME_s from the model
# bench's own runs in a command bench's command.log
CPU_LINE = re.compile(r"^(cpu(?:_\w+)?_s) = ([-+0-9.eE]+)\s*$")

# benches that run no simulation, or only a short logic one
NOT_SIMULATED = {"flow", "sequencer"}


class RuntimeReportError(ValueError):
    pass


def cpu_seconds(log):
    """Sum of the CPU figures that one run printed, or None if it printed none."""
    total = None
    for line in Path(log).read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line.strip())
        if match:
            total = (total or 0.0) + float(match.group(2))
    return total


def run_key(log, root):
    """(configuration, fault or '', bench) of a run folder's log under root."""
    parts = Path(log).relative_to(root).parts
    if "spec" not in parts:
        return None
    last = len(parts) - 1 - parts[::-1].index("spec")
    if last + 2 >= len(parts):
        return None
    fault = parts[parts.index("faults") + 1] if "faults" in parts else ""
    return parts[0], fault, parts[last + 1]


def collect(root):
    """Per (configuration, fault, bench): run count, CPU seconds, runs without a figure."""
    root = Path(root)
    if not root.is_dir():
        raise RuntimeReportError(f"no signoff folder at {root}")
    table = {}
    logs = list(root.rglob("run.log")) + list(root.rglob("command.log"))
    for log in sorted(logs):
        key = run_key(log, root)
        if key is None:
            continue
        runs, seconds, missing = table.get(key, (0, 0.0, 0))
        cpu = cpu_seconds(log)
        if cpu is None:
            missing += 1
        else:
            seconds += cpu
        table[key] = (runs + 1, seconds, missing)
    if not table:
        raise RuntimeReportError(f"no bench runs under {root}")
    return table


def report(table):
    lines = ["| configuration | fault | bench | runs | CPU s | runs without a CPU figure |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    unknown = 0
    for (config, fault, bench), (runs, seconds, missing) in sorted(table.items()):
        lines.append(f"| {config} | {fault or '-'} | {bench} | {runs} | {seconds:.0f} | {missing} |")
        total += seconds
        if bench not in NOT_SIMULATED:
            unknown += missing
    lines.append(f"simulation CPU s = {total:.0f}")
    lines.append(f"simulated runs without a CPU figure = {unknown}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m corspin.runtime BUILD_SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        print(report(collect(argv[1])))
    except RuntimeReportError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
