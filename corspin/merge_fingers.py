"""Join the parallel fingers of a Magic extraction into multi-finger devices.

Magic writes every finger as a transistor of its own, so the drawn DDA's
extraction holds about 520 transistors where the schematic has 67, and a
chain transient runs six times longer. Fingers that share all four nets,
model, width and length become one device with nf fingers and their summed
junction areas and perimeters, which is how the schematic states them.
Capacitors, resistors and every net are kept as extracted.

python3 -m corspin.merge_fingers EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
JUNCTION = ("ad", "as", "pd", "ps")


SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[kmunpf])?", text.lower())
    if not found:
        raise MergeError(f"unreadable number '{text}'")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def parameters(text):
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        if not value:
            raise MergeError(f"unreadable device parameter '{item}'")
        values[name.lower()] = value
    return values


def merge(lines):
    """Lines of the merged netlist; a transistor line that can't be read is an error."""
    groups, order, others = {}, [], []
    for line in lines:
        if not line.startswith("X"):
            others.append(line)
            continue
        found = MOS.match(line)
        if not found:
            if "fet" in line.split()[5 if len(line.split()) > 5 else -1]:
                raise MergeError(f"unreadable transistor line: {line}")
            others.append(line)
            continue
        drain, gate, source, bulk, model, rest = found.groups()
        values = parameters(rest)
        if set(values) - set(JUNCTION) - {"w", "l"} or "w" not in values or "l" not in values:
            raise MergeError(f"unexpected parameters in: {line}")
        key = (model, gate, bulk, tuple(sorted((drain, source))), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "count": 0, **{name: 0.0 for name in JUNCTION}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        # a finger drawn the other way round has its drain on the group's source
        flipped = drain != group["drain"]
        for name in JUNCTION:
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flipped else name
            group[target] += number(values.get(name, "0"))

    devices = []
    for index, key in enumerate(order):
        model, gate, bulk, _, width, length = key
        group = groups[key]
        count = group["count"]
        devices.append(
            f"X{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"w={number(width) * count:.6g} l={length} nf={count} "
            + " ".join(f"{name}={group[name]:.6g}" for name in JUNCTION)
        )
    header = [line for line in others if line.startswith(("*", ".subckt"))]
    body = [line for line in others if not line.startswith(("*", ".subckt"))]
    return header + devices + body


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m corspin.merge_fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.exists():
        print(f"merge_fingers: {source} is missing", file=sys.stderr)
        return 1
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        print("merge_fingers: continuation lines are not expected in Magic's extraction", file=sys.stderr)
        return 1
    try:
        merged = merge(lines)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not any(line.startswith(".ends") for line in merged):
        print("merge_fingers: the netlist has no .ends", file=sys.stderr)
        return 1
    merged = ["* written by corspin/merge_fingers.py from " + source.name] + merged
    Path(argv[2]).write_text("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
