"""Crossed-corner table: reading signoff's values and run records, picking the worst, writing the doc."""

import json
import shutil
from pathlib import Path

import pytest

from spodex import crossed

CASES = Path(__file__).parent / "cases" / "crossed" / "runs"
TDEC = crossed.Row("sampler_tdec", "sampler", "sampler_tdec_max_ps", None, 350.0, "ps", "decision time")
DUTY = crossed.Row("duty", "strobe", "duty_pct", 47.0, 53.0, "%", "duty")
STEP = crossed.Row("dline_monotonic", "dline", "dline_min_step_ps", 0.0, None, "ps", "smallest step")
VREF = crossed.Row("vref_min", "sampler", "vref_min_v", None, None, "V", "Vref at code 0")


def copy_cases(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES, runs)
    return runs


# configuration

def test_config_corners_and_rows():
    corners, benches, rows = crossed.load_config()
    assert corners == ["slow_cold", "fast_hot_low", "ss_bcs_passives", "ff_wcs_passives"]
    assert benches == ["tx", "sampler", "dline", "strobe"]
    tdec = next(row for row in rows if row.name == "sampler_tdec")
    assert (tdec.bench, tdec.figure, tdec.low, tdec.high) == ("sampler", "sampler_tdec_max_ps", None, 350)


def test_config_row_of_unknown_bench_fails(tmp_path):
    text = crossed.CONFIG.read_text().replace('figure = "tx.tx_skew_ps"', 'figure = "nobench.tx_skew_ps"')
    path = tmp_path / "crossed.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="nobench"):
        crossed.load_config(path)


# values file

def test_values_known_answer():
    values, netlist = crossed.read_values(CASES / "slow_cold" / "sampler" / "spec" / "values.csv", "slow_cold")
    assert values["sampler_tdec"] == [359.0]
    assert values["vref_current"] == [62.5]
    assert values["vref_max"] == [0.855]
    assert netlist == "schematic"


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no values file"):
        crossed.read_values(tmp_path / "values.csv", "slow_cold")


@pytest.mark.parametrize("text, match", [
    ("", "header"),
    ("row;where;value;unit;netlist\n", "header"),
    ("row,where,value,unit,netlist\nsampler_tdec,slow_cold,359.0,ps\n", "4 fields"),
    ("row,where,value,unit,netlist\nsampler_tdec,slow_cold,0.Note: Starting,ps,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nsampler_tdec,slow_cold,nan,ps,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nsampler_tdec,tt,359.0,ps,schematic\n", "expected 'slow_cold'"),
    ("row,where,value,unit,netlist\na,slow_cold,1,ps,schematic\nb,slow_cold,2,ps,extracted\n", "netlists"),
])
def test_values_garbled_fails(tmp_path, text, match):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        crossed.read_values(path, "slow_cold")


# run records

def test_record_missing_key_fails(tmp_path):
    path = tmp_path / "sampler.json"
    path.write_text(json.dumps({"bench": "sampler", "corner": "slow_cold", "status": 0, "wall_s": 3.0,
                                "finished": "2026-12-21 00:25"}))
    with pytest.raises(ValueError, match="cpu_s"):
        crossed.read_record(path)


def test_record_garbled_fails(tmp_path):
    path = tmp_path / "sampler.json"
    path.write_text('{"bench": "sampler", ')
    with pytest.raises(ValueError):
        crossed.read_record(path)
    with pytest.raises(ValueError, match="no run record"):
        crossed.read_record(tmp_path / "none.json")


def test_run_known_answer():
    run = crossed.load_run(CASES, "sampler", "slow_cold")
    assert (run.status, run.cpu_s, run.wall_s) == (1, 41.5, 43.0)
    assert run.values["sampler_tdec"] == [359.0]


def test_run_of_another_corner_fails(tmp_path):
    runs = copy_cases(tmp_path)
    record = runs / "slow_cold" / "sampler.json"
    record.write_text(record.read_text().replace("slow_cold", "fast_hot_low"))
    with pytest.raises(ValueError, match="names sampler at fast_hot_low"):
        crossed.load_run(runs, "sampler", "slow_cold")


def test_run_without_values_fails(tmp_path):
    runs = copy_cases(tmp_path)
    (runs / "slow_cold" / "sampler" / "spec" / "values.csv").unlink()
    with pytest.raises(ValueError, match="no values file"):
        crossed.load_run(runs, "sampler", "slow_cold")


def test_failure_note():
    run = crossed.load_run(CASES, "tx", "slow_cold")
    assert run.values == {}
    assert run.note == "the command of bench tx exited with 1: SimulationError: bits differ from PRBS7 at every latency tried"
    assert crossed.failure_note("dline slow_cold: x = 1\n", "tx", "slow_cold") == "signoff printed no line for this run"


# worst and verdict

@pytest.mark.parametrize("values", [[175.0, 359.0], [359.0, 175.0]])
def test_worst_of_a_maximum(values):
    assert crossed.worst(values, None, 350.0) == 359.0


@pytest.mark.parametrize("values", [[12.0, -3.0], [-3.0, 12.0]])
def test_worst_of_a_minimum(values):
    assert crossed.worst(values, 0.0, None) == -3.0


@pytest.mark.parametrize("values", [[47.5, 52.0], [52.0, 47.5]])
def test_worst_of_a_range(values):
    assert crossed.worst(values, 47.0, 53.0) == 47.5


@pytest.mark.parametrize("values", [[46.0, 53.5], [53.5, 46.0]])
def test_worst_of_a_range_past_both_ends(values):
    assert crossed.worst(values, 47.0, 53.0) == 46.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        crossed.worst([], None, 350.0)


def test_meets():
    assert crossed.meets(350.0, None, 350.0)
    assert not crossed.meets(359.0, None, 350.0)
    assert not crossed.meets(175.0 * 2 + 1, None, 350.0)
    assert not crossed.meets(-3.0, 0.0, None)
    assert crossed.meets(3.0, 0.0, None)
    assert not crossed.meets(53.5, 47.0, 53.0)


# table and doc

def test_cells():
    run = crossed.load_run(CASES, "sampler", "slow_cold")
    assert crossed.cell(TDEC, run) == "**359 missed**"
    assert crossed.cell(VREF, run) == "0.285"
    assert crossed.cell(DUTY, run) == "not printed"
    assert crossed.cell(TDEC, None) == "not run"
    failed = crossed.load_run(CASES, "tx", "slow_cold")
    assert crossed.cell(crossed.Row("tx_skew", "tx", "tx_skew_ps", None, 30.0, "ps", ""), failed) == "failed"
    met = crossed.Run("dline", "slow_cold", 0, 1.0, 1.0, "", {"dline_monotonic": [9.4, 12.3]}, "schematic", "")
    assert crossed.cell(STEP, met) == "9.4"
    missed = crossed.Run("dline", "slow_cold", 1, 1.0, 1.0, "", {"dline_monotonic": [-3.0, 12.3]}, "schematic", "")
    assert crossed.cell(STEP, missed) == "**-3 missed**"


def test_table_lists_failures_and_cpu():
    runs = {(b, "slow_cold"): crossed.load_run(CASES, b, "slow_cold") for b in ("tx", "sampler")}
    text = crossed.table(["slow_cold"], ["tx", "sampler"], [TDEC], runs)
    assert "| sampler and Vref | decision time | at most 350 ps | **359 missed** |" in text
    assert "| tx | slow_cold | 2026-12-21 00:20 | 1 | 12 | 13 | none | the command of bench tx exited with 1" in text
    assert "| sampler | slow_cold | 2026-12-21 00:25 | 1 | 42 | 43 | schematic |  |" in text


def test_write_doc_keeps_written_text(tmp_path):
    path = tmp_path / "crossed.md"
    path.write_text(f"# Crossed\n\nAbove.\n\n{crossed.BEGIN}\nold table\n{crossed.END}\n\nBelow.\n")
    crossed.write_doc("new table", path)
    text = path.read_text()
    assert "old table" not in text and "new table" in text
    assert text.startswith("# Crossed\n\nAbove.\n") and text.endswith("Below.\n")


def test_write_doc_without_markers_fails(tmp_path):
    path = tmp_path / "crossed.md"
    path.write_text(f"# Crossed\n\n{crossed.END}\nno start\n{crossed.BEGIN}\n")
    with pytest.raises(ValueError, match="markers"):
        crossed.write_doc("new table", path)
