"""Real-number model of the front end, fitted at one corner and compared with a chain run: python3 -m corspin.model."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import chain, measure, noise, timing
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/frontend_model.sv", "rtl/spin_sequencer.sv", "model/frontend_model_tb.sv"]

FULL_SCALE_VH = 20e-3
TONE = 100e3
SAMPLE_RATE = 2e6
BAND = 1e6
TONE_SAMPLES = 4000
PLATE_OFFSET = 5e-3
NOISE_SEED = 1

# Chain and model alike: phi1 starts at T0, and the gain is read from phase pairs 3 and 4.
# At slow_cold pair 2 still carries 1% of power-up drift, and pairs 4 and 5 agree with 3 and 4.
T0 = 0.58125e-6
GAIN_PAIRS = (3, 4)
LAST_HALF = 16 * (2 * GAIN_PAIRS[1] + 2)

# the DDA's step runs from VCM to +20 mV at 300 ns and to -20 mV at 600 ns
DDA_STEP_UP = 300e-9
DDA_STEP_DOWN = 600e-9
DDA_STEP_END = 900e-9
DDA_STEP = 20e-3

# channel A's output steps by 0.2 V at 200 ns, with xfer_a closed since 109 ns
SUMMER_STEP_AT = 200e-9
SUMMER_STEP_END = 450e-9
SUMMER_STEP = 0.2

# a step across one sampler's Cs with azb closed, driven from ideal sources
AZB_STEP_AT = 250e-9
AZB_STEP = 0.1

# supply coupling: the two figures the model takes, and the sweep that places the split between them
SUPPLY_LOW = 100e3
SUPPLY_HIGH = 32e6
SUPPLY_SWEEP_POINTS = 20

CAP_FREQUENCY = 1e6

# the model's PSRR point: a 100 kHz supply sine of 50 mV amplitude at zero field, as the psrr bench
PSRR_FREQUENCY = 100e3
PSRR_AMPLITUDE = 50e-3
PSRR_PAIRS = 40

# physical ranges of the fitted parameters
RANGES = {
    "dda_gain": (5.0, 20.0),
    "dda_tau": (1e-9, 50e-9),
    "dda_offset": (-10e-3, 10e-3),
    "dda_supply_100k": (0.0, 1.0),
    "dda_supply_32m": (0.0, 1.0),
    "supply_split": (SUPPLY_LOW, SUPPLY_HIGH),
    "azb_ohm": (2e3, 200e3),
    "held_noise": (40e-6, 8e-3),
    "cs": (0.5e-12, 2e-12),
    "cf": (0.25e-12, 1e-12),
    "caz": (1e-12, 4e-12),
    "summer_gain": (1.0, 4.0),
    "summer_tau": (1e-9, 50e-9),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(MeasureError):
    pass


# Reading what ngspice and the model wrote

def read_columns(path, columns):
    """Rows of numbers from a wrdata or model file, every row exactly columns wide."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelError(f"file {path.name} is missing or empty")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != columns or not all(re.fullmatch(NUMBER, w) for w in words):
            raise ModelError(f"file {path.name} has an unreadable line: {line.strip()[:60]}")
        rows.append([float(w) for w in words])
    if len(rows) < 2:
        raise ModelError(f"file {path.name} holds fewer than two rows")
    return np.array(rows)


def read_printed(path, names):
    """Values that ngspice printed as 'name = number'."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{path.name} gives {name} {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def read_model_run(path):
    """VH on the grid and the held samples, as (times, values) pairs in seconds and volts."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelError(f"model output {path.name} is missing or empty")
    traces = {"vh": [], "hold": []}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in traces or not all(re.fullmatch(NUMBER, w) for w in words[1:]):
            raise ModelError(f"model output {path.name} has an unreadable line: {line.strip()[:60]}")
        traces[words[0]].append((float(words[1]) * 1e-9, float(words[2])))
    for name, rows in traces.items():
        if len(rows) < 2:
            raise ModelError(f"model output {path.name} holds fewer than two {name} lines")
    return {name: np.array(rows).T for name, rows in traces.items()}


# Fits

def fit_exponential(t, v, start, shortest=0.1e-9, longest=1e-6):
    """a + b * exp(-(t - start) / tau) through the points from start on; returns (a, b, tau)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= start
    t, v = t[keep] - start, v[keep]
    if len(t) < 10:
        raise ModelError("too few points after the step to fit a time constant")

    def solve(tau):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - v) ** 2))

    # golden-section search over log(tau)
    low, high = math.log(shortest), math.log(longest)
    ratio = (math.sqrt(5) - 1) / 2
    x1, x2 = high - ratio * (high - low), low + ratio * (high - low)
    f1, f2 = solve(math.exp(x1))[1], solve(math.exp(x2))[1]
    for _ in range(200):
        if f1 < f2:
            high, x2, f2 = x2, x1, f1
            x1 = high - ratio * (high - low)
            f1 = solve(math.exp(x1))[1]
        else:
            low, x1, f1 = x1, x2, f2
            x2 = low + ratio * (high - low)
            f2 = solve(math.exp(x2))[1]
        if high - low < 1e-6:
            break
    tau = math.exp((low + high) / 2)
    if tau < shortest * 1.01 or tau > longest / 1.01:
        raise ModelError(f"the exponential fit does not converge (time constant runs to {tau:.3g} s)")
    (a, b), residual = solve(tau)
    if math.sqrt(residual / len(t)) > 0.05 * abs(b):
        raise ModelError(f"the step is no exponential: the fit misses by more than 5% of the step")
    return float(a), float(b), tau


def sndr_db(samples, rate, frequency, band):
    """SNDR of one tone in samples taken at rate, noise and harmonics counted up to band."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 256:
        raise ModelError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise ModelError("the samples hold a value that is not a number")
    # 4-term Blackman-Harris, whose main lobe spans 4 bins either side
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count) + 0.14128 * np.cos(4 * np.pi * n / count)
              - 0.01168 * np.cos(6 * np.pi * n / count))
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    lobe = 4
    expected = int(round(frequency / rate * count))
    if expected <= 2 * lobe:
        raise ModelError("the tone lies too close to DC for this record length")
    near = range(max(expected - 2, 0), min(expected + 3, len(power)))
    peak = max(near, key=lambda k: power[k])
    last = min(int(band / rate * count), len(power) - 1)
    in_band = np.arange(1, last + 1)
    signal_bins = (in_band >= peak - lobe) & (in_band <= peak + lobe)
    dc_bins = in_band <= lobe
    rest = in_band[~signal_bins & ~dc_bins]
    signal = float(np.sum(power[in_band[signal_bins]]))
    # the bins left out near DC and under the tone hold noise too, at the mean density
    unwanted = float(np.sum(power[rest])) * len(in_band) / len(rest)
    if unwanted <= 0:
        raise ModelError("the spectrum holds no noise at all")
    return 10 * math.log10(signal / unwanted)


def check_ranges(parameters):
    for name, (low, high) in RANGES.items():
        value = parameters[name]
        if not (low <= value <= high) or not math.isfinite(value):
            raise ModelError(f"{name} = {value:.4g} lies outside its physical range {low:.3g} to {high:.3g}")


# Netlist capacitors

def cell_lines(netlist, cell):
    """Lines of one subcircuit of the netlist, continuations joined."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"the netlist holds no cell {cell}")
    return re.sub(r"\n\+", " ", match.group(0)).splitlines()


def capacitors(netlist, cell, first, second):
    """The MIM capacitors of a cell between two of its nets, as 'model w l' strings."""
    found = []
    for line in cell_lines(netlist, cell):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or "cap_mim" not in words[3].lower():
            continue
        if {words[1].lower(), words[2].lower()} != {first, second}:
            continue
        sizes = dict(re.findall(r"\b(w|l|mf|m)\s*=\s*(" + NUMBER + ")", line.lower()))
        if "w" not in sizes or "l" not in sizes:
            raise ModelError(f"capacitor {words[0]} of {cell} has no w or l")
        copies = int(float(sizes.get("mf", 1)) * float(sizes.get("m", 1)))
        found += [f"{words[3]} w={sizes['w']} l={sizes['l']}"] * copies
    if not found:
        raise ModelError(f"cell {cell} has no capacitor between {first} and {second}")
    return found


# Decks

def deck_head(title, header, netlist):
    return f"corspin model: {title}\n.include {header}\n.include {netlist}\n"


def dda_deck(header, netlist):
    return deck_head("DDA closed-loop step and supply coupling", header, netlist) + f"""
.option klu
vdd vdd 0 dc {{vdd}} ac 1
bref vdd ibench i = 10u
xbias ibench ib_a ib_b ib_s vcm vdd 0 bias

* Sensing: the plate sits at VDD/2 off the bench supply, 2 kohm and a sense switch
* before each input, and Cs into a summing node held at VCM
vstep step 0 pwl(0 0 {DDA_STEP_UP} 0 {DDA_STEP_UP + 1e-9} {DDA_STEP} {DDA_STEP_DOWN} {DDA_STEP}
+ {DDA_STEP_DOWN + 1e-9} {-DDA_STEP})
bplatep platep 0 v = {{vdd/2}} + v(step)/2
bplaten platen 0 v = {{vdd/2}} - v(step)/2
rplatep platep senp 2k
rplaten platen senn 2k
xsensep senp inp vdd vdd 0 tgate
xsensen senn inn vdd vdd 0 tgate
xdda inp inn tapp tapn tapp tapn cm cm outp outn vcm ib_a vdd 0 dda
xcs outp outn sp sn vcm 0 vdd vdd 0 0 sampler
vsp sp vcm 0
vsn sn vcm 0

.control
set num_threads=1

tran 0.1n {DDA_STEP_END} 0 0.2n
wrdata dda_step.txt v(outp)-v(outn)

ac lin 1 {SUPPLY_LOW:g} {SUPPLY_LOW:g}
let coupling_100k = mag(v(outp)-v(outn))
print coupling_100k > dda_supply.txt
ac lin 1 {SUPPLY_HIGH:g} {SUPPLY_HIGH:g}
let coupling_32m = mag(v(outp)-v(outn))
print coupling_32m >> dda_supply.txt
ac dec {SUPPLY_SWEEP_POINTS} {SUPPLY_LOW:g} {SUPPLY_HIGH:g}
wrdata dda_supply_sweep.txt mag(v(outp)-v(outn))

.endc
.end
"""


def summer_deck(header, netlist, caps):
    measured = "\n".join(
        f"xcap_{name}{k} cap_{name} 0 {cap}" for name, group in caps.items() for k, cap in enumerate(group))
    sources = "\n".join(f"vcap_{name} cap_{name} 0 dc 0 ac 1" for name in caps)
    currents = " ".join(f"vcap_{name}#branch" for name in caps)
    prints = "\n".join(f"let {name}_f = mag(i(vcap_{name}))/(2*pi*{CAP_FREQUENCY:g})\nprint {name}_f >> summer_caps.txt"
                       for name in caps)
    return deck_head("summer charge transfer from one channel, the azb path and the capacitors",
                     header, netlist) + f"""
.include {ROOT}/benches/models/adc_load.spice
.option klu

vdd vdd 0 {{vdd}}
bref vdd ibench i = 10u
xbias ibench ib_a ib_b ib_s vcm vdd 0 bias

* channel outputs through the DDA's output resistance; channel A steps once it is joined
vstep step 0 pwl(0 0 {SUMMER_STEP_AT} 0 {SUMMER_STEP_AT + 1e-9} {SUMMER_STEP})
bap dap 0 v = v(vcm) + v(step)/2
ban dan 0 v = v(vcm) - v(step)/2
rap dap ap 200
ran dan an 200
rbp vcm bp 200
rbn vcm bn 200

* phi1 from 0: clr to 2 h, store to 4 h, xfer_a from 7 h; channel B stays in auto-zero.
* clr closes just after the operating point: held closed at DC, it would let the OTA's
* output stage push its imbalance current into VCM, which the chain does for 2 h at most.
vclr clr 0 pwl(0 0 0.5n 0 1n {{vdd}} 31.25n {{vdd}} 31.75n 0)
vstore store 0 pwl(0 {{vdd}} 62.5n {{vdd}} 63n 0)
vazba azba 0 pwl(0 {{vdd}} 93.75n {{vdd}} 94.25n 0)
vxfera xfera 0 pwl(0 0 109.375n 0 109.875n {{vdd}})
xsa ap an sp sn vcm azba xfera vdd 0 0 sampler
xsb bp bn sp sn vcm vdd 0 vdd 0 0 sampler
xnet sp sn np nn outp outn vcm clr store vdd 0 summer_net
xota np nn outp outn cm cm vcm ib_s vdd 0 summer_ota
xadc outp outn adcp adcn vdd vdd 0 adc_load

* A third sampler in auto-zero, its Cs driven by an ideal step across VCM. Its VCM is a
* copy, so that its azb current does not load the summer's.
bvcmc vcmc 0 v = v(vcm)
vazb azbstep 0 pwl(0 0 {AZB_STEP_AT} 0 {AZB_STEP_AT + 0.1e-9} {AZB_STEP})
bcp cp 0 v = v(vcmc) + v(azbstep)/2
bcn cn 0 v = v(vcmc) - v(azbstep)/2
xsc cp cn csp csn vcmc vdd 0 vdd 0 0 sampler
vcsp csp vcmc 0
vcsn csn vcmc 0

* the netlist's Cs, Cf and Caz of one side, each driven alone
{measured}
{sources}

.control
set num_threads=1
save outp outn xsc.bp xsc.bn {currents}
tran 0.1n {SUMMER_STEP_END} 0 0.2n
wrdata summer_step.txt v(outp)-v(outn)
wrdata azb_step.txt v(xsc.bp)-v(xsc.bn)
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
{prints}
.endc
.end
"""


SEQUENCER_VVP = "build/rtl/spin_sequencer.vvp"


def chain_bench(path):
    """benches/models/chain.spice with the paths that signoff resolves for its own decks resolved."""
    source = ROOT / "benches" / "models" / "chain.spice"
    text = source.read_text()
    # ngspice's Icarus bridge loads no module from a path with a dot in a
    # folder's name (then it has no ports and the run stalls), so the chain
    # loads a copy beside the deck, as signoff's own decks do.
    sequencer = f'"$ROOT/{SEQUENCER_VVP}"'
    if sequencer not in text:
        raise ModelError(f"{source} loads no {SEQUENCER_VVP}")
    shutil.copyfile(ROOT / SEQUENCER_VVP, Path(path).parent / "spin_sequencer_vvp")
    text = text.replace(sequencer, '"./spin_sequencer_vvp"')
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = text.replace("$ROOT", str(ROOT))
    text = re.sub(r"^\.include\s+(?!/)(\S+)", lambda match: f".include {(source.parent / match.group(1)).resolve()}",
                  text, flags=re.MULTILINE | re.IGNORECASE)
    Path(path).write_text(text)


def noise_deck(header, netlist):
    """The noise bench as a block run: its own deck, with the run's models and cells included."""
    lines = (ROOT / "benches" / "noise.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith("."):
        raise ModelError("benches/noise.sp has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def chain_deck(header, netlist):
    h = timing.HALF
    stop = T0 + (LAST_HALF + 2) * h
    points = [f"0 {-FULL_SCALE_VH:g}"]
    for phase in range(0, LAST_HALF // 16 + 1, 2):
        level = FULL_SCALE_VH if phase % 4 == 0 else -FULL_SCALE_VH
        edge = T0 + 16 * h * phase
        points.append(f"{edge:.6g} {-level:g} {edge + 1e-9:.6g} {level:g}")
    return deck_head("plate step through the transistor chain, the reference gain", header, netlist) + f"""
.include model_chain_bench.spice

* xtrtol=7 as in the step bench, whose gain it moved by 0.003 V/V
.option klu xtrtol=7

* supply ramped from zero, clock from t0 - 2 h, reset released at t0 + h
vsup vbench 0 pwl(0 0 0.5u {{vdd}})
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2
xclock clk rst_n bench_clock t0={T0}

* plate: +20 mV in phi1 and phi2, -20 mV in phi3 and phi4
vvh vh 0 pwl({" ".join(points)})

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

.control
set num_threads=1
save {" ".join(chain.TRACES)}
tran 1n {stop:.6g}
write model_chain.raw
.endc
.end
"""


# Runs

def start(command, folder, log):
    with open(folder / log, "w") as handle:
        return subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)


def finish(process, folder, log):
    """Waits for a run and returns its CPU seconds; a failed run raises."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        tail = (folder / log).read_text().strip().splitlines()[-5:]
        raise ModelError(f"{' '.join(map(str, process.args[:2]))} failed with exit {process.returncode}: "
                         + " | ".join(tail))
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log):
    return finish(start(command, folder, log), folder, log)


def ngspice(deck):
    return ["ngspice", "-b", deck]


# Block fits

def dda_figures(folder):
    data = read_columns(folder / "dda_step.txt", 2)
    t, v = data[:, 0], data[:, 1]
    before = lambda instant: float(np.interp(instant - 2e-9, t, v))
    rest, high, low = before(DDA_STEP_UP), before(DDA_STEP_DOWN), before(DDA_STEP_END)
    gain = (high - low) / (2 * DDA_STEP)
    _, _, tau_rise = fit_exponential(t[t < DDA_STEP_DOWN], v[t < DDA_STEP_DOWN], DDA_STEP_UP)
    _, _, tau_fall = fit_exponential(t, v, DDA_STEP_DOWN)

    supply = read_printed(folder / "dda_supply.txt", ["coupling_100k", "coupling_32m"])
    sweep = read_columns(folder / "dda_supply_sweep.txt", 2)
    split = fit_supply_split(sweep[:, 0], sweep[:, 1], supply["coupling_100k"], supply["coupling_32m"])
    inside = (sweep[:, 0] >= SUPPLY_LOW * 0.999) & (sweep[:, 0] <= SUPPLY_HIGH * 1.001)
    fitted = split_coupling(sweep[inside, 0], supply["coupling_100k"], supply["coupling_32m"], split)
    worst = float(np.max(np.abs(20 * np.log10(fitted / sweep[inside, 1]))))

    return {
        "dda_gain": gain,
        "dda_tau": 0.5 * (tau_rise + tau_fall),
        "dda_offset": rest / gain,
        "dda_supply_100k": supply["coupling_100k"] / gain,
        "dda_supply_32m": supply["coupling_32m"] / gain,
        "supply_split": split,
        "supply_fit_error_db": worst,
    }


def split_coupling(frequency, low, high, split):
    """|H| of the model's supply coupling: low below split, high above, blended by one pole."""
    x = 1j * np.asarray(frequency, dtype=float) / split
    return np.abs((low + high * x) / (1 + x))


def fit_supply_split(frequency, coupling, low, high):
    """The split frequency that best matches the swept coupling on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    coupling = np.asarray(coupling, dtype=float)
    inside = (frequency >= SUPPLY_LOW * 0.999) & (frequency <= SUPPLY_HIGH * 1.001)
    if np.count_nonzero(inside) < 5:
        raise ModelError("the supply sweep holds too few points between its two figures")
    if low <= 0 or high <= 0 or np.any(coupling[inside] <= 0):
        raise ModelError("the supply coupling is not positive, so no split can be fitted")
    frequency, coupling = frequency[inside], coupling[inside]
    error = lambda split: float(np.sum(np.log(split_coupling(frequency, low, high, split) / coupling) ** 2))
    logs = np.linspace(math.log(SUPPLY_LOW), math.log(SUPPLY_HIGH), 241)
    best = min(logs, key=lambda x: error(math.exp(x)))
    step = logs[1] - logs[0]
    fine = np.linspace(best - step, best + step, 81)
    return float(math.exp(min(fine, key=lambda x: error(math.exp(x)))))


def azb_ohm(folder, cs):
    """Resistance of the azb path as the model's auto-zero lag takes it: tau over Cs."""
    data = read_columns(folder / "azb_step.txt", 2)
    _, _, tau = fit_exponential(data[:, 0], data[:, 1], AZB_STEP_AT + 0.2e-9)
    return tau / cs


def noise_figures(folder, temperature):
    """Input noise of a held sample from the noise bench's estimate, and the held output noise it gives."""
    text = (folder / "cap_factor.txt").read_text() if (folder / "cap_factor.txt").is_file() else ""
    match = re.search(rf"^cap_factor\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if not match:
        raise ModelError("the noise run wrote no cap_factor")
    figures = noise.estimate(folder, temperature, float(match.group(1)))
    return {"noise_input_uvrms": figures["input_uvrms"],
            "held_noise": figures["input_uvrms"] * 1e-6 * measure.GAIN}


def summer_figures(folder):
    data = read_columns(folder / "summer_step.txt", 2)
    t, v = data[:, 0], data[:, 1]
    base = float(np.interp(SUMMER_STEP_AT - 2e-9, t, v))
    final = float(v[-1])
    _, _, tau = fit_exponential(t, v, SUMMER_STEP_AT)
    caps = read_printed(folder / "summer_caps.txt", ["cs_f", "cf_f", "caz_f"])
    return {
        "summer_gain": (final - base) / SUMMER_STEP,
        "summer_tau": tau,
        "cs": caps["cs_f"],
        "cf": caps["cf_f"],
        "caz": caps["caz_f"],
    }


def chain_gain(folder):
    t, traces, vdd, grid, vout, vadc = chain.load(folder / "model_chain.raw")
    samples = grid.samples(first_pair=GAIN_PAIRS[0], last_pair=GAIN_PAIRS[1])
    if len(samples) != GAIN_PAIRS[1] - GAIN_PAIRS[0] + 1:
        raise ModelError("the chain run ends before its last held sample")
    chain.check_track(t, traces["v(track)"], grid, samples, vdd)
    return measure.measured_gain(t, vout, traces["v(vh)"], samples)


# Model runs

def held_samples(path, first_pair, last_pair=None):
    """Hold instants, held samples and their reference VH of a model run, pairs numbered as in timing.Grid."""
    traces = read_model_run(path)
    t_vh, vh = traces["vh"]
    holds, held = traces["hold"]
    grid = timing.Grid.regular(t_vh[-1], phi1_start=T0)
    expected = grid.samples(first_pair=first_pair, last_pair=last_pair)
    if not expected:
        raise ModelError("the model run holds no sample")
    values, references = [], []
    for sample in expected:
        match = np.nonzero(np.abs(holds - sample.hold) < 1e-12)[0]
        if len(match) != 1:
            raise ModelError(f"the model holds {len(match)} times at {sample.hold:.6g} s, not once")
        values.append(held[match[0]])
        references.append(0.5 * (np.interp(sample.vh_a, t_vh, vh) + np.interp(sample.vh_b, t_vh, vh)))
    return np.array([sample.hold for sample in expected]), np.array(values), np.array(references)


def gain_of(values, references):
    x = references - references.mean()
    if not np.any(np.abs(x) > 1e-6):
        raise ModelError("VH does not move, so no gain can be fitted")
    return float(np.dot(x, values - values.mean()) / np.dot(x, x))


def plusargs(parameters, vdd):
    args = [f"+{name}={parameters[name]:.9g}" for name in RANGES if name in parameters]
    return args + [f"+vdd={vdd:g}", f"+seed={NOISE_SEED}",
                   f"+plate_offset={PLATE_OFFSET:g}", f"+t0={T0 * 1e9:.6f}"]


def model_step(folder, vvp, arguments, name="model_step.txt"):
    """Gain for the chain run's plate step, without noise, as the transient chain has none."""
    command = ["vvp", "-N", str(vvp), *arguments, "+noise=0", "+stimulus=step", f"+cycles={LAST_HALF // 64 + 1}",
               f"+out={name}"]
    seconds = run(command, folder, name.replace(".txt", ".log"))
    _, values, references = held_samples(folder / name, *GAIN_PAIRS)
    return gain_of(values, references), seconds


def model_tone(folder, vvp, arguments, name="model_tone.txt"):
    first_pair = 2
    cycles = TONE_SAMPLES // 2 + first_pair
    command = ["vvp", "-N", str(vvp), *arguments, "+stimulus=tone", f"+cycles={cycles}",
               f"+amplitude={FULL_SCALE_VH:g}", f"+frequency={TONE:g}", f"+out={name}"]
    seconds = run(command, folder, name.replace(".txt", ".log"))
    _, values, _ = held_samples(folder / name, first_pair)
    values = values[:TONE_SAMPLES]
    if len(values) != TONE_SAMPLES:
        raise ModelError(f"the tone run holds {len(values)} samples, not {TONE_SAMPLES}")
    return sndr_db(values, SAMPLE_RATE, TONE, BAND), seconds


def model_psrr(folder, vvp, arguments, name="model_psrr.txt"):
    """PSRR at 100 kHz: input-referred held tone against the supply sine, at zero field and without noise."""
    first_pair = 2
    command = ["vvp", "-N", str(vvp), *arguments, "+noise=0", "+stimulus=tone", "+amplitude=0",
               f"+cycles={PSRR_PAIRS // 2 + first_pair}", f"+ripple={PSRR_AMPLITUDE:g}",
               f"+ripple_frequency={PSRR_FREQUENCY:g}", f"+out={name}"]
    seconds = run(command, folder, name.replace(".txt", ".log"))
    instants, values, _ = held_samples(folder / name, first_pair)
    held = measure.tone_amplitude(instants, values / measure.GAIN, PSRR_FREQUENCY)
    return 20 * math.log10(PSRR_AMPLITUDE / max(held, 1e-12)), seconds


def compile_model(folder):
    vvp = folder / "frontend_model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    seconds = run(["iverilog", "-g2012", "-o", str(vvp), *sources], folder, "iverilog.log")
    return vvp, seconds


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run it as a signoff command bench")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def main():
    folder, header, netlist, vdd, temperature = environment()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    caps = {
        "cs": capacitors(netlist, "sampler", "inp", "bp"),
        "cf": capacitors(netlist, "summer_net", "sp", "fp"),
        "caz": capacitors(netlist, "summer_net", "sp", "np"),
    }
    (folder / "model_dda.sp").write_text(dda_deck(header, netlist))
    (folder / "model_summer.sp").write_text(summer_deck(header, netlist, caps))
    (folder / "model_noise.sp").write_text(noise_deck(header, netlist))
    chain_bench(folder / "model_chain_bench.spice")
    (folder / "model_chain.sp").write_text(chain_deck(header, netlist))

    # the chain runs beside the block runs
    cpu = {}
    chain_run = start(ngspice("model_chain.sp"), folder, "model_chain.log")
    try:
        figures = fit_and_compare(folder, vdd, temperature, chain_run, cpu)
    finally:
        if chain_run.returncode is None:
            chain_run.kill()
            chain_run.wait()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def fit_and_compare(folder, vdd, temperature, chain_run, cpu):
    cpu["blocks"] = run(ngspice("model_dda.sp"), folder, "model_dda.log")
    cpu["blocks"] += run(ngspice("model_summer.sp"), folder, "model_summer.log")
    cpu["noise"] = run(ngspice("model_noise.sp"), folder, "model_noise.log")
    vvp, cpu["model"] = compile_model(folder)

    parameters = dda_figures(folder)
    parameters.update(summer_figures(folder))
    parameters["azb_ohm"] = azb_ohm(folder, parameters["cs"])
    parameters.update(noise_figures(folder, temperature))
    check_ranges(parameters)
    arguments = plusargs(parameters, vdd)
    gain, seconds = model_step(folder, vvp, arguments)
    cpu["model"] += seconds
    sndr, seconds = model_tone(folder, vvp, arguments)
    cpu["model"] += seconds
    psrr, seconds = model_psrr(folder, vvp, arguments)
    cpu["model"] += seconds

    cpu["chain"] = finish(chain_run, folder, "model_chain.log")
    transistors = chain_gain(folder)

    figures = {
        "gain": gain,
        "gain_error_pct": abs(gain - transistors) / abs(transistors) * 100,
        "sndr_db": sndr,
        "psrr_db": psrr,
        "chain_gain": transistors,
        **parameters,
        "sndr_samples": TONE_SAMPLES,
        **{f"cpu_{name}_s": seconds for name, seconds in cpu.items()},
    }
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, timing.TimingError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
