import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_rx_vref", ROOT / "xschem" / "gen_rx_vref.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rx_vref_sheet_is_the_generator_output(tmp_path):
    load_generator().main(tmp_path / "rx_vref.sch")
    assert (tmp_path / "rx_vref.sch").read_text() == (ROOT / "xschem" / "rx_vref.sch").read_text()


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

