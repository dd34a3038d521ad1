"""Start-up figures: python3 -m corspin.startup RAWFILE, or doc/startup.md: ... report FOLDER."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import chain, measure, raw, timing
from .measure import MeasureError

TRACES = ["v(clk)", "v(rst_n)", "v(vh)", "v(outp)", "v(outn)", "v(track)", "i(vmeas)",
          "v(xchain.xfe.vcm)"]

# The first flagged sample has a known answer only if 40*VH is well away from zero.
MIN_TARGET = 0.1

# the supply current is compared over spinning cycles 1 and 2 of each start-up
CURRENT_CYCLES = (1, 3)


def split_runs(t, traces, vdd):
    """The two start-ups of the run, cut where reset is asserted between them."""
    falls = chain.crossings(t, traces["v(rst_n)"], vdd / 2, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"reset is asserted {len(falls)} times after the first start-up, not once")
    runs = []
    for window in (t < falls[0], t >= falls[0]):
        runs.append((t[window], {name: wave[window] for name, wave in traces.items()}))
    return runs


def mean_current(t, current, start, stop):
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no supply current between {start:.4g} and {stop:.4g} s")
    return abs(np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]))


def first_flagged(t, track, grid, vdd):
    """The first sample that track flags, which must be the hold of the first phi4."""
    rises = chain.crossings(t, track, vdd / 2, rising=True)
    if not len(rises):
        raise MeasureError("track never flags a sample")
    first = grid.samples(first_pair=1, last_pair=1)
    if not first:
        raise MeasureError("the run ends before the first phi4 after reset")
    chain.check_track(t, track, grid, first, vdd)
    if abs(rises[0] - grid.time(16 * 3 + 1)) > chain.TRACK_TOLERANCE:
        raise MeasureError(f"track first rises at {rises[0]:.4g} s, not at 1 h of the first phi4")
    return first[0]


def start_up(t, traces, vdd):
    """Error of the first flagged sample in % of 40*VH, mean supply current and VCM at release."""
    grid = chain.grid_from_clock(t, traces["v(clk)"], traces["v(rst_n)"], vdd)
    vout = traces["v(outp)"] - traces["v(outn)"]
    sample = first_flagged(t, traces["v(track)"], grid, vdd)
    target = measure.GAIN * measure.reference_vh(t, traces["v(vh)"], sample)
    if abs(target) < MIN_TARGET:
        raise MeasureError(f"40*VH is {target * 1e3:.1f} mV at the first sample, too small to judge")
    held = measure.held(t, vout, sample)
    start, stop = (grid.time(64 * cycle) for cycle in CURRENT_CYCLES)
    release = chain.crossings(t, traces["v(rst_n)"], vdd / 2, rising=True)[0]
    vcm = measure.value_at(t, traces["v(xchain.xfe.vcm)"], release)
    return {
        "error_pct": abs(held - target) / abs(target) * 100.0,
        "held_mv": held * 1e3,
        "idd": mean_current(t, traces["i(vmeas)"], start, stop),
        "vcm_mv": (vcm - vdd / 2) * 1e3,
    }


def figures(t, traces, vdd):
    (slow_t, slow), (reference_t, reference) = split_runs(t, traces, vdd)
    slow = start_up(slow_t, slow, vdd)
    reference = start_up(reference_t, reference, vdd)
    if reference["idd"] <= 0:
        raise MeasureError("the reference start-up draws no supply current")
    return {
        "first_error_pct": slow["error_pct"],
        "first_held_mv": slow["held_mv"],
        "idd_ma": slow["idd"] * 1e3,
        "idd_ref_ma": reference["idd"] * 1e3,
        "current_pct": abs(slow["idd"] - reference["idd"]) / reference["idd"] * 100.0,
        "vcm_release_mv": slow["vcm_mv"],
        "first_error_ref_pct": reference["error_pct"],
    }


# doc/startup.md from the logs of `make startup`
CORNERS = {
    "typical": "tt, 1.8 V, 27 C",
    "slow_cold": "ss, 1.62 V, -40 C, res and cap high",
    "fast_hot": "ff, 1.98 V, 125 C, res and cap low",
}
COLUMNS = [
    ("first_error_pct", "first flagged sample, error (%)", "{:.3f}"),
    ("first_held_mv", "its held value (mV)", "{:.2f}"),
    ("idd_ma", "supply current (mA)", "{:.4f}"),
    ("idd_ref_ma", "after the 0.5 us ramp (mA)", "{:.4f}"),
    ("current_pct", "difference (%)", "{:.4f}"),
    ("vcm_release_mv", "VCM - VDD/2 at release (mV)", "{:.2f}"),
    ("first_error_ref_pct", "first sample after the 0.5 us ramp, error (%)", "{:.3f}"),
    ("cpu_s", "CPU (s)", "{:.0f}"),
]
RUN_LINE = re.compile(r"^startup_clocked (\w+)[^:]*: (.+)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed)")


def read_log(path):
    """Figures and row verdicts that one signoff sim printed, or an error naming why it printed none."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    figures, verdicts = {}, {}
    for line in lines:
        run = RUN_LINE.match(line)
        if run:
            for item in run[2].split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise MeasureError(f"{path} has an unreadable figure: {item[:60]}") from None
                if not np.isfinite(figures[name.strip()]):
                    raise MeasureError(f"{path} has a figure that is not finite: {item[:60]}")
        row = ROW_LINE.match(line)
        if row:
            verdicts[row[1]] = row[2]
    missing = [name for name, _, _ in COLUMNS if name not in figures]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    if len(verdicts) != 2:
        raise MeasureError(f"{path} judges {len(verdicts)} rows, not 2")
    return figures, verdicts


def report(folder):
    folder = Path(folder)
    stamp = folder / "commit"
    if not stamp.is_file():
        raise MeasureError(f"{stamp} is missing, so the runs name no commit")
    lines = [
        "# Start-up",
        "",
        "The start-up bench (benches/startup.sp) run once at each corner with VDD ramped",
        "from zero over 100 us and the 32 MHz clock running from the start of the ramp,",
        "outside CI. Reset is held low until 81 ns after the ramp ends, and track flags",
        "its first sample at 14 h of the first phi4 after release. The same run then",
        "powers the chain down for 1 us and starts it again with the step bench's 0.5 us",
        "ramp, and the supply current of both start-ups is averaged over spinning",
        "cycles 1 and 2 after release. VH is a constant 20 mV. The bench in CI ramps over",
        "20 us with the clock stopped.",
        "",
        "This file is written by `make startup` (corspin/startup.py) from what",
        f"`signoff sim benches/startup.toml` printed; its runs were made at {stamp.read_text().strip()}",
        "(git describe, -dirty meaning uncommitted changes), on the schematics with the",
        "DDA's extraction in both channels.",
        "",
        "| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " | rows |",
        "|---|" + "---|" * (len(COLUMNS) + 1),
    ]
    failed = 0
    for corner, settings in CORNERS.items():
        try:
            figures, verdicts = read_log(folder / f"{corner}.log")
        except MeasureError as error:
            failed += 1
            lines.append(f"| {corner} | " + " | ".join("-" for _ in COLUMNS) + f" | run failed: {error} |")
            continue
        cells = [form.format(figures[name]) for name, _, form in COLUMNS]
        judged = ", ".join(f"{row} {verdict}" for row, verdict in sorted(verdicts.items()))
        lines.append(f"| {corner} ({settings}) | " + " | ".join(cells) + f" | {judged} |")
    print("\n".join(lines))
    return 1 if failed else 0


def measure_run(name):
    t, traces = raw.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / name, TRACES)
    return figures(t, traces, chain.supply(traces))


def main(argv):
    making_report = len(argv) == 3 and argv[1] == "report"
    if len(argv) != 2 and not making_report:
        print("usage: python3 -m corspin.startup RAWFILE | report FOLDER", file=sys.stderr)
        return 2
    try:
        if making_report:
            return report(argv[2])
        values = measure_run(argv[1])
    except (MeasureError, timing.TimingError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
