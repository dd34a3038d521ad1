"""VOUT over one spinning cycle of a step run: python3 -m corspin.plot RAWFILE PNGFILE [CYCLE]."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import chain, timing  # noqa: E402
from .measure import MeasureError  # noqa: E402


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


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        plot_cycle(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else 2)
    except (MeasureError, timing.TimingError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
