"""The sampler's latch and reset noise referred to the input."""

import numpy as np
import pytest

from spodex import ngspice, sampler

KT_27 = 1.380649e-23 * 300.15


# kT/C

def test_kt_over_c_known_answers():
    assert sampler.kt_over_c(27, 1e-12) == pytest.approx(64.374e-6, rel=1e-4)
    assert sampler.kt_over_c(125, 20e-15) == pytest.approx(524.26e-6, rel=1e-4)
    assert sampler.kt_over_c(-40, 10e-15) == pytest.approx(np.sqrt(1.380649e-23 * 233.15 / 10e-15), rel=1e-9)


def test_kt_over_c_rejects_garbage():
    for temp, farads in ((27, 0.0), (27, -1e-15), (27, np.nan), (-300, 1e-15), (np.nan, 1e-15)):
        with pytest.raises(ValueError):
            sampler.kt_over_c(temp, farads)


# referral of one pair

def test_pair_noise_at_unit_gain_is_the_differential_kt_over_c():
    # moving 1 C across two 20 fF nodes sets up 1e14 V, so 1e14 V/C is a gain of one
    alone = sampler.pair_noise(1e14, 20e-15, 20e-15, 27, excess=0)
    assert alone == pytest.approx(np.sqrt(2 * KT_27 / 20e-15), rel=1e-6)
    assert alone == pytest.approx(0.64374e-3, rel=1e-4)
    assert sampler.pair_noise(1e14, 20e-15, 20e-15, 27, excess=2) == pytest.approx(1.11499e-3, rel=1e-4)
    assert sampler.pair_noise(2e14, 20e-15, 20e-15, 27, excess=0) == pytest.approx(2 * alone, rel=1e-9)


def test_pair_noise_of_the_tt_run():
    # 12.5 mV for 0.2 fC on pa and pb of 20.169 fF each
    assert sampler.pair_noise(12.5e-3 / 0.2e-15, 20.169e-15, 20.169e-15, 27) == pytest.approx(0.6998e-3, rel=1e-3)


def test_pair_noise_with_unequal_nodes_in_both_orders():
    # 10 and 30 fF: a gain of 0.75 on sqrt(kT * 1.333e14) = 0.7433 mV
    first = sampler.pair_noise(1e14, 10e-15, 30e-15, 27, excess=0)
    second = sampler.pair_noise(1e14, 30e-15, 10e-15, 27, excess=0)
    assert first == pytest.approx(0.55750e-3, rel=1e-4)
    assert second == pytest.approx(first, rel=1e-12)


def test_pair_noise_rejects_garbage():
    for args in ((-1e14, 20e-15, 20e-15, 27), (np.nan, 20e-15, 20e-15, 27), (1e14, 0.0, 20e-15, 27)):
        with pytest.raises(ValueError):
            sampler.pair_noise(*args)
    with pytest.raises(ValueError):
        sampler.pair_noise(1e14, 20e-15, 20e-15, 27, excess=-1)


# sensitivities from the thresholds

def thresholds(**shifts):
    """Thresholds (V) 5 mV above a plain sampler's, moved by shifts (V) on the named instances."""
    base = 5e-3
    found = {name: base + 10e-3 for name, pair, _ in sampler.latch_names() if pair}
    found[sampler.LATCH_REFERENCE] = base
    for name, shift in shifts.items():
        found[name] = base + shift
    return found


def test_sensitivity_takes_the_largest_shift_of_either_sign():
    found = thresholds(pa0=10e-3, pa1=12.5e-3, pa2=8e-3, oa0=-25e-3, oa1=-5e-3, oa2=2e-3)
    result = sampler.latch_sensitivities(found, charge=0.2e-15)
    assert result[("pa", "pb")] == pytest.approx(62.5e12, rel=1e-9)
    assert result[("oa", "ob")] == pytest.approx(125e12, rel=1e-9)
    assert sampler.latch_sensitivities(found, charge=0.4e-15)[("pa", "pb")] == pytest.approx(31.25e12, rel=1e-9)


def test_sensitivity_peaking_at_the_last_delay_raises():
    with pytest.raises(ValueError, match="last delay"):
        sampler.latch_sensitivities(thresholds(pa0=10e-3, pa1=11e-3, pa2=12e-3))
    with pytest.raises(ValueError):
        sampler.latch_sensitivities(thresholds(), charge=0.0)


# root-sum-square

def test_rss_with_unequal_parts_in_both_orders():
    assert sampler.rss([3e-3, 4e-3]) == pytest.approx(5e-3, rel=1e-12)
    assert sampler.rss([4e-3, 3e-3]) == pytest.approx(5e-3, rel=1e-12)
    assert sampler.rss([0.82e-3, 1.36e-3]) == pytest.approx(sampler.rss([1.36e-3, 0.82e-3]), rel=1e-12)
    assert sampler.rss([0.82e-3, 1.36e-3]) == pytest.approx(1.5881e-3, rel=1e-4)
    assert sampler.rss([2e-3]) == pytest.approx(2e-3)


def test_rss_rejects_garbage():
    for values in ([], [1e-3, -1e-3], [1e-3, np.nan], [[1e-3, 2e-3]]):
        with pytest.raises(ValueError):
            sampler.rss(values)


# tables

def cap_table(path, rows, header="node capacitance"):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


NODES = ["pa", "pb", "oa", "ob"]
GOOD = ["pa 2.0169e-14", "pb 2.0169e-14", "oa 9.6488e-15", "ob 9.6488e-15"]


def test_cap_table_known_answer(tmp_path):
    found = sampler.read_cap_table(cap_table(tmp_path / "c.txt", GOOD), NODES)
    assert found == {"pa": pytest.approx(20.169e-15), "pb": pytest.approx(20.169e-15),
                     "oa": pytest.approx(9.6488e-15), "ob": pytest.approx(9.6488e-15)}


@pytest.mark.parametrize("rows, header", [
    (GOOD[:3], "node capacitance"),
    (GOOD + ["pa 2e-14"], "node capacitance"),
    (GOOD[:3] + ["ob 9.6Note: gmin stepping"], "node capacitance"),
    (GOOD[:3] + ["ob -9.6e-15"], "node capacitance"),
    (GOOD[:3] + ["ob 0"], "node capacitance"),
    (GOOD[:3] + ["ob nan"], "node capacitance"),
    (GOOD[:3] + ["tp 1e-15"], "node capacitance"),
    (GOOD, "node cap"),
])
def test_cap_table_missing_or_garbled_raises(tmp_path, rows, header):
    with pytest.raises(ValueError):
        sampler.read_cap_table(cap_table(tmp_path / "c.txt", rows, header), NODES)


def test_missing_cap_table_raises(tmp_path):
    with pytest.raises(ValueError):
        sampler.read_cap_table(tmp_path / "none.txt", NODES)


# decks

class FakeContext:
    vdd = 1.2
    temp = 27.0

    def __init__(self, workdir=None, tables=None):
        self.workdir = workdir
        self.tables = tables or {}
        self.figures = {}
        self.decks = {}

    def includes(self, *levels):
        return ".include header\n.include cells"

    def simulate(self, name, deck):
        self.decks[name] = deck
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        for file, text in self.tables.get(name, {}).items():
            (folder / file).write_text(text)
        return ""

    def report(self, name, value):
        self.figures[name] = value


def test_charge_pulse_moves_the_charge_onto_the_first_node():
    line = sampler.charge_pulse("pa1", ("pa", "pb"), 20e-12)
    fields = line.split()
    assert fields[:3] == ["Iq_pa1", "xs_pa1.pb", "xs_pa1.pa"]
    amps, start = float(fields[4]), float(fields[5])
    assert amps * (sampler.LATCH_PULSE_FLAT + sampler.LATCH_PULSE_EDGE) == pytest.approx(sampler.LATCH_CHARGE, rel=1e-5)
    assert start == pytest.approx(sampler.CLK_DELAY + sampler.EDGE + 20e-12, rel=1e-6)


def test_cap_deck_steps_each_node_alone():
    deck = sampler.latch_cap_deck(FakeContext(), 0.6)
    for node in NODES:
        assert f"Vhold_{node} xsampler.{node} 0 dc 1.2 ac 0" in deck
        assert deck.count(f"alter @vhold_{node}[acmag] = 1") == 1
        assert deck.count(f"alter @vhold_{node}[acmag] = 0") == 1
        assert f"-imag(i(vhold_{node}))" in deck
    assert "Vclk clk 0 1.2" in deck


def test_latch_deck_has_one_reference_and_a_pulse_per_pair_and_delay():
    deck = sampler.latch_deck(FakeContext(), 0.6)
    assert deck.count("rx_sampler\n") == 1 + len(sampler.LATCH_PAIRS) * len(sampler.LATCH_DELAYS)
    assert deck.count("\nIq_") == len(sampler.LATCH_PAIRS) * len(sampler.LATCH_DELAYS)
    assert f"repeat {sampler.LATCH_STEPS}" in deck


def search_text(shifts):
    width = 2 * sampler.LATCH_RANGE / 2 ** sampler.LATCH_STEPS
    lines = ["name below above low high"]
    for name, _, _ in sampler.latch_names():
        middle = 5e-3 + shifts.get(name, 0.0)
        lines.append(f"{name} 0 1 {middle - width / 2:.6g} {middle + width / 2:.6g}")
    return "\n".join(lines) + "\n"


def test_latch_noise_reports_the_parts_and_their_rss(tmp_path):
    shifts = {"pa0": 10e-3, "pa1": 12.5e-3, "pa2": 8e-3, "oa0": 20e-3, "oa1": 30e-3, "oa2": 15e-3}
    tables = {"latch_cap": {sampler.CAP_TABLE: "node capacitance\n" + "\n".join(GOOD) + "\n"},
              "latch": {sampler.SEARCH_TABLE: search_text(shifts)}}
    ctx = FakeContext(tmp_path, tables)
    total = sampler.latch_noise(ctx, 0.6)
    p = sampler.pair_noise(12.5e-3 / sampler.LATCH_CHARGE, 20.169e-15, 20.169e-15, 27)
    o = sampler.pair_noise(30e-3 / sampler.LATCH_CHARGE, 9.6488e-15, 9.6488e-15, 27)
    assert total == pytest.approx(np.hypot(p, o), rel=1e-3)
    assert ctx.figures["sampler_latch_noise_mv_rms"] == pytest.approx(total * 1e3)
    assert ctx.figures["sampler_latch_sens_oa_ob_mv_per_fc"] == pytest.approx(150.0, rel=1e-3)
    assert ctx.figures["sampler_cap_pa_ff"] == pytest.approx(20.169)


def test_latch_noise_fails_on_a_missing_or_garbled_table(tmp_path):
    good_search = search_text({"pa0": 10e-3, "oa0": 20e-3})
    cases = [
        {"latch": {sampler.SEARCH_TABLE: good_search}},
        {"latch_cap": {sampler.CAP_TABLE: "node capacitance\n" + "\n".join(GOOD) + "\n"}},
        {"latch_cap": {sampler.CAP_TABLE: "node capacitance\npa 2e-14\n"},
         "latch": {sampler.SEARCH_TABLE: good_search}},
        {"latch_cap": {sampler.CAP_TABLE: "node capacitance\n" + "\n".join(GOOD) + "\n"},
         "latch": {sampler.SEARCH_TABLE: good_search.replace("oa1 0 1", "oa1 0 0")}},
    ]
    for k, tables in enumerate(cases):
        with pytest.raises(ngspice.SimulationError):
            sampler.latch_noise(FakeContext(tmp_path / str(k), tables), 0.6)
