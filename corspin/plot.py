"""Datasheet plots.

python3 -m corspin.plot cycle RAWFILE PNGFILE [CYCLE]   VOUT over one spinning cycle of a step run
python3 -m corspin.plot settling RAWFILE PNGFILE        settling in the paused cycle of a step run
python3 -m corspin.plot noise PNGFILE LABEL=FOLDER ...  input-referred density of the sensing configuration
python3 -m corspin.plot psrr PNGFILE FOLDER ...         PSRR of psrr runs against their supply tone
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from . import chain, measure, noise, timing  # noqa: E402
from .measure import MeasureError  # noqa: E402

# the settling row's instant and limit
SETTLE_AT = 200e-9
SETTLE_MV = 1.5


def plot_cycle(path, png, cycle=2):
    t, traces, vdd, grid, vout, vadc = chain.load(path)
    start = grid.time(64 * cycle)
    stop = grid.time(64 * (cycle + 1))
    window = (t >= start) & (t <= stop)
    micro = (t[window] - start) * 1e6

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(micro, vout[window], label="VOUT (summer outputs)")
    axis.plot(micro, vadc[window], label="ADC sampling capacitors")
    axis.plot(micro, 40 * traces["v(vh)"][window], "--", label="40 * VH")
    for phase in range(1, 4):
        axis.axvline((grid.time(64 * cycle + 16 * phase) - start) * 1e6, color="0.8", linewidth=0.8)
    axis.set_xlabel("time in the spinning cycle (us)")
    axis.set_ylabel("differential (V)")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def plot_settling(path, png, paused_cycle=3):
    """Output error against its value at the end of each pause, from the phase edge on."""
    t, traces, vdd, grid, vout, vadc = chain.load(path)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for phase, (edge, end) in enumerate(chain.paused_windows(grid, 4 * paused_cycle, 4)):
        window = (t >= edge) & (t <= end)
        error = np.abs(vout[window] - measure.value_at(t, vout, end)) * 1e3
        axis.semilogy((t[window] - edge) * 1e9, np.maximum(error, 1e-3), label=f"phi{phase + 1}")
    axis.axhline(SETTLE_MV, color="k", linestyle="--", linewidth=0.8)
    axis.axvline(SETTLE_AT * 1e9, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlim(0, 600)
    axis.set_ylim(1e-3, 2e3)
    axis.set_xlabel("time after the phase edge (ns)")
    axis.set_ylabel("|VOUT - settled VOUT| (mV)")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png)


def plot_noise(png, runs):
    """Input-referred density of the sensing configuration, one curve a run folder."""
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for label, folder in runs:
        frequency, _, input_density = noise.read_spectrum(Path(folder) / "noise_sense.txt")
        axis.loglog(frequency, input_density * 1e9, label=label)
    axis.axvline(1e6, color="0.6", linewidth=0.8)
    axis.set_xlim(1e4, 1e8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred (nV/rtHz)")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png)


FTONE = re.compile(r"_ftone_([0-9.eE+]+)_sample_(\d+)$")


def psrr_points(folders):
    """(tone in Hz, sample, psrr in dB) of every run in the psrr output folders."""
    points = []
    for folder in folders:
        runs = sorted((Path(folder) / "spec" / "psrr").glob("*_sample_*"))
        if not runs:
            raise MeasureError(f"{folder} holds no psrr run")
        for run in runs:
            match = FTONE.search(run.name)
            if not match:
                raise MeasureError(f"psrr run {run.name} names no tone")
            log = (run / "post.log").read_text() if (run / "post.log").is_file() else ""
            value = re.search(r"^psrr_db = ([-+0-9.eE]+)$", log, re.MULTILINE)
            if not value:
                raise MeasureError(f"psrr run {run} printed no psrr_db")
            points.append((float(match.group(1)), int(match.group(2)), float(value.group(1))))
    return points


def plot_psrr(png, folders):
    points = psrr_points(folders)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for sample in sorted({p[1] for p in points}):
        chosen = sorted((f, db) for f, k, db in points if k == sample)
        axis.semilogx([f for f, _ in chosen], [db for _, db in chosen], "o-", label=f"sample {sample}")
    axis.axhline(50, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("supply tone (Hz)")
    axis.set_ylabel("input-referred PSRR (dB)")
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    try:
        if len(argv) in (4, 5) and argv[1] == "cycle":
            plot_cycle(argv[2], argv[3], int(argv[4]) if len(argv) == 5 else 2)
        elif len(argv) == 4 and argv[1] == "settling":
            plot_settling(argv[2], argv[3])
        elif len(argv) >= 4 and argv[1] == "noise" and all("=" in a for a in argv[3:]):
            plot_noise(argv[2], [a.split("=", 1) for a in argv[3:]])
        elif len(argv) >= 4 and argv[1] == "psrr":
            plot_psrr(argv[2], argv[3:])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (MeasureError, timing.TimingError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
