"""Transmitter jitter: the quadrature sums, the level table and the stage figures."""

import numpy as np
import pytest

from spodex import jitter, ngspice, tx_jitter


def test_quadrature_known_answers():
    assert tx_jitter.quadrature(3e-13, 4e-13) == pytest.approx(5e-13)
    # 0.8 ps of strobe path with 0.4 ps from each transmitter is 0.98 ps, not 1.6 or 0.8
    assert tx_jitter.quadrature(0.8e-12, 0.4e-12, 0.4e-12) == pytest.approx(np.sqrt(0.96) * 1e-12)
    assert tx_jitter.quadrature(1e-12) == pytest.approx(1e-12)


def test_quadrature_rejects_a_missing_or_bad_part():
    for values in ((), (1e-12, 0.0), (1e-12, -1e-13), (1e-12, np.nan), (np.inf,)):
        with pytest.raises(ValueError):
            tx_jitter.quadrature(*values)


def test_crossing_jitter_known_answers_in_both_orders():
    # equal pads: the crossing moves by half of each pad's shift
    assert tx_jitter.crossing_jitter(1e-12, 1e-12, 10e9, 10e9) == pytest.approx(np.sqrt(2) / 2 * 1e-12)
    # a pad three times steeper carries three quarters of the weight
    first = tx_jitter.crossing_jitter(1e-12, 2e-12, 30e9, 10e9)
    second = tx_jitter.crossing_jitter(2e-12, 1e-12, 10e9, 30e9)
    assert first == pytest.approx(np.hypot(0.75, 0.5) * 1e-12)
    assert second == pytest.approx(first)
    assert tx_jitter.crossing_jitter(2e-12, 1e-12, 30e9, 10e9) == pytest.approx(np.hypot(1.5, 0.25) * 1e-12)
    with pytest.raises(ValueError):
        tx_jitter.crossing_jitter(1e-12, 1e-12, 0.0, 10e9)
    with pytest.raises(ValueError):
        tx_jitter.crossing_jitter(np.nan, 1e-12, 10e9, 10e9)


def level_table(nodes, levels):
    rows = [f"{k} {node} {level}" for k, (node, level) in enumerate(zip(nodes, levels))]
    return "\n".join(["stage node level"] + rows) + "\n"


def test_read_levels_from_the_deck_table(tmp_path):
    path = tmp_path / tx_jitter.LEVEL_TABLE
    levels = np.linspace(0.55, 0.65, len(tx_jitter.DQ_NODES))
    path.write_text(level_table(tx_jitter.DQ_NODES, levels).replace("0.65", "6.5E-01"))
    assert tx_jitter.read_levels(path, tx_jitter.DQ_NODES) == pytest.approx(levels)


def test_read_levels_rejects_missing_and_garbled_tables(tmp_path):
    nodes = tx_jitter.DQ_NODES
    levels = [0.6] * len(nodes)
    path = tmp_path / tx_jitter.LEVEL_TABLE
    with pytest.raises(ValueError):
        tx_jitter.read_levels(path, nodes)
    good = level_table(nodes, levels)
    garbled = (
        good.replace("stage node level", "node level"),
        "\n".join(good.split("\n")[:-2]) + "\n",
        good.replace("11 pad 0.6", "11 pad 0.6Note: Starting dynamic gmin stepping"),
        good.replace("11 pad 0.6", "11 pad nan"),
        good.replace("11 pad 0.6", "11 pd 0.6"),
        good.replace("3 ckb_3 0.6", "2 ckb_3 0.6"),
        "",
    )
    for text in garbled:
        path.write_text(text)
        with pytest.raises(ValueError):
            tx_jitter.read_levels(path, nodes)


def test_dqs_nodes_follow_the_pad():
    true, comp = tx_jitter.dqs_nodes("t"), tx_jitter.dqs_nodes("c")
    assert len(true) == len(comp) == len(tx_jitter.DQ_NODES)
    assert true[-1] == "t" and comp[-1] == "c"
    assert "xdqs.xdrv.pu_n_t" in true and "xdqs.xdrv.pd_c" in comp
    assert not set(true) & set(comp)


def test_noise_runs_hold_every_other_node():
    nodes = ("a", "b", "c")
    lines = tx_jitter.noise_runs(nodes, "Vinput", 20, 1e6, 1e11).split("\n")
    runs = [k for k, line in enumerate(lines) if line.startswith("noise ")]
    assert len(runs) == len(nodes)
    for k, at in enumerate(runs):
        assert lines[at] == f"noise v({nodes[k]}) Vinput dec 20 1e+06 1e+11"
        held = {line.split()[1] for line in lines[at - len(nodes) + 1:at]}
        assert held == {f"Rhold_{j}" for j in range(len(nodes)) if j != k}
        assert lines[at + 2] == f"wrdata {tx_jitter.noise_table(k)} onoise_spectrum"


def write_spectrum(path, freq, density):
    rows = [f"{f:.8e} {d:.8e}" for f, d in zip(freq, density)]
    path.write_text("\n".join([" frequency onoise_spectrum"] + rows) + "\n")


def test_stage_figures_known_answer(tmp_path):
    freq = np.geomspace(1e6, 1e13, 1401)
    density = 10e-9 / np.sqrt(1 + (freq / 1e9) ** 2)
    write_spectrum(tmp_path / tx_jitter.noise_table(0), freq, density)
    t = np.arange(0, 6e-9, 1e-12)
    phase = t % 1e-9
    # 0 to 1.2 V in 60 ps rising and 120 ps falling
    v = 1.2 * np.where(phase < 0.5e-9, np.clip(phase / 60e-12, 0, 1), 1 - np.clip((phase - 0.5e-9) / 120e-12, 0, 1))
    edges = {"time": t, "v(pad)": v}
    figures = tx_jitter.stage_figures(tmp_path, ("pad",), tx_jitter.node_slopes(edges, ("pad",), [0.6], 3e-9))
    node, noise, slope, rj = figures[0]
    expected = 10e-9 * np.sqrt(np.pi / 2 * 1e9)
    assert node == "pad"
    assert noise == pytest.approx(expected, rel=0.01)
    assert slope == pytest.approx(1.2 / 120e-12, rel=0.01)
    assert rj == pytest.approx(expected / (1.2 / 120e-12), rel=0.02)
    assert rj == pytest.approx(jitter.jitter(noise, {"rise": 1.2 / 60e-12, "fall": -1.2 / 120e-12}), rel=0.01)


def test_stage_figures_fail_on_a_missing_spectrum(tmp_path):
    t = np.arange(0, 6e-9, 1e-12)
    edges = {"time": t, "v(pad)": 0.6 + 0.6 * np.sin(2 * np.pi * t / 1e-9)}
    with pytest.raises(ngspice.SimulationError):
        tx_jitter.stage_figures(tmp_path, ("pad",), tx_jitter.node_slopes(edges, ("pad",), [0.6], 3e-9))


class FakeContext:
    """Stands in for the bench context: writes the level table the deck would and returns a log."""

    def __init__(self, workdir, pad_level, log=""):
        self.workdir = workdir
        self.vdd = 1.2
        self.pad_level = pad_level
        self.log = log

    def includes(self, *levels):
        return ""

    def template(self, name):
        from spodex.bench import ROOT
        return (ROOT / "benches" / f"{name}.sp").read_text()

    def simulate(self, name, deck):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        levels = [0.6] * (len(tx_jitter.DQ_NODES) - 1) + [self.pad_level]
        (folder / tx_jitter.LEVEL_TABLE).write_text(level_table(tx_jitter.DQ_NODES, levels))
        return self.log


def simulate_dq(ctx):
    nodes = tx_jitter.DQ_NODES
    return tx_jitter.simulate(ctx, "tx_jitter", "tx_jitter", (), nodes, "pad", nodes)


def test_simulate_fails_where_the_pad_missed_the_crossing(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not at the crossing"):
        simulate_dq(FakeContext(tmp_path, 0.9))


def test_simulate_fails_where_the_operating_point_failed(tmp_path):
    log = "Warning: source stepping failed\n"
    with pytest.raises(ngspice.SimulationError, match="did not converge"):
        simulate_dq(FakeContext(tmp_path, 0.6, log))


def test_simulate_fails_without_the_noise_tables(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        simulate_dq(FakeContext(tmp_path, 0.6))
