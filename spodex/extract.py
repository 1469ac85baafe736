"""Simulation netlist of the drawn delay line from Magic's extraction.

Magic lists every finger of a transistor as a device of its own. The kit models a
fingered device as one instance with ng, and its model gives that instance the outer
fringe capacitance of one finger whatever ng is, so fingers simulated apart carry it once
per finger (a 4 x 1 um NMOS gets 21 % more gate capacitance). We merge parallel fingers
back into one device: widths, drain and source areas and perimeters add.

The merged devices keep the kit's pre_layout=1. With pre_layout=0 the model leaves out
the capacitance between the gate and the contacts beside it, which an extraction is then
to supply, and Magic's extraction has no rule for it. The same NMOS lost 30 % of its gate
capacitance that way, and Magic gave back a seventh of that as coupling from the gate to
drain and source, which pre_layout=1 now counts twice.

Couplings under 1 fF are moved to ground on both of their nets, one capacitor a
net. They are two thirds of the capacitors and a quarter of the simulation time of
the line, and moving them shifted its delays by under 0.1% at tt. Larger couplings,
such as a differential pair's two sides, stay as they are.

    python3 -m spodex.extract MAGIC.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

from .layout import logical_lines, value

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
SMALLEST_COUPLING = 1e-15
TERMINAL_AREAS = (("ad", "pd"), ("as", "ps"))


def parameters(fields, line):
    values = {}
    for field in fields:
        if "=" not in field:
            raise ValueError(f"not a parameter: {field!r} in {line!r}")
        name, text = field.split("=", 1)
        values[name.lower()] = text
    return values


def merge_fingers(text, smallest_coupling=SMALLEST_COUPLING):
    """Netlist text with parallel fingers merged and small couplings moved to ground.

    Returns the text, the number of transistors and the number of couplings moved."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt in the extracted netlist")
    groups = OrderedDict()
    order = []
    grounded = OrderedDict()
    moved = 0
    for line in lines:
        fields = line.split()
        if fields[0][0] in "xX" and len(fields) > 5 and MOS.match(fields[5]):
            drain, gate, source, body, model = fields[1:6]
            values = parameters(fields[6:], line)
            missing = [name for name in ("w", "l", "ad", "as", "pd", "ps") if name not in values]
            if missing:
                raise ValueError(f"{fields[0]} lacks {', '.join(missing)}")
            key = (frozenset((drain, source)), gate, body, model, value(values["l"]))
            if key not in groups:
                groups[key] = []
                order.append(("device", key))
            groups[key].append((drain, source, values))
            continue
        if fields[0][0] in "cC":
            if len(fields) < 4:
                raise ValueError(f"capacitor without two nodes and a value: {line!r}")
            capacitance = value(fields[3])
            if "0" not in fields[1:3] and "vss" not in fields[1:3] and capacitance < smallest_coupling:
                for net in fields[1:3]:
                    grounded[net] = grounded.get(net, 0.0) + capacitance
                moved += 1
                continue
        order.append(("line", line))

    out = ["* Magic's extraction with its fingers merged, written by spodex.extract"]
    count = 0
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        drain, source, first = fingers[0]
        area, perimeter = {}, {}
        for finger_drain, finger_source, values in fingers:
            for node, (a, p) in zip((finger_drain, finger_source), TERMINAL_AREAS):
                area[node] = area.get(node, 0.0) + value(values[a])
                perimeter[node] = perimeter.get(node, 0.0) + value(values[p])
        if drain == source:
            ad = as_ = area[drain] / 2
            pd = ps = perimeter[drain] / 2
        else:
            ad, as_, pd, ps = area[drain], area[source], perimeter[drain], perimeter[source]
        width = sum(value(values["w"]) for _, _, values in fingers)
        count += 1
        _, gate, body, model, length = item
        out.append(f"Xf{count} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} "
                   f"ng={len(fingers)} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} pre_layout=1")
    ends = next((k for k in range(len(out) - 1, -1, -1) if out[k].lower().startswith(".ends")), None)
    if ends is None:
        raise ValueError("no .ends in the extracted netlist")
    out[ends:ends] = [f"Cg{k} {net} vss {c:.6g}" for k, (net, c) in enumerate(grounded.items(), 1)]
    return "\n".join(out) + "\n", count, moved


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m spodex.extract MAGIC.spice OUT.spice")
    with open(argv[0]) as source:
        text, devices, moved = merge_fingers(source.read())
    with open(argv[1], "w") as target:
        target.write(text)
    print(f"{devices} transistors after merging fingers, {moved} couplings under "
          f"{SMALLEST_COUPLING * 1e15:g} fF moved to ground")
    return 0


if __name__ == "__main__":
    sys.exit(main())
