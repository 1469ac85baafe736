"""Block runs shared between the model and lane benches."""

import pytest

from spodex import ngspice, simcache


def fake_simulator(calls):
    def simulate(deck, workdir, name):
        calls.append(str(workdir))
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / f"{name}.sp").write_text(deck)
        (workdir / f"{name}.log").write_text(f"log of run {len(calls)}\n")
        (workdir / "table.txt").write_text(f"time v\n0 {len(calls)}\n")
        return f"log of run {len(calls)}\n"
    return simulate


def bench_files(tmp_path, bench, cells_text):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".option seed=1\n.temp 27\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells_text}")
    return folder


def deck_for(folder):
    return f"* block deck\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\nV1 a 0 1\n.end\n"


def test_second_bench_copies_the_first_run(tmp_path):
    calls = []
    model = bench_files(tmp_path, "model", "R1 a 0 1k\n")
    lane = bench_files(tmp_path, "lane", "R1 a 0 1k\n")
    store = tmp_path / "store"
    first = simcache.run(deck_for(model), model / "tx", "tx", store, fake_simulator(calls))
    second = simcache.run(deck_for(lane), lane / "tx", "tx", store, fake_simulator(calls))
    assert calls == [str(model / "tx")]
    assert first == second == "log of run 1\n"
    assert (lane / "tx" / "table.txt").read_text() == "time v\n0 1\n"
    assert str(lane / "header.spice") in (lane / "tx" / "tx.sp").read_text()


def test_a_changed_netlist_is_simulated_again(tmp_path):
    calls = []
    model = bench_files(tmp_path, "model", "R1 a 0 1k\n")
    lane = bench_files(tmp_path, "lane", "R1 a 0 2k\n")
    store = tmp_path / "store"
    simcache.run(deck_for(model), model / "tx", "tx", store, fake_simulator(calls))
    simcache.run(deck_for(lane), lane / "tx", "tx", store, fake_simulator(calls))
    assert len(calls) == 2
    assert (lane / "tx" / "table.txt").read_text() == "time v\n0 2\n"


def test_a_changed_header_seed_is_simulated_again(tmp_path):
    calls = []
    model = bench_files(tmp_path, "model", "R1 a 0 1k\n")
    lane = bench_files(tmp_path, "lane", "R1 a 0 1k\n")
    (lane / "header.spice").write_text(".option seed=2\n.temp 27\n")
    store = tmp_path / "store"
    simcache.run(deck_for(model), model / "tx", "tx", store, fake_simulator(calls))
    simcache.run(deck_for(lane), lane / "tx", "tx", store, fake_simulator(calls))
    assert len(calls) == 2


def test_a_failed_run_is_not_kept(tmp_path):
    model = bench_files(tmp_path, "model", "R1 a 0 1k\n")
    lane = bench_files(tmp_path, "lane", "R1 a 0 1k\n")
    store = tmp_path / "store"

    def failing(deck, workdir, name):
        workdir.mkdir(parents=True, exist_ok=True)
        raise ngspice.SimulationError("timestep too small")

    with pytest.raises(ngspice.SimulationError):
        simcache.run(deck_for(model), model / "tx", "tx", store, failing)
    calls = []
    simcache.run(deck_for(lane), lane / "tx", "tx", store, fake_simulator(calls))
    assert calls == [str(lane / "tx")]


def test_a_missing_include_fails(tmp_path):
    deck = f"* deck\n.include {tmp_path / 'absent.spice'}\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="missing"):
        simcache.run(deck, tmp_path / "run", "run", tmp_path / "store", fake_simulator([]))


def test_kit_files_stay_as_paths(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.lib").write_text("* kit models\n.model n nmos\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    text = simcache.expand(f".include {kit / 'models.lib'}\nR1 a 0 1\n")
    assert f".include {kit / 'models.lib'}" in text
    assert ".model n nmos" not in text
