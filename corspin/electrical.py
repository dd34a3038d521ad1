"""The datasheet's electrical table from signoff's values: python3 -m corspin.electrical VALUES.CSV.

Each row gives the least, the typical and the largest value that the run
printed over its corners, temperatures and mismatch samples. Typical is the
nominal run at the typical corner, or the median of its samples.
"""

import csv
import statistics
import sys
from pathlib import Path

# row: (parameter, what it was simulated on)
ROWS = {
    "gain": ("gain, VOUT / VH", "schematic, DDA extracted"),
    "function_typical": ("error on a 100 kHz full-scale sine, of full scale", "schematic, DDA extracted"),
    "function_corners": ("error on a full-scale plate step, of full scale", "schematic, DDA extracted"),
    "settling": ("settling error 200 ns after a phase edge (full-scale step)", "schematic, DDA extracted"),
    "offset": ("residual offset, input-referred, magnitude in each mismatch sample", "schematic, DDA extracted"),
    "noise": ("input-referred noise within 1 MHz (estimate from .noise)", "schematic, DDA extracted"),
    "ripple": ("error under 50 mV, 32 MHz supply ripple at 0 ns, nominal", "schematic, DDA extracted"),
    "ripple_phase": ("error under ripple, delay swept over 31.25 ns", "schematic, DDA extracted"),
    "ripple_mismatch": ("error under ripple, mismatch run, delays d0 and d0 + h", "schematic, DDA extracted"),
    "psrr": ("PSRR at 100 kHz, input-referred, mismatch run", "schematic, DDA extracted"),
    "supply_current": ("supply current (plate bias excluded)", "schematic, DDA extracted"),
    "dda_pm": ("DDA loop phase margin", "DDA extracted"),
    "summer_pm": ("summer loop phase margin, transfer and storage", "schematic"),
    "dda_cm_pm": ("DDA common-mode loop phase margin", "DDA extracted"),
    "summer_cm_pm": ("summer common-mode loop phase margin", "schematic"),
    "dda_cm_range": ("DDA fold current that its CMFB still supplies within 400 mV of VCM, mismatch run",
                     "schematic, DDA extracted"),
    "dda_cm_return": ("DDA output CM change after that current is gone, mismatch run", "schematic, DDA extracted"),
    "sense_switch_ron": ("sense and auto-zero switch on-resistance at VDD/2", "schematic"),
    "bias_switch_drop": ("plate bias switch drop at 200 uA", "schematic"),
    "vcm_accuracy": ("VCM against VDD/2", "schematic"),
    "startup_first_error": ("first flagged sample after a 20 us supply ramp, error against 40*VH",
                            "schematic, DDA extracted"),
    "startup_current": ("supply current after that start-up against a 0.5 us ramp", "schematic, DDA extracted"),
    "model_gain": ("model gain against the transistor chain", "model and schematic, DDA extracted"),
    "model_own_gain": ("model gain, VOUT / VH", "model"),
    "sndr": ("SNDR, full-scale 100 kHz tone within 1 MHz", "model"),
}


class ValuesError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing")
    table = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValuesError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}: {line['row']} at {line['where']} is not a number") from None
            table.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not table:
        raise ValuesError(f"{path} holds no value")
    return table


def typical(entries):
    nominal = [v for where, v, _ in entries if where == "typical"]
    if nominal:
        return nominal[0]
    samples = [v for where, v, _ in entries if where.startswith("typical ")]
    return statistics.median(samples) if samples else None


def table(values):
    lines = ["| parameter | min | typ | max | unit | simulated on |", "|---|---|---|---|---|---|"]
    for row, (label, netlist) in ROWS.items():
        if row not in values:
            continue
        entries = values[row]
        numbers = [v for _, v, _ in entries]
        typ = typical(entries)
        lines.append(f"| {label} | {min(numbers):.4g} | {'' if typ is None else f'{typ:.4g}'} | "
                     f"{max(numbers):.4g} | {entries[0][2]} | {netlist} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(read_values(argv[1])), end="")
    except ValuesError as error:
        print(f"electrical: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
