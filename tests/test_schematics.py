from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VREF_NETLIST = ROOT / "build" / "sch" / "rx_vref.spice"
TAPS = 64
LEVELS = 6
RAILS = {"vdd", "vss"}


def read_subcircuit(text):
    """Ports and devices of a one-subcircuit netlist, each device as (nets, model, parameters)."""
    ports, devices = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            break
        if ports is None or not words[0].upper().startswith("X"):
            raise ValueError(f"unexpected line: {line}")
        plain = [word for word in words[1:] if "=" not in word]
        fields = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0]] = (plain[:-1], plain[-1], fields)
    if ports is None or not devices:
        raise ValueError("no subcircuit in the netlist")
    return ports, devices


def ladder_taps(devices):
    """The ladder's nets from vss up to vdd, after checking that its segments form one chain."""
    resistors = {name: device for name, device in devices.items() if device[1] == "rppd"}
    for name, (nets, _, _) in resistors.items():
        if nets[0] == nets[1]:
            raise ValueError(f"{name} is shorted ({nets[0]})")

    chain, net, left = [], "vss", dict(resistors)
    while net != "vdd":
        touching = [name for name, (nets, _, _) in left.items() if net in nets[:2]]
        if len(touching) != 1:
            raise ValueError(f"{net}: {len(touching)} ladder segments go on from here, not 1")
        name = touching[0]
        nets = left.pop(name)[0]
        chain.append(name)
        net = nets[0] if nets[1] == net else nets[1]
        if net != "vdd":
            if net in RAILS:
                raise ValueError(f"{name} ends on {net}")
            chain.append(net)
    if left:
        raise ValueError(f"segments off the chain: {' '.join(sorted(left))}")

    segments, taps = chain[0::2], chain[1::2]
    if len(taps) != TAPS:
        raise ValueError(f"{len(taps)} taps, not {TAPS}")

    def size(name):
        fields = resistors[name][2]
        return tuple(fields.get(key) for key in ("w", "l", "m", "b"))

    units = {size(name) for name in segments[1:-1]}
    if len(units) != 1:
        raise ValueError(f"the {len(segments) - 2} unit segments differ in size: {sorted(units)}")
    if size(segments[0]) != size(segments[-1]):
        raise ValueError(f"the end segments differ: {size(segments[0])} and {size(segments[-1])}")
    return taps


def logic_levels(devices, inputs):
    """Levels of the static inverters' outputs, worked forward from the code pins."""
    levels = dict(inputs)
    pull_ups = {(nets[0], nets[1]) for nets, model, _ in devices.values() if model == "sg13_lv_pmos" and nets[2] == "vdd"}
    pull_downs = {(nets[0], nets[1]) for nets, model, _ in devices.values() if model == "sg13_lv_nmos" and nets[2] == "vss"}
    inverters = pull_ups & pull_downs
    changed = True
    while changed:
        changed = False
        for output, gate in inverters:
            if gate in levels and output not in levels:
                levels[output] = not levels[gate]
                changed = True
    return levels


def selected_taps(devices, taps, code, model):
    """The ladder taps that reach vref at this code through the switches of one half of the gates."""
    levels = logic_levels(devices, {f"code{bit}": bool(code >> bit & 1) for bit in range(LEVELS)})
    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    for name, (nets, kind, _) in devices.items():
        if kind != model or RAILS & {nets[0], nets[2]}:
            continue
        if nets[1] not in levels:
            raise ValueError(f"{name}: no logic level on its gate {nets[1]}")
        if levels[nets[1]] == (model == "sg13_lv_nmos"):
            joined[root(nets[0])] = root(nets[2])
    return [position for position, tap in enumerate(taps) if root(tap) == root("vref")]


def check_vref(text):
    ports, devices = read_subcircuit(text)
    expected = [f"code{bit}" for bit in range(LEVELS - 1, -1, -1)] + ["vref", "vdd", "vss"]
    if ports != expected:
        raise ValueError(f"ports {ports}, not {expected}")
    taps = ladder_taps(devices)
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for code in range(TAPS):
            reached = selected_taps(devices, taps, code, model)
            if reached != [code]:
                raise ValueError(f"code {code} joins vref to ladder positions {reached} through {model}")


@pytest.fixture(scope="module")
def built():
    if not VREF_NETLIST.is_file():
        pytest.fail(f"{VREF_NETLIST} is missing: run make netlists first")
    return VREF_NETLIST.read_text()


def test_rx_vref_ladder_and_tree_as_built(built):
    check_vref(built)


def test_rx_vref_ladder_has_its_units_in_one_chain(built):
    _, devices = read_subcircuit(built)
    taps = ladder_taps(devices)
    units = [name for name, (nets, model, _) in devices.items() if model == "rppd" and not RAILS & set(nets[:2])]
    assert len(taps) == 64 and len(units) == 63


# planted faults, each of which the check must catch

def without_line(text, start):
    lines = text.splitlines()
    assert sum(line.startswith(start) for line in lines) == 1
    return "\n".join(line for line in lines if not line.startswith(start))


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_missing_segment_fails(built):
    with pytest.raises(ValueError, match="segments go on"):
        check_vref(without_line(built, "XRunit[30] "))


def test_shorted_segment_fails(built):
    with pytest.raises(ValueError, match="shorted"):
        check_vref(replaced(built, "XRunit[30] tap[31] tap[30] ", "XRunit[30] tap[30] tap[30] "))


def test_segment_across_two_taps_fails(built):
    with pytest.raises(ValueError, match="segments go on"):
        check_vref(built.replace(".ends", "XRshort tap[40] tap[42] vss rppd w=2.8e-6 l=1e-6 m=1 b=0\n.ends"))


def test_odd_sized_unit_fails(built):
    line = "XRunit[12] tap[13] tap[12] vss rppd w=2.8e-6 l=1e-6 "
    with pytest.raises(ValueError, match="differ in size"):
        check_vref(replaced(built, line, line.replace("l=1e-6", "l=2e-6")))


def test_tap_off_the_tree_fails(built):
    with pytest.raises(ValueError, match="code 5 "):
        check_vref(replaced(built, "XMno0[2] node1[2] codet0 tap[5] ", "XMno0[2] node1[2] codet0 tap[4] "))


def test_tree_short_fails(built):
    with pytest.raises(ValueError, match="joins vref"):
        check_vref(built.replace("node1[4]", "node1[3]"))


def test_swapped_taps_fail(built):
    text = replaced(built, "XMno0[2] node1[2] codet0 tap[5] ", "XMno0[2] node1[2] codet0 tap[6] ")
    text = replaced(text, "XMne0[3] node1[3] codeb0 tap[6] ", "XMne0[3] node1[3] codeb0 tap[5] ")
    with pytest.raises(ValueError, match="code 5 "):
        check_vref(text)


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        check_vref("* no subcircuit here\nR1 a b 1k\n")

# nodes that a layout routes, each with its estimated wire load to vss
WIRE_LOADS = {
    "cml_bias": ("ibias", "pg", "nb", "ref", "u", "da", "x", "enb"),
}
UNITS = {"f": 1e-15, "p": 1e-12}


def wire_loads(text):
    """Farads of cparasitic to vss on each node of a netlist."""
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[3].lower() != "cparasitic":
            continue
        if fields[2] != "vss":
            raise ValueError(f"wire load to {fields[2]}, not vss: {line}")
        value = fields[4].lower().removeprefix("c=")
        loads[fields[1]] = loads.get(fields[1], 0.0) + float(value[:-1]) * UNITS[value[-1]]
    return loads


def test_wire_loads_parse():
    text = "XCWa a vss cparasitic C=2f\nXCWb b vss cparasitic C=1.5p\nXCWc a vss cparasitic C=3f\nXM1 a b c d m"
    loads = wire_loads(text)
    assert loads.keys() == {"a", "b"}
    assert abs(loads["a"] - 5e-15) < 1e-20 and abs(loads["b"] - 1.5e-12) < 1e-17
    with pytest.raises(ValueError):
        wire_loads("XCWa a vdd cparasitic C=2f")
    with pytest.raises((KeyError, ValueError)):
        wire_loads("XCWa a vss cparasitic C=2")


@pytest.mark.parametrize("cell", sorted(WIRE_LOADS))
def test_routed_nodes_carry_wire_loads(cell):
    loads = wire_loads((ROOT / "build" / "sch" / f"{cell}.spice").read_text())
    missing = [node for node in WIRE_LOADS[cell] if loads.get(node, 0.0) <= 0.0]
    assert not missing, f"{cell} has no wire load on {missing}"
