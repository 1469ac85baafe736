from pathlib import Path

import pytest

from spodex import layout

CASE = Path(__file__).parent / "cases" / "layout_routes.spice"


def femto(value):
    return value * 1e15


def test_values_with_suffixes():
    assert layout.value("2.5f") == pytest.approx(2.5e-15)
    assert layout.value("2.5fF") == pytest.approx(2.5e-15)
    assert layout.value("0.02p") == pytest.approx(2e-14)
    assert layout.value("3meg") == pytest.approx(3e6)
    assert layout.value("1e-14") == pytest.approx(1e-14)


@pytest.mark.parametrize("text", ["", "f", "abc", "1.2.3f", "nan", "--1f"])
def test_garbled_value_fails(text):
    with pytest.raises(ValueError):
        layout.value(text)


def test_totals_count_coupling_for_both_nets():
    totals = layout.net_capacitance(CASE.read_text())
    assert femto(totals["l1_0p"]) == pytest.approx(11.0)
    assert femto(totals["l1_0n"]) == pytest.approx(11.0)
    assert femto(totals["l1_5p"]) == pytest.approx(12.5)
    assert femto(totals["l1_2n"]) == pytest.approx(9.0)
    assert femto(totals["l2_1p"]) == pytest.approx(20.0)
    assert femto(totals["l2_1n"]) == pytest.approx(20.0)
    assert femto(totals["vss"]) == pytest.approx(10 * 16 + 2.5 - 1.0 + 20 + 21.5 + 20 + 20)


def test_spread_known_answer():
    totals = layout.net_capacitance(CASE.read_text())
    level1 = layout.spread(totals, layout.LEVEL1)
    assert femto(level1["pn"]) == pytest.approx(2.5)
    assert level1["pn_route"] == "l1_5"
    assert femto(level1["route"]) == pytest.approx(2.5)
    assert level1["high"] == "l1_5p"
    level2 = layout.spread(totals, layout.LEVEL2)
    assert femto(level2["pn"]) == pytest.approx(1.5)
    assert femto(level2["route"]) == pytest.approx(1.5)
    assert (level2["high"], level2["low"]) == ("l2_0n", "l2_1n")


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_spread_either_order(first, second):
    totals = {"a_0p": first, "a_0n": 4.0, "a_1p": second, "a_1n": 4.0}
    result = layout.spread(totals, ["a_0", "a_1"])
    assert result["pn"] == pytest.approx(1.0)
    assert result["route"] == pytest.approx(2.0)
    assert result["high"] == ("a_1p" if second > first else "a_0p")
    assert result["low"] == ("a_0p" if second > first else "a_1p")


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_pn_worst_either_order(first, second):
    totals = {"a_0p": 2.0, "a_0n": 2.0 + first, "a_1p": 2.0, "a_1n": 2.0 - second}
    result = layout.spread(totals, ["a_0", "a_1"])
    assert result["pn"] == pytest.approx(max(first, second))
    assert result["pn_route"] == ("a_1" if second > first else "a_0")


def test_report_prints_figures():
    text = layout.report(CASE.read_text())
    assert "l1_pn_fF = 2.500" in text
    assert "l1_route_fF = 2.500" in text
    assert "l2_pn_fF = 1.500" in text
    assert "l2_route_fF = 1.500" in text


def test_missing_net_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "l1_6n" not in line)
    with pytest.raises(ValueError, match="l1_6n"):
        layout.report(text)


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        layout.net_capacitance(CASE.read_text().replace("12.5f", "12,5f"))
    with pytest.raises(ValueError):
        layout.net_capacitance("C1 a b\n")


def test_no_capacitors_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        layout.net_capacitance("X1 a b c d sg13_lv_nmos w=1u l=0.13u\n")


def test_missing_file_fails(tmp_path, capsys):
    assert layout.main(["layout", str(tmp_path / "none.spice")]) == 1
    assert layout.main(["layout"]) == 2
    assert layout.main(["layout", str(CASE)]) == 0
    assert "l2_route_fF = 1.500" in capsys.readouterr().out
