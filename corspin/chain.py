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

# plate bias gates, read from the step bench; they lag the grid by about 3 ns
# through the same sequencer and buffer path as track
BIAS_GATES = [f"v(xchain.xfe.b{gate})" for gate in range(1, 5)]
BIAS_TOLERANCE = TRACK_TOLERANCE

# Power-up takes the first three phase pairs. VCM recovers about 1.3 us after
# the 0.5 us supply ramp, and at slow_cold pair 2 (held 1.47 us after reset)
# still reads 40 uV high at zero field, where pair 3 is within 0.6 uV of the
# pairs after it.
FIRST_PAIR = 3

# The step bench's clock rests in the four phases from phase 12 on. Paused
# from phase 10, settle_mv read 0.05 mV higher at slow_cold, 125 C.
PAUSED_PHASE = 12

# Held samples of the psrr bench. It runs at typical only, where pair 2 is
# within 3.2 uV of the settled pairs, and the tone fit takes out the mean.
PSRR_FIRST_PAIR = 2
PSRR_PAIRS = 9

# Nine samples span 0.4 of the period on the bench clock's grid, a little
# less on the measured edges; eight span 0.35, and the fit refuses them.
PSRR_PERIODS = 0.375

# delays of the ripple sweep, in steps of h/4
SWEEP_STEPS = 8

# A delay swap lands at the start of a phase pair. That pair's channel A
# auto-zeroed under the old delay, so it is skipped, and the two pairs after
# it are measured.
PAIRS_PER_DELAY = 3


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
    holds = np.array([grid.time(16 * phase + 14) for phase in range(1, (grid.last_index - 14) // 16 + 1, 2)])
    for fall in falls[falls < grid.time(grid.last_index)]:
        if not len(holds) or np.min(np.abs(holds - fall)) > TRACK_TOLERANCE:
            raise MeasureError(f"track falls at {fall:.4g} s, away from every hold of phi2 and phi4")


def check_bias_phases(t, bias, grid, first_phase, last_phase, vdd):
    """Each plate bias gate b1..b4 is high for exactly its own phases, 16 h each."""
    for gate, wave in enumerate(bias):
        rises = crossings(t, wave, vdd / 2, rising=True)
        falls = crossings(t, wave, vdd / 2, rising=False)
        for phase in range(first_phase, last_phase + 1):
            start, stop = grid.time(16 * phase), grid.time(16 * (phase + 1))
            inside = rises[(rises > start - BIAS_TOLERANCE) & (rises < stop - BIAS_TOLERANCE)]
            if phase % 4 != gate:
                if len(inside):
                    raise MeasureError(f"b{gate + 1} rises at {inside[0]:.4g} s, in phase {phase}")
                continue
            if len(inside) != 1 or abs(inside[0] - start) > BIAS_TOLERANCE:
                raise MeasureError(f"b{gate + 1} does not rise at the edge of phase {phase}")
            fall = falls[falls > inside[0]]
            if not len(fall) or abs(fall[0] - stop) > BIAS_TOLERANCE:
                raise MeasureError(f"b{gate + 1} is not high for 16 h in phase {phase}")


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


def measured_pairs(grid, first_pair, count=2):
    """Held samples of count phase pairs from first_pair; the run must hold them all."""
    samples = grid.samples(first_pair=first_pair, last_pair=first_pair + count - 1)
    if len(samples) != count:
        raise MeasureError(f"the run ends before phase pair {first_pair + count - 1}")
    return samples


def step(path, first_pair=FIRST_PAIR, paused_phase=PAUSED_PHASE):
    """Plate step: two settled pairs, a whole spinning cycle of supply current, then four paused phases."""
    t, traces, vdd, grid, vout, vadc = load(path, ["i(vmeas)"] + BIAS_GATES)
    samples = measured_pairs(grid, first_pair)
    check_track(t, traces["v(track)"], grid, samples, vdd)
    check_bias_phases(t, [traces[name] for name in BIAS_GATES], grid, 4, paused_phase - 1, vdd)
    vh = traces["v(vh)"]
    start = grid.time(32 * first_pair)
    stop = grid.time(32 * first_pair + 64)
    window = (t >= start) & (t <= stop)
    idd = -np.trapezoid(traces["i(vmeas)"][window], t[window]) / (t[window][-1] - t[window][0])
    return {
        "gain": measure.measured_gain(t, vout, vh, samples),
        "error_pct": measure.error_pct(t, vout, vh, samples),
        "settle_mv": measure.settle_mv(t, vout, vh, paused_windows(grid, paused_phase, 4)),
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
    samples = measured_pairs(grid, FIRST_PAIR)
    check_track(t, traces["v(track)"], grid, samples, vdd)
    return {name: abs(measure.residual_uv(t, vout, samples))}


def budget(path):
    """Zero-field error with its sign, so that the budget can take differences."""
    t, traces, vdd, grid, vout, vadc = load(path)
    samples = measured_pairs(grid, FIRST_PAIR)
    check_track(t, traces["v(track)"], grid, samples, vdd)
    signed = measure.residual_uv(t, vout, samples)
    return {"signed_uv": signed, "error_uv": abs(signed)}


def pair_span(grid, first):
    """From the start of phase pair first to 15 h of the last phase of the pair after it."""
    return grid.time(32 * first), grid.time(32 * first + 63)


def ripple_pair(path):
    t, traces, vdd, grid, vout, vadc = load(path, ["v(vbench)"])
    return ripple_pair_errors(t, traces, vdd, grid, vout)


def ripple_pair_errors(t, traces, vdd, grid, vout):
    """Zero-field error at delay d0 and, after the swap and one skipped pair, at d0 + h, and the worse."""
    clock_edges = crossings(t, traces["v(clk)"], vdd / 2, rising=True)
    errors = {}
    delays = []
    for index, name in enumerate(("error_d0_uv", "error_dh_uv")):
        first = FIRST_PAIR + index * PAIRS_PER_DELAY
        samples = measured_pairs(grid, first)
        delays.append(ripple_delay(t, traces["v(vbench)"], vdd, clock_edges, *pair_span(grid, first)))
        check_track(t, traces["v(track)"], grid, samples, vdd)
        errors[name] = abs(measure.residual_uv(t, vout, samples))
    if abs((delays[1] - delays[0]) % timing.CLOCK_PERIOD - timing.HALF) > 1e-9:
        raise MeasureError("the ripple does not move by half a clock period at the swap")
    errors["error_uv"] = max(errors.values())
    return errors


def ripple_delay(t, ripple, level, clock_edges, start, stop):
    """Delay of the ripple's rising edges after the clock's, as a circular mean over one period."""
    edges = crossings(t, ripple, level, rising=True)
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) < 8:
        raise MeasureError(f"the supply ripple has {len(edges)} rising edges in {start:.4g} to {stop:.4g} s")
    before = np.searchsorted(clock_edges, edges) - 1
    if np.any(before < 0):
        raise MeasureError("a ripple edge comes before the first clock edge")
    angle = 2 * np.pi * (edges - clock_edges[before]) / timing.CLOCK_PERIOD
    return float(np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) / (2 * np.pi) * timing.CLOCK_PERIOD)


def ripple_sweep(path):
    t, traces, vdd, grid, vout, vadc = load(path, ["v(vbench)"])
    return ripple_sweep_errors(t, traces, vdd, grid, vout)


def ripple_sweep_errors(t, traces, vdd, grid, vout):
    """Zero-field error at each delay step k of h/4, measured on pairs FIRST_PAIR + 3k and the next."""
    clock_edges = crossings(t, traces["v(clk)"], vdd / 2, rising=True)
    errors = {}
    first_delay = None
    for step in range(SWEEP_STEPS):
        first = FIRST_PAIR + step * PAIRS_PER_DELAY
        samples = measured_pairs(grid, first)
        delay = ripple_delay(t, traces["v(vbench)"], vdd, clock_edges, *pair_span(grid, first))
        first_delay = delay if first_delay is None else first_delay
        moved = (delay - first_delay) % timing.CLOCK_PERIOD
        if abs(moved - step * timing.HALF / 4) > 1e-9:
            raise MeasureError(f"the ripple on pairs {first} and {first + 1} lies {moved * 1e9:.2f} ns "
                               f"after the first, not {step * timing.HALF / 4 * 1e9:.2f}")
        check_track(t, traces["v(track)"], grid, samples, vdd)
        errors[f"error_delay{step}_uv"] = abs(measure.residual_uv(t, vout, samples))
    worst = max(range(SWEEP_STEPS), key=lambda step: errors[f"error_delay{step}_uv"])
    errors["error_uv"] = errors[f"error_delay{worst}_uv"]
    errors["worst_delay_ns"] = worst * timing.HALF / 4 * 1e9
    return errors


def psrr(path, frequency):
    """Supply tone against the input-referred tone of nine held samples from pair 2.

    Nine samples span 0.4 of a 100 kHz period. With the mean and the tone
    fitted and no drift, the 20 mismatch runs of the CI run of 042260a gave a
    worst of 85.4 dB, where twenty samples with a drift term gave 85.1 dB;
    single samples above 95 dB, near the simulator's own floor, moved by up
    to 11 dB.
    """
    t, traces, vdd, grid, vout, vadc = load(path, ["v(vdd)"])
    samples = measured_pairs(grid, PSRR_FIRST_PAIR, PSRR_PAIRS)
    check_track(t, traces["v(track)"], grid, samples, vdd)
    instants = [s.hold for s in samples]
    held = [measure.held(t, vout, s) / measure.GAIN for s in samples]
    supply_wave = [measure.value_at(t, traces["v(vdd)"], x) for x in instants]
    input_amplitude = measure.tone_amplitude(instants, held, frequency, drift=False, periods=PSRR_PERIODS)
    supply_amplitude = measure.tone_amplitude(instants, supply_wave, frequency, drift=False, periods=PSRR_PERIODS)
    if supply_amplitude <= 0:
        raise MeasureError("no supply tone in the run")
    return {"psrr_db": 20 * np.log10(supply_amplitude / max(input_amplitude, 1e-12))}


def tone_frequency():
    """The supply tone of the psrr bench: 100 kHz unless a run sets ftone."""
    text = os.environ.get("SIGNOFF_FTONE") or os.environ.get("SIGNOFF_ftone")
    if text is None:
        return 100e3
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"ftone {text} is not a frequency") from None


BENCHES = {
    "step": step,
    "sine": sine,
    "offset": lambda path: zero_field(path, "residual_uv"),
    "ripple": lambda path: zero_field(path, "error_uv"),
    "ripple_pair": ripple_pair,
    "ripple_sweep": ripple_sweep,
    "psrr": lambda path: psrr(path, tone_frequency()),
    "budget": budget,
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
