"""Datasheet: values, limits, signoff's status, the view of each row, ports and registers."""

import shutil
from pathlib import Path

import pytest

from spodex import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet_case"
RUN = CASE / "runs" / "byte"


def copy_run(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case", tmp_path / "case" / "runs" / "byte"


def table_row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |")).strip("|").split("|")


# the view rule

@pytest.mark.parametrize("figure, cells, extracted, expected", [
    ("model.window_ui", ["dline_d2s"], True, "model"),
    ("lane.height_error_pct", ["dline_d2s"], True, "model"),
    ("model.rj_ps_rms", ["dline_d2s"], True, "model"),
    ("logic.failures", [], False, "logic"),
    ("model.dline_span_ps", ["dline_d2s", "rx_sampler"], True, "extracted"),
    ("model.dline_span_ps", ["dline_d2s", "rx_sampler"], False, "schematic"),
    ("model.tx_skew_ps", ["tx_drv", "dline_d2s"], True, "schematic"),
    ("model.sampler_aperture_ps", ["rx_sampler", "dline_d2s"], True, "schematic"),
    ("lane.vref_v", ["rx_vref", "dline_d2s"], True, "extracted"),
    ("strobe.duty_pct", ["dline_d2s"], True, "extracted"),
    ("block.span_ps", ["dline_d2s"], True, "extracted"),
    ("sampler.tdec_ps", ["rx_sampler"], True, "schematic"),
])
def test_view_rule(figure, cells, extracted, expected):
    assert datasheet.view(figure, cells, extracted) == expected


def test_view_needs_bench_and_name():
    with pytest.raises(ValueError):
        datasheet.view("window_ui", ["dline_d2s"], True)


def test_extracted_read_from_the_run_netlist(tmp_path):
    _, run = copy_run(tmp_path)
    assert datasheet.extracted_in(run, "strobe", "tt")
    (run / "spec" / "strobe" / "ss" / "cells.spice").write_text("* The cells of bench strobe\n* dline_d2s\n")
    assert not datasheet.extracted_in(run, "strobe", "ss")
    with pytest.raises(ValueError, match="no bench netlist"):
        datasheet.extracted_in(run, "strobe", "ff_sample_9")


# inputs

def test_values_known_answers():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    span = [v for v in values if v.row == "span"]
    assert [(v.where, v.value, v.unit) for v in span] == [("ff", 700.5, "ps")]
    sample = next(v for v in values if v.where == "tt sample 2")
    assert (sample.corner, sample.sample, sample.folder) == ("tt", True, "tt_sample_2")


@pytest.mark.parametrize("text, match", [
    ("row,where,value,unit\nspan,ff,700,ps\n", "header"),
    ("row,where,value,unit,netlist\nspan,ff,7oo,ps,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nspan,ff,700,ps\n", "fields"),
    ("row,where,value,unit,netlist\nspan,ff,nan,ps,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nspan,,700,ps,schematic\n", "missing"),
])
def test_values_garbled_fail(tmp_path, text, match):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        datasheet.read_values(path)


def test_config_merges_include():
    config = datasheet.load_config(CASE / "signoff" / "byte.toml", CASE)
    assert config.kind == "models"
    assert [c["name"] for c in config.corners] == ["tt", "ss", "ff"]
    assert config.bench_cells("strobe") == ["dline_d2s", "rx_sampler"]
    assert config.bench_cells("logic") == []
    with pytest.raises(ValueError, match="no bench"):
        config.bench_cells("flow")


def test_status_rows_must_match_the_configuration(tmp_path):
    root, run = copy_run(tmp_path)
    config = datasheet.load_config(root / "signoff" / "byte.toml", root)
    status = datasheet.read_status(run / "spec" / "table.md", config.specs)
    assert status["energy_stretch"] == "missed on the schematic (stretch)"
    assert status["duty_mismatch"] == "not measured"
    table = run / "spec" / "table.md"
    lines = table.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="was expected"):
        datasheet.read_status(table, config.specs)
    table.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="rows for"):
        datasheet.read_status(table, config.specs)


def test_unknown_status_fails(tmp_path):
    root, run = copy_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| met |", "| passed |"))
    config = datasheet.load_config(root / "signoff" / "byte.toml", root)
    with pytest.raises(ValueError, match="unknown status"):
        datasheet.read_status(table, config.specs)


# the rows table

def test_rows_known_answers():
    run = datasheet.load_run(RUN, CASE)
    text = "\n".join(datasheet.rows_table([run]))
    span = [cell.strip() for cell in table_row(text, "span")]
    assert span[4:] == ["", "", "700.5", "", "met", "extracted"]
    duty = [cell.strip() for cell in table_row(text, "duty")]
    assert duty[2:4] == ["47 to 53", "%"]
    assert duty[4:] == ["49.8 to 50.1", "50.2", "48", "", "met", "extracted"]
    mismatch = [cell.strip() for cell in table_row(text, "duty_mismatch")]
    assert mismatch[7:] == ["49.5 to 51.25 (2 of 3)", "not measured", "extracted"]
    window = [cell.strip() for cell in table_row(text, "window")]
    assert window[4:7] == ["0.9", "0.8", "0.95"]
    assert window[-1] == "model"
    assert [cell.strip() for cell in table_row(text, "skew")][-1] == "schematic"
    assert [cell.strip() for cell in table_row(text, "failures")][-1] == "logic"
    stretch = [cell.strip() for cell in table_row(text, "energy_stretch")]
    assert stretch[1] == "energy per DQ bit"
    assert stretch[2:4] == ["at most 2.5 at tt (stretch)", "pJ"]
    assert stretch[-2:] == ["missed (stretch)", "extracted"]
    routed = [cell.strip() for cell in table_row(text, "routed")]
    assert routed[4:] == ["no figure", "", "", "", "not measured", ""]


def test_mixed_views_are_both_shown(tmp_path):
    root, run = copy_run(tmp_path)
    (run / "spec" / "strobe" / "ss" / "cells.spice").write_text("* The cells of bench strobe\n* dline_d2s\n")
    text = "\n".join(datasheet.rows_table([datasheet.load_run(run, root)]))
    assert table_row(text, "duty")[-1].strip() == "extracted, schematic"


def test_value_of_an_unknown_row_fails(tmp_path):
    root, run = copy_run(tmp_path)
    with open(run / "spec" / "values.csv", "a") as file:
        file.write("nosuchrow,tt,1,,schematic\n")
    with pytest.raises(ValueError, match="nosuchrow"):
        datasheet.load_run(run, root)


def test_open_items_and_area():
    run = datasheet.load_run(RUN, CASE)
    notes = datasheet.open_items([run])
    assert notes == ["- duty_mismatch (error): 1 of 3 runs gave no value: at tt sample 3, the command of bench "
                     "strobe exited with 1", "- routed (fail): no flow script yet"]
    assert datasheet.drawn_area([run]) == 1234.5


def test_missing_area_fails(tmp_path):
    root, run = copy_run(tmp_path)
    (run / "report.json").write_text('{"checks": {}}')
    with pytest.raises(ValueError, match="area"):
        datasheet.drawn_area([datasheet.load_run(run, root)])


def test_conditions_and_assumptions():
    run = datasheet.load_run(RUN, CASE)
    text = "\n".join(datasheet.conditions(run.config))
    assert "from 1.14 to 1.26 V and from -40 to 125 C" in text
    assert "| ss | ss | 1.14 V | 125 C | wcs |" in text
    rows = datasheet.assumptions(run)
    assert rows[2] == "| random jitter of the strobe path at the trained code and of both transmitters, from their .noise | ps | 0.9 | 1.1 | 0.4 | model |"
    assert rows[3] == "| input-referred noise of the sampler: its input pairs from .noise and its latch estimated | mV | 0.7 | 0.8 | 0.6 | schematic |"


def test_limit_text():
    assert datasheet.limit_text({"min": 47, "max": 53, "unit": "%"}) == "47 to 53"
    assert datasheet.limit_text({"max": 0}) == "at most 0"
    assert datasheet.limit_text({"min": 600, "unit": "ps", "corners": ["ff"]}) == "at least 600 at ff"
    assert datasheet.limit_text({"min": 47, "samples": 30}) == "at least 47, 30 mismatch samples"
    assert datasheet.limit_text({"unit": "mV", "stretch": True}) == "no limit (stretch)"


# ports and registers

def test_rtl_ports(tmp_path):
    path = tmp_path / "top.sv"
    path.write_text("module top #(\n  parameter int PINS = 9\n) (\n  input  logic clk,\n"
                    "  output logic [PINS*6-1:0] code,\n  input  logic [7:0] address\n);\nendmodule\n")
    assert datasheet.rtl_ports(path) == [("clk", "input", 1), ("code", "output", 54), ("address", "input", 8)]
    path.write_text("module top (\n  input  logic [WIDTH-1:0] data\n);\nendmodule\n")
    with pytest.raises(ValueError, match="unknown name"):
        datasheet.rtl_ports(path)
    path.write_text("module top (\n  input  logic clk,\n  wire x\n);\nendmodule\n")
    with pytest.raises(ValueError, match="unread port"):
        datasheet.rtl_ports(path)


def test_registers_join_continued_rows(tmp_path):
    path = tmp_path / "regs.sv"
    path.write_text("// | address | name | fields |\n// |---|---|---|\n// | 0x00 | CTRL | 0 start, |\n"
                    "// |  |  | 1 enable |\n// | 0x04 | STATUS | 0 done |\nmodule regs; endmodule\n")
    assert datasheet.registers(path) == [["0x00", "CTRL", "0 start, 1 enable"], ["0x04", "STATUS", "0 done"]]
    path.write_text("// | address | name | fields |\n// |---|---|---|\n// | 0x00 | CTRL |\n")
    with pytest.raises(ValueError, match="cells"):
        datasheet.registers(path)


def test_project_ports_and_registers():
    names = [name for name, _, _ in datasheet.rtl_ports()]
    assert names[:3] == ["clk_word", "clk_ser", "rst_n"]
    assert datasheet.spice_ports("tx_dqs") == ["ck1g", "t", "c", "vdd", "vss"]
    rows = datasheet.registers()
    assert rows[0][:2] == ["0x00", "CTRL"]
    assert "retry_upper_first" in rows[0][2]


# the command

def test_missing_run_folder_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "spodex"), "--out", str(tmp_path / "out.md")]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_missing_values_fails(tmp_path, capsys):
    (tmp_path / "spodex" / "spec").mkdir(parents=True)
    assert datasheet.main([str(tmp_path / "spodex"), "--out", str(tmp_path / "out.md")]) == 1
    assert "no values file" in capsys.readouterr().err


def test_render_begins_with_its_command():
    run = datasheet.load_run(RUN, CASE)
    text = datasheet.render([run], "python3 -m spodex.datasheet runs/byte")
    assert text.splitlines()[0].startswith("Generated by `python3 -m spodex.datasheet runs/byte`")
    assert "1,234 um2" in text or "1,235 um2" in text
