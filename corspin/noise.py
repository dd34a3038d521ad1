"""Input-referred noise of one held sample, estimated from .noise in each held configuration.

ngspice has no periodic noise analysis, so each configuration that the
spinning cycle holds is run as a small-signal circuit, its output noise is
integrated as a sample would freeze it, and the events that .noise cannot see
are added by hand.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import raw, timing
from .measure import GAIN, MeasureError

BOLTZMANN = 1.380649e-23
CS = 1e-12
CF = 0.5e-12
R1_UNITS, R2_UNITS = 9, 1

# From the auto-zero sample to the sense sample of one DDA: channel A's azb opens at
# 14 h and its xfer at 15 h of the next phase, channel B's sense is frozen by the hold
# at 14 h of the next phase.
AUTOZERO_TO_SENSE = {"a": 17 * timing.HALF, "b": 16 * timing.HALF}

# The DDA that senses in the bench's sensing configuration, and the one that auto-zeroes
SENSE_DDA = ("xchb", "xamp", "xdda")
AUTOZERO_DDA = ("xdda",)

# The auto-zero sample's poly bypass opens at 6 h and azb at 14 h.
BYPASS_TO_FREEZE = 8 * timing.HALF

# A unit whose .noise is under this share of its thermal noise counts as silent.
SILENT_SHARE = 0.1

NUMBER = re.compile(r"^[-+0-9.eE]+$")


def read_spectrum(path):
    """Frequency and the two spectra written by wrdata."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"noise file {path} is missing or empty")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4 or not all(NUMBER.match(w) for w in words):
            raise MeasureError(f"noise file {path} has an unreadable line: {line.strip()[:60]}")
        rows.append([float(w) for w in words])
    data = np.array(rows)
    if len(data) < 2 or np.any(data[:, 0] != data[:, 2]) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"noise file {path} has no usable frequency axis")
    return data[:, 0], data[:, 1], data[:, 3]


def integrate(frequency, density):
    """Mean square from a density in V/rtHz, trapezoidal in frequency."""
    return float(np.trapezoid(np.asarray(density) ** 2, frequency))


def bandwidth_power(frequency, output, reference):
    """Integral of the squared transfer output/reference, in Hz."""
    return integrate(frequency, np.asarray(output) / np.asarray(reference))


def noise_time_constant(frequency, output, reference):
    """Time constant of the one-pole response whose noise bandwidth is that of output/reference."""
    gain = (np.asarray(output) / np.asarray(reference))[0] ** 2
    width = bandwidth_power(frequency, output, reference) / gain
    if not np.isfinite(width) or width <= 0:
        raise MeasureError("the transfer of a held configuration has no noise bandwidth")
    return 1 / (4 * width)


def fast_share(time_constant, delay):
    """Share of the fast state's excess variance left when a sample freezes delay after the switch.

    The variance relaxes from the fast state's towards the slow state's as exp(-2*t/tau).
    """
    if time_constant <= 0 or delay < 0:
        raise MeasureError("a slow time constant or a switch delay is not positive")
    return float(np.exp(-2 * delay / time_constant))


# res_high_po_5p73, 16 um long: about 56.5 ohm per um plus 68 ohm per end
DIVIDER_UNIT = 56.5 * 16 + 2 * 68


# Instance names of the noise bench, by the block that a budget line counts them in
GROUPS = {
    "xplate": "plate", "xplatebias": "plate",
    "xbin": "switches", "xbout": "switches", "xsp": "switches", "xsn": "switches",
    "xaz": "switches", "xazn": "switches", "xazp": "switches",
    "xazf": "switches", "xaznf": "switches",
    "xdda": "dda", "xddaf": "dda",
    "xsampler": "sampler", "xsamplerf": "sampler",
    "xnet": "summer", "xota": "summer", "xnetr": "summer", "xotar": "summer",
    "xbias": "bias", "xbias2": "bias",
    "xadc": "adc_load",
    "xunit": "probe", "xazbunit": "probe",
}
WRAPPERS = {"xchb", "xamp"}

# the devices' own contributions must add up to the total within this share
CONTRIBUTION_TOLERANCE = 0.01


def device_groups(names):
    """Budget group of every device's whole contribution, leaving out its components."""
    devices = [n for n in names if n.lower().startswith("onoise") and n.lower() != "onoise_spectrum"]
    known = {n.lower() for n in devices}
    groups = {}
    for name in devices:
        lower = name.lower()
        parent = max((lower[:i] for i, c in enumerate(lower) if c in "._" and lower[:i] in known),
                     key=len, default=None)
        if parent is not None:
            continue
        path = lower.split(".")[2:] if lower.startswith("onoise.") else lower.split(".")[1:]
        path = [segment for segment in path if segment not in WRAPPERS]
        if not path or path[0] not in GROUPS:
            raise MeasureError(f"noise contribution {name} belongs to no budget group")
        groups[name] = GROUPS[path[0]]
    return groups


def contributions(path):
    """Mean square at the output of each budget group, from a raw file of .noise with ptspersum."""
    vectors = raw.read_real(path)
    if "frequency" not in vectors:
        raise MeasureError(f"noise contributions {path} have no frequency axis")
    frequency = np.abs(vectors["frequency"])
    wave = {n: v for n, v in vectors.items() if n.lower().startswith("onoise")}
    total = next((wave[n] for n in wave if n.lower() == "onoise_spectrum"), None)
    if total is None:
        raise MeasureError(f"noise contributions {path} have no onoise_spectrum")
    shares = {}
    for name, group in device_groups(wave).items():
        shares[group] = shares.get(group, 0.0) + integrate(frequency, wave[name])
    whole = integrate(frequency, total)
    if not shares or abs(sum(shares.values()) / whole - 1) > CONTRIBUTION_TOLERANCE:
        raise MeasureError(f"noise contributions in {path} add up to {sum(shares.values()) / whole:.3f} "
                           "of the total")
    return shares, whole


def storage_gain(cs, cf):
    """Times an error frozen on Caz reaches the held output, once both channels' Cs have joined."""
    return 1 + 2 * cs / cf


def check_storage_gain(path, cs=CS, cf=CF):
    """The storage gain that the bench weighted v(caz) with must be the network's."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    found = re.findall(r"^storage_gain\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the run gives storage_gain {len(found)} times, not once")
    if abs(float(found[0]) - storage_gain(cs, cf)) > 1e-6:
        raise MeasureError(f"the bench weights Caz by {float(found[0]):g}, the network by {storage_gain(cs, cf):g}")
    return float(found[0])


def device_path(name):
    """Instance path of a contribution, and the vector's kind with its component."""
    words = name.lower().split(".")
    head = 2 if words[0] == "onoise" else 1
    return tuple(words[:head]), tuple(words[head:])


def flicker_spectra(vectors, prefix):
    """Flicker densities of every device under the instance path prefix, keyed by the rest of the path."""
    found = {}
    for name, wave in vectors.items():
        head, path = device_path(name)
        if not re.search(r"[._]1overf$", name.lower()) or path[:len(prefix)] != prefix:
            continue
        found[head + path[len(prefix):]] = np.abs(np.asarray(wave))
    return found


def correlated_flicker(frequency, sense, autozero, transfer, interval):
    """Flicker of one DDA in its sense sample less its auto-zero sample taken interval earlier.

    Both samples see the DDA's flicker through the same gain at low frequency, so each
    device's part reaches the held output as |S - T*A*exp(-j*w*interval)|^2. The sum of
    the two spectra and their cross term over the bench's frequency axis is returned.
    """
    if not sense or set(sense) != set(autozero):
        raise MeasureError("the sense and auto-zero runs give different sets of DDA flicker sources")
    frequency = np.asarray(frequency, dtype=float)
    both = sum(np.asarray(sense[k]) ** 2 + (transfer * np.asarray(autozero[k])) ** 2 for k in sense)
    cross = sum(2 * transfer * np.asarray(sense[k]) * np.asarray(autozero[k]) for k in sense)

    # The cross term is a smooth density times a cosine that turns every 1/interval,
    # so it is interpolated onto a linear grid fine enough for the cosine.
    step = 1 / (40 * interval)
    fine = np.unique(np.concatenate([
        np.geomspace(frequency[0], min(frequency[-1], 20 * step), 400),
        np.arange(frequency[0], frequency[-1], step), [frequency[-1]]]))
    positive = np.maximum(cross, 1e-300)
    cross_fine = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(positive)))
    cross_fine[cross_fine <= 1e-290] = 0.0
    independent = float(np.trapezoid(both, frequency))
    return independent, independent - float(np.trapezoid(cross_fine * np.cos(2 * np.pi * fine * interval), fine))


def estimate(folder, temperature, cap_factor):
    kt = BOLTZMANN * (temperature + 273.15)
    cs = CS * cap_factor
    cf = CF * cap_factor
    transfer = cs / cf

    f, sense_out, sense_in = read_spectrum(folder / "noise_sense.txt")
    f_az, az_out, az_in = read_spectrum(folder / "noise_az.txt")
    f_fast, fast_out, fast_in = read_spectrum(folder / "noise_az_fast.txt")
    f_st, store_out, _ = read_spectrum(folder / "noise_store.txt")
    gain_on_caz = check_storage_gain(folder / "storage_gain.txt", cs, cf)
    _, unit_out, _ = read_spectrum(folder / "noise_unit.txt")
    _, azb_unit_out, _ = read_spectrum(folder / "noise_azbunit.txt")

    unit = DIVIDER_UNIT
    silent = unit_out[0] ** 2 < SILENT_SHARE * 4 * kt * unit
    # the azb unit's value is not known here; any unit under 1 nV/rtHz is taken as silent
    azb_silent = azb_unit_out[0] < 1e-9
    parallel = unit * R1_UNITS * unit * R2_UNITS / (unit * (R1_UNITS + R2_UNITS))
    divider_density = 2 * 4 * kt * parallel if silent else 0.0

    parts = {}
    # two sensing events per sample (A at xfer_a opening, B at the hold)
    parts["sense"] = 2 * integrate(f, sense_out)
    parts["divider_sense"] = 2 * divider_density * bandwidth_power(f, sense_out, sense_in)
    # Two auto-zero samples on Cs, each returned through Cs/Cf. The bypass opens 8 h
    # before azb, and what the fast state froze beyond the slow state's noise decays
    # with the slow state's own time constant until then.
    slow = {"autozero": 2 * transfer ** 2 * integrate(f_az, az_out),
            "divider_autozero": 2 * transfer ** 2 * divider_density * bandwidth_power(f_az, az_out, az_in)}
    fast = {"autozero": 2 * transfer ** 2 * integrate(f_fast, fast_out),
            "divider_autozero": 2 * transfer ** 2 * divider_density * bandwidth_power(f_fast, fast_out, fast_in)}
    tau_slow = noise_time_constant(f_az, az_out, az_in)
    share = fast_share(tau_slow, BYPASS_TO_FREEZE)
    for name in slow:
        parts[name] = slow[name] + share * (fast[name] - slow[name])
    # the azb event's series poly is silent too, so its kT/C goes in whole
    parts["sampler_ktc"] = 2 * transfer ** 2 * (2 * kt / cs if azb_silent else 0.0)
    # the bench reads storage as the held output sees it: Caz times the storage gain, less Cf
    parts["summer_reset"] = integrate(f_st, store_out)

    # The DDA's flicker is common to its auto-zero and sense samples, so the pair
    # cancels most of it, where the lines above count the two samples as independent.
    sense_vectors = raw.read_real(folder / "noise_sense.raw")
    az_vectors = raw.read_real(folder / "noise_az.raw")
    if not np.allclose(np.abs(sense_vectors["frequency"]), np.abs(az_vectors["frequency"])):
        raise MeasureError("the sense and auto-zero runs have different frequency axes")
    flicker_sense = flicker_spectra(sense_vectors, SENSE_DDA)
    flicker_az = flicker_spectra(az_vectors, AUTOZERO_DDA)
    flicker_independent, flicker_weighted = 0.0, 0.0
    for interval in AUTOZERO_TO_SENSE.values():
        independent, weighted = correlated_flicker(np.abs(sense_vectors["frequency"]), flicker_sense, flicker_az,
                                                   transfer, interval)
        flicker_independent += independent
        flicker_weighted += weighted
    parts["dda_flicker_correlation"] = flicker_weighted - flicker_independent

    # each part's own noise split by the block that makes it
    budget = {}
    weights = {"noise_sense.raw": parts["sense"],
               "noise_az.raw": (1 - share) * slow["autozero"],
               "noise_az_fast.raw": share * fast["autozero"],
               "noise_store.raw": parts["summer_reset"]}
    for raw_name, weight in weights.items():
        shares, whole = contributions(folder / raw_name)
        for group, value in shares.items():
            budget[group] = budget.get(group, 0.0) + weight * value / whole
    budget["dda"] = (budget.get("dda", 0.0) + parts["divider_sense"] + parts["divider_autozero"]
                     + parts["dda_flicker_correlation"])
    budget["sampler"] = budget.get("sampler", 0.0) + parts["sampler_ktc"]

    total = sum(parts.values())
    figures = {"input_uvrms": np.sqrt(total) / GAIN * 1e6}
    for name, value in parts.items():
        if name != "dda_flicker_correlation":
            figures[f"{name}_uvrms"] = np.sqrt(value) / GAIN * 1e6
    uv2 = 1e12 / GAIN ** 2
    figures["dda_flicker_independent_uv2"] = flicker_independent * uv2
    figures["dda_flicker_weighted_uv2"] = flicker_weighted * uv2
    figures["storage_gain"] = gain_on_caz
    figures["autozero_fast_uvrms"] = np.sqrt(fast["autozero"]) / GAIN * 1e6
    figures["autozero_slow_uvrms"] = np.sqrt(slow["autozero"]) / GAIN * 1e6
    figures["autozero_tau_ns"] = tau_slow * 1e9
    figures["autozero_fast_share"] = share
    if budget.pop("probe", 0.0) > CONTRIBUTION_TOLERANCE * total:
        raise MeasureError("the lone poly units reach the outputs of the held configurations")
    for group, value in sorted(budget.items()):
        figures[f"block_{group}_uvrms"] = np.sqrt(value) / GAIN * 1e6
    figures["divider_unit_nv"] = unit_out[0] * 1e9
    figures["azb_unit_nv"] = azb_unit_out[0] * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    written = folder / "cap_factor.txt"
    try:
        text = written.read_text() if written.is_file() else ""
        match = re.search(r"^cap_factor\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise MeasureError("the run wrote no cap_factor")
        figures = estimate(folder, temperature, float(match.group(1)))
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("note: input noise is an estimate from .noise in each held configuration, "
          "with kT/C and silent poly units added by hand; the DDA's flicker is weighted for its "
          "correlated auto-zero and sense samples, not counted twice")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
