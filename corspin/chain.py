"""Chain bench figures from an ngspice raw file: python3 -m corspin.chain BENCH RAWFILE."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw, timing
from .measure import MeasureError

TRACES = ["v(clk)", "v(rst_n)", "v(vh)", "v(outp)", "v(outn)", "v(adcp)", "v(adcn)", "v(track)"]

# The ADC's track edge lags the grid by the sequencer's output buffers.
TRACK_TOLERANCE = 8e-9


def crossings(t, v, level, rising):
    """Interpolated instants where v crosses level in one direction."""
    v = np.asarray(v, dtype=float)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def supply(traces):
    env = os.environ.get("SIGNOFF_VDD")
    if env:
        return float(env)
    return float(np.max(traces["v(clk)"]))


def grid_from_clock(t, clk, rst_n, vdd):
    """Half-period grid read from the bench clock's own edges after reset."""
    release = crossings(t, rst_n, vdd / 2, rising=True)
    if len(release) != 1:
        raise MeasureError(f"reset is released {len(release)} times, not once")
    rising = crossings(t, clk, vdd / 2, rising=True)
    falling = crossings(t, clk, vdd / 2, rising=False)
    rising = rising[rising > release[0]]
    if len(rising) == 0:
        raise MeasureError("the clock never rises after reset")
    falling = falling[falling > rising[0]]
    edges = np.sort(np.concatenate([rising, falling]))
    return timing.Grid(edges, first_index=timing.FIRST_EDGE_INDEX)


def check_track(t, track, grid, samples, vdd):
    """The ADC's track output must fall at each hold and never before the first one."""
    falls = crossings(t, track, vdd / 2, rising=False)
    rises = crossings(t, track, vdd / 2, rising=True)
    if len(rises) and rises[0] < grid.time(16 * 3):
        raise MeasureError(f"track rises at {rises[0]:.4g} s, before the first phi4 after reset")
    for s in samples:
        near = falls[np.abs(falls - s.hold) < TRACK_TOLERANCE]
        if len(near) != 1:
            raise MeasureError(f"track does not fall at the hold at {s.hold:.4g} s")


def load(path, extra=()):
    t, traces = raw.read(path, TRACES + list(extra))
    vdd = supply(traces)
    grid = grid_from_clock(t, traces["v(clk)"], traces["v(rst_n)"], vdd)
    vout = traces["v(outp)"] - traces["v(outn)"]
    vadc = traces["v(adcp)"] - traces["v(adcn)"]
    return t, traces, vdd, grid, vout, vadc


def paused_windows(grid, first_phase, count):
    """(phase edge, end of pause) of the paused phases: the clock rests from 13 h to 14 h."""
    windows = []
    for phase in range(first_phase, first_phase + count):
        end = grid.time(16 * phase + 14) - 2e-9
        if end - grid.time(16 * phase + 13) < 400e-9:
            raise MeasureError(f"phase {phase} has no pause of 400 ns at 13 h")
        windows.append((grid.time(16 * phase), end))
    return windows


def step(path, regular_cycles, paused_cycle):
    t, traces, vdd, grid, vout, vadc = load(path, ["i(vmeas)"])
    samples = grid.samples(first_pair=2, last_pair=2 * regular_cycles - 1)
    check_track(t, traces["v(track)"], grid, samples, vdd)
    vh = traces["v(vh)"]
    start = grid.time(16 * 4)
    stop = grid.time(16 * 4 * regular_cycles)
    window = (t >= start) & (t <= stop)
    idd = -np.trapezoid(traces["i(vmeas)"][window], t[window]) / (t[window][-1] - t[window][0])
    return {
        "gain": measure.measured_gain(t, vout, vh, samples),
        "error_pct": measure.error_pct(t, vout, vh, samples),
        "settle_mv": measure.settle_mv(t, vout, vh, paused_windows(grid, 4 * paused_cycle, 4)),
        "idd_ma": abs(idd) * 1e3,
    }


def sine(path):
    t, traces, vdd, grid, vout, vadc = load(path)
    samples = grid.samples(first_pair=2)
    check_track(t, traces["v(track)"], grid, samples, vdd)
    if len(samples) < 20:
        raise MeasureError(f"{len(samples)} held samples, fewer than one 100 kHz period")
    return {"error_pct": measure.error_pct(t, vout, traces["v(vh)"], samples)}


def zero_field(path, name):
    t, traces, vdd, grid, vout, vadc = load(path)
    samples = grid.samples(first_pair=2)
    check_track(t, traces["v(track)"], grid, samples, vdd)
    return {name: abs(measure.residual_uv(t, vout, samples))}


def psrr(path, frequency):
    t, traces, vdd, grid, vout, vadc = load(path, ["v(vdd)"])
    samples = grid.samples(first_pair=2)
    check_track(t, traces["v(track)"], grid, samples, vdd)
    instants = [s.hold for s in samples]
    held = [measure.held(t, vout, s) / measure.GAIN for s in samples]
    supply_wave = [measure.value_at(t, traces["v(vdd)"], x) for x in instants]
    input_amplitude = measure.tone_amplitude(instants, held, frequency)
    supply_amplitude = measure.tone_amplitude(instants, supply_wave, frequency)
    if supply_amplitude <= 0:
        raise MeasureError("no supply tone in the run")
    return {"psrr_db": 20 * np.log10(supply_amplitude / max(input_amplitude, 1e-12))}


BENCHES = {
    "step": lambda path: step(path, regular_cycles=3, paused_cycle=3),
    "sine": sine,
    "offset": lambda path: zero_field(path, "residual_uv"),
    "ripple": lambda path: zero_field(path, "error_uv"),
    "psrr": lambda path: psrr(path, 100e3),
}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: python3 -m corspin.chain {{{','.join(BENCHES)}}} RAWFILE", file=sys.stderr)
        return 2
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[2]
    try:
        figures = BENCHES[argv[1]](path)
    except (MeasureError, timing.TimingError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
