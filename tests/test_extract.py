import re
from pathlib import Path

import pytest

from spodex.extract import merge_fingers
from spodex.layout import value

CASE = Path(__file__).parent / "cases" / "extract_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[2]] = (fields[1], fields[3], dict(f.split("=") for f in fields[6:]))
    return found


def test_two_fingers_become_one_device_with_their_sums():
    text, count, _ = merge_fingers(CASE.read_text())
    assert count == 2
    drain, source, pair = devices(text)["a"]
    assert (drain, source) == ("out", "tail")
    assert value(pair["w"]) == pytest.approx(3e-6)
    assert pair["ng"] == "2"
    # out is the first finger's drain and the second's source: 0.3p + 0.3p
    assert value(pair["ad"]) == pytest.approx(0.6e-12)
    assert value(pair["as"]) == pytest.approx(1.0e-12)
    assert value(pair["pd"]) == pytest.approx(4.8e-6)
    assert value(pair["ps"]) == pytest.approx(7.2e-6)


def test_a_lone_device_keeps_its_size():
    text, _, _ = merge_fingers(CASE.read_text())
    _, _, lone = devices(text)["b"]
    assert value(lone["w"]) == pytest.approx(1e-6)
    assert lone["ng"] == "1"


def test_unequal_fingers_add_in_either_order():
    text = CASE.read_text().replace("as=0.3p ps=2.4u w=1.5u", "as=0.3p ps=2.4u w=0.5u")
    swapped = re.sub(r"^(X0 .*)\n(X1 .*)$", r"\2\n\1", text, flags=re.M)
    for case in (text, swapped):
        _, _, pair = devices(merge_fingers(case)[0])["a"]
        assert value(pair["w"]) == pytest.approx(2e-6)


def grounded(text):
    return {f[1]: value(f[3]) for f in (line.split() for line in text.splitlines()) if f and f[0].startswith("Cg")}


def test_small_couplings_move_to_ground_on_both_nets():
    text, _, moved = merge_fingers(CASE.read_text())
    assert moved == 2
    assert "C0 out vss 2.5f" in text and "C3 out tail 1.5f" in text
    assert "C1 a b" not in text and "C2 a out" not in text
    assert grounded(text) == pytest.approx({"a": 0.24e-15, "b": 0.04e-15, "out": 0.2e-15})
    assert text.strip().splitlines()[-1] == ".ends"


def test_missing_or_garbled_input_fails():
    text = CASE.read_text()
    with pytest.raises(ValueError):
        merge_fingers(text.replace(" w=1u", ""))
    with pytest.raises(ValueError):
        merge_fingers(text.replace("w=1u", "w=wide"))
    with pytest.raises(ValueError):
        merge_fingers(text.replace(".subckt cell a b out vdd vss", ""))
    with pytest.raises(ValueError):
        merge_fingers(text.replace("C0 out vss 2.5f", "C0 out vss"))
