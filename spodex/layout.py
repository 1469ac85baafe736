"""Wiring capacitance of the drawn delay line's nets, from its extracted netlist.

A net's total is the sum of every capacitor element with the net on either side, so
a coupling capacitor counts for both of its nets. Devices (X lines) are not wiring and
are left out. The routes between mux levels must match within 2 fF a side (DR4).
"""

import math
import re
import sys

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

LEVEL1 = [f"l1_{k}" for k in range(8)]
LEVEL2 = [f"l2_{k}" for k in range(2)]


def value(text):
    """A SPICE number such as 2.5e-15, 2.5f or 2.5fF, in SI units."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number = float(match.group(1))
    if match.group(2):
        number *= SUFFIXES[match.group(2)]
    if not math.isfinite(number):
        raise ValueError(f"not a finite number: {text!r}")
    return number


def logical_lines(text):
    """Lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net_capacitance(text):
    """Total capacitance in farads of each net named by a capacitor element."""
    totals = {}
    capacitors = 0
    for line in logical_lines(text):
        if not line[0] in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"capacitor without two nodes and a value: {line!r}")
        name, first, second, size = fields[:4]
        if "=" in size:
            size = size.split("=", 1)[1]
        farads = value(size)
        if farads < 0:
            raise ValueError(f"negative capacitor: {line!r}")
        capacitors += 1
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    if capacitors == 0:
        raise ValueError("no capacitor elements: not an extracted netlist")
    return totals


def spread(totals, routes):
    """Largest p/n difference and largest difference between routes of one side."""
    missing = [f"{route}{side}" for route in routes for side in "pn" if f"{route}{side}" not in totals]
    if missing:
        raise ValueError(f"nets missing from the netlist: {' '.join(missing)}")
    pn_route = max(routes, key=lambda route: abs(totals[route + "p"] - totals[route + "n"]))
    pn = abs(totals[pn_route + "p"] - totals[pn_route + "n"])
    across = []
    for side in "pn":
        nets = [route + side for route in routes]
        high = max(nets, key=lambda net: totals[net])
        low = min(nets, key=lambda net: totals[net])
        across.append((totals[high] - totals[low], high, low))
    route_gap, high, low = max(across)
    return {"pn": pn, "pn_route": pn_route, "route": route_gap, "high": high, "low": low}


def report(text):
    totals = net_capacitance(text)
    lines = []
    for label, routes in (("l1", LEVEL1), ("l2", LEVEL2)):
        result = spread(totals, routes)
        for route in routes:
            for side in "pn":
                lines.append(f"{route}{side}_fF = {totals[route + side] * 1e15:.3f}")
        lines.append(f"{label}_pn_fF = {result['pn'] * 1e15:.3f}")
        lines.append(f"# largest p/n difference: {result['pn_route']}")
        lines.append(f"{label}_route_fF = {result['route'] * 1e15:.3f}")
        lines.append(f"# largest route difference: {result['high']} against {result['low']}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m spodex.layout EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        print(report(text))
    except (OSError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
