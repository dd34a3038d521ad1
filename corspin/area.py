"""Device area of the front end's cells: python3 -m corspin.area.

A cell that is not drawn is sized by the sum of its devices' areas (gate
W*L, MIM W*L, poly resistor width times length, a kit cell by its LEF
outline), which leaves out wiring, spacing and wells, so the drawn block
will be larger. The drawn DDA is given by its layout.
"""

import os
import re
import sys
from pathlib import Path

CELLS = ["tgate", "tgate_bias", "bias", "sampler", "summer_ota", "summer_net", "dda"]
LEVELS = ["spice/channel.spice", "spice/summer.spice", "spice/frontend.spice"]

RESISTOR_WIDTH = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")


class AreaError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """Body lines of each .subckt in a netlist."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line)
    return cells


def number(text):
    try:
        return float(text.strip("'"))
    except ValueError as error:
        raise AreaError(f"size {text} is not a number") from error


def device_area(words, params):
    """Area in um2 of one kit device line, or None for an instance of a cell."""
    model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    count = number(params.get("m", "1")) * number(params.get("mult", "1"))
    if "fet" in model:
        return number(params["W"]) * number(params["L"]) * count
    if model.startswith("sky130_fd_pr__cap_mim"):
        return number(params["W"]) * number(params["L"]) * number(params.get("MF", "1")) * count
    if model.startswith("sky130_fd_pr__res_high_po_"):
        width = RESISTOR_WIDTH.get(model.rsplit("_", 1)[1])
        if width is None:
            raise AreaError(f"resistor {model} has no known width")
        return width * number(params["L"]) * count
    raise AreaError(f"device {model} has no area rule")


def cell_areas(netlists, kit_cells):
    """Area of every subcircuit, its instances included."""
    bodies = {}
    for text in netlists:
        bodies.update(subcircuits(text))
    areas = {}

    def area(name, stack=()):
        if name in areas:
            return areas[name]
        if name in kit_cells:
            return kit_cells[name]
        if name not in bodies:
            raise AreaError(f"cell {name} is not in the netlists")
        if name in stack:
            raise AreaError(f"cell {name} contains itself")
        total = 0.0
        for line in bodies[name]:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            params = {k: v for k, v in PARAMETER.findall(line)}
            device = device_area(words, params)
            if device is None:
                cell = [w for w in words[1:] if "=" not in w][-1]
                device = area(cell, stack + (name,))
            total += device
        areas[name] = total
        return total

    for name in bodies:
        area(name)
    return areas


def kit_cell_areas(lef):
    """Outline area of each standard cell in a LEF."""
    areas, name = {}, None
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            name = words[1]
        elif name and len(words) >= 4 and words[0] == "SIZE":
            areas[name] = float(words[1]) * float(words[3])
    if not areas:
        raise AreaError(f"{lef} has no cell outlines")
    return areas


def main():
    root = Path(".")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lef = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    try:
        netlists = [(root / "build/xschem" / f"{cell}.spice").read_text() for cell in CELLS]
        netlists += [(root / level).read_text() for level in LEVELS]
        areas = cell_areas(netlists, kit_cell_areas(lef))
    except (OSError, AreaError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for name in CELLS + ["channel", "summer", "frontend"]:
        print(f"{name}_device_um2 = {areas[name]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
