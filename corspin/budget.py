"""doc/budget.md from the runs of `make budget`: python3 -m corspin.budget FOLDER."""

import re
import sys
from pathlib import Path

import numpy as np

GROUPS = {
    "plate": "plate offset (5 mV) through the channels' gain mismatch",
    "switches": "spin switches, their drivers and the bias",
    "dda": "DDAs with their auto-zero switches",
    "sampler": "samplers",
    "summer": "summer",
}
RIPPLE_GROUPS = [group for group in GROUPS if group != "plate"]

NOISE_GROUPS = {
    "plate": "bench plate (2 kohm arms)",
    "switches": "spin and auto-zero switches",
    "dda": "DDA, with its divider",
    "sampler": "sampler (azb path and switches)",
    "summer": "summer (OTA, Caz, Cf and switches)",
    "bias": "bias",
    "adc_load": "ADC model (bench)",
}
CORNERS = ["typical", "slow_cold", "fast_hot"]

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class BudgetError(Exception):
    pass


def figures(path):
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def signed_by_sample(folder):
    """Signed zero-field error of each sample of one variant, in uV."""
    runs = sorted((folder / "spec" / "budget").glob("*_sample_*")) if folder.is_dir() else []
    if not runs:
        raise BudgetError(f"{folder} holds no sample of the budget bench")
    values = {}
    for run in runs:
        found = figures(run / "post.log")
        if "signed_uv" not in found or not np.isfinite(found["signed_uv"]):
            raise BudgetError(f"{run} printed no signed_uv")
        values[int(SAMPLE.search(run.name).group(1))] = found["signed_uv"]
    return values


def shares(base, without):
    """Per sample, what one group adds: the base minus the run without it."""
    if set(base) != set(without):
        raise BudgetError("the variants ran different samples")
    return {k: base[k] - without[k] for k in base}


def worst(values):
    return max(abs(v) for v in values.values())


def rms(values):
    return float(np.sqrt(np.mean(np.square(list(values.values())))))


def share_lines(systematic, rows, total_label, total):
    """Budget table: the matched run, each group's share, their sum and the designed run."""
    lines = ["| source | worst share, uV | RMS share, uV |", "|---|---|---|"]
    lines.append(f"| systematic (every group matched) | {worst(systematic):.1f} | {rms(systematic):.1f} |")
    lines += [f"| {GROUPS[group]} | {worst(values):.1f} | {rms(values):.1f} |" for group, values in rows.items()]
    summed = {k: systematic[k] + sum(values[k] for values in rows.values()) for k in total}
    lines.append(f"| sum of the rows above, sample by sample | {worst(summed):.1f} | {rms(summed):.1f} |")
    lines.append(f"| {total_label} | {worst(total):.1f} | {rms(total):.1f} |")
    return lines


def offset_budget(folder):
    design = signed_by_sample(folder / "design")
    matched = signed_by_sample(folder / "matched")
    rows = {group: shares(design, signed_by_sample(folder / group)) for group in GROUPS}
    return design, matched, rows


def ripple_budget(folder):
    """Ripple part of each sample (rippled run less the plain one), split the same way."""
    variants = ["design", "matched"] + RIPPLE_GROUPS
    plain = {group: signed_by_sample(folder / group) for group in variants}
    rippled = {group: signed_by_sample(folder / f"ripple_{group}") for group in variants}
    part = {group: shares(rippled[group], plain[group]) for group in plain}
    rows = {group: shares(part["design"], part[group]) for group in RIPPLE_GROUPS}
    return part["design"], part["matched"], rippled["design"], rows


def noise_budget(folder):
    table = {}
    for corner in CORNERS:
        found = figures(folder / "noise" / "spec" / "noise" / corner / "post.log")
        missing = [group for group in NOISE_GROUPS if f"block_{group}_uvrms" not in found]
        if "input_uvrms" not in found or missing:
            raise BudgetError(f"the noise run at {corner} printed no share for {missing or 'the total'}")
        table[corner] = found
    return table


# The split runs at typical and at the corner where the offset and ripple
# mismatch rows have their worst case
SPLIT_CORNERS = ["typical", "slow_cold"]


def commit_stamp(folder):
    """The commit the runs were made at, which must be clean of uncommitted changes."""
    path = folder / "commit"
    commit = path.read_text().strip() if path.is_file() else ""
    if not commit:
        raise BudgetError(f"{folder} has no commit stamp")
    if commit.endswith("-dirty"):
        raise BudgetError(f"the runs were made on uncommitted changes ({commit})")
    return commit


def corner_sections(folder, corner):
    design, matched, offset_rows = offset_budget(folder)
    ripple_part, ripple_matched, rippled, ripple_rows = ripple_budget(folder)
    lines = [f"## Residual offset at {corner}", ""]
    lines += share_lines(matched, offset_rows, "total (designed run)", design)
    lines += ["", f"## Supply ripple at {corner}", ""]
    lines += share_lines(ripple_matched, ripple_rows, "ripple part (designed run)", ripple_part)
    lines.append(f"| error under ripple, offset included | {worst(rippled):.1f} | |")
    lines += ["", f"### Per sample at {corner}", "", "| sample | designed, uV | " +
              " | ".join(f"{g}, uV" for g in offset_rows) + " | ripple part, uV |",
              "|---|---|" + "---|" * (len(offset_rows) + 1)]
    for k in sorted(design):
        lines.append(f"| {k} | {design[k]:.1f} | " +
                     " | ".join(f"{offset_rows[g][k]:.1f}" for g in offset_rows) +
                     f" | {ripple_part[k]:.1f} |")
    return lines + [""], len(design)


def report(folder):
    commit = commit_stamp(folder)
    sections = []
    samples = set()
    for corner in SPLIT_CORNERS:
        lines, count = corner_sections(folder / corner, corner)
        sections += lines
        samples.add(count)
    if len(samples) != 1:
        raise BudgetError("the corners ran different numbers of samples")
    noise = noise_budget(folder)

    lines = [
        "# Error budget runs",
        "",
        f"Generated by `make budget` (corspin/budget.py) at commit {commit}. Do not edit by hand.",
        "",
        f"The zero-field bench (benches/budget.sp) ran on mismatch samples 1 to {samples.pop()} at "
        f"{' and at '.join(SPLIT_CORNERS)}, "
        "once as designed, once with each group of blocks matched (its mismatch scale at zero) "
        "or with the plate offset removed, and once with every group matched. A group's share "
        "in a sample is the designed run's signed error less the error of the run without that "
        "group's mismatch. The shares need not add up to the designed run, because one group's "
        "mismatch can act on another's error (the plate offset, for one, reaches the output "
        "through the gain mismatch of the switches, DDAs and samplers, so their shares hold part "
        "of it too). Shares are input-referred, and the worst is over the samples. The schematics "
        "run everywhere except the DDA, which is its extraction.",
        "",
        "The ripple is the 50 mV peak-to-peak, 32 MHz square wave of the ripple bench at 19.5 ns "
        "after the clock, the worst delay of the ripple sweep at typical. The ripple part of a "
        "sample is its error with ripple less its error without.",
        "",
    ]
    lines += sections
    lines += [
        "## Noise",
        "",
        "The noise bench (benches/noise.sp) at each corner, nominal, with .noise's contribution "
        "of every device summed by block (corspin/noise.py). Each figure is input-referred "
        "and in uVrms within 1 MHz.",
        "",
        "| source | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for group, label in NOISE_GROUPS.items():
        lines.append(f"| {label} | " + " | ".join(f"{noise[c][f'block_{group}_uvrms']:.1f}" for c in CORNERS) + " |")
    lines.append("| total | " + " | ".join(f"{noise[c]['input_uvrms']:.1f}" for c in CORNERS) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m corspin.budget FOLDER", file=sys.stderr)
        return 2
    try:
        print(report(Path(argv[1])), end="")
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
