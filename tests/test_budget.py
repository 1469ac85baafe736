"""Energy and sampling-instant budget from the benches' printed figures."""

import shutil
from pathlib import Path

import pytest

from spodex import budget, datasheet

CASE = Path(__file__).parent / "cases" / "budget_case"
RUN = CASE / "runs" / "byte"


def figures(run=RUN, root=CASE):
    return budget.Figures(run, datasheet.load_config(root / "signoff" / "byte.toml", root))


def copy_run(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case", tmp_path / "case" / "runs" / "byte"


def item(items, start):
    return next(i for i in items if i.name.startswith(start))


# reading the logs

def test_read_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("codes: trained\nduty_pct = 49.5\nduty_pct = 50.5\nTraceback (most recent call last):\n"
                    "cpu_s = 12\n")
    assert budget.read_figures(path) == {"duty_pct": [49.5, 50.5], "cpu_s": [12.0]}


@pytest.mark.parametrize("line", ["duty_pct = 49.5x", "duty_pct = nan"])
def test_garbled_figure_fails(tmp_path, line):
    path = tmp_path / "command.log"
    path.write_text(f"{line}\n")
    with pytest.raises(ValueError, match="not a number"):
        budget.read_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench log"):
        budget.read_figures(tmp_path / "command.log")


def test_figure_missing_at_one_corner_fails(tmp_path):
    root, run = copy_run(tmp_path)
    log = run / "spec" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("eye_width_ui", "eye_height_mv"))
    with pytest.raises(ValueError, match="no eye_width_ui at ss"):
        budget.timing_items(figures(run, root))


def test_figure_printed_twice_fails(tmp_path):
    root, run = copy_run(tmp_path)
    log = run / "spec" / "model" / "ff" / "command.log"
    log.write_text(log.read_text() + "tx_skew_ps = 1\n")
    with pytest.raises(ValueError, match="tx_skew_ps 2 times at ff"):
        budget.timing_items(figures(run, root))


def test_views_that_differ_between_corners_fail(tmp_path):
    root, run = copy_run(tmp_path)
    (run / "spec" / "strobe" / "ff" / "cells.spice").write_text("* The cells of bench strobe\n* dline_d2s\n")
    with pytest.raises(ValueError, match="views"):
        budget.energy_items(figures(run, root))


# energy

def test_ninth_of_the_strobe_energy():
    assert budget.ninth_pj(9.0, 1.2) == pytest.approx(0.6)


def test_energy_known_answers():
    lane, blocks = budget.energy_items(figures())
    assert item(lane, "DQ transmitter").values == pytest.approx({"tt": 0.6, "ss": 1.2, "ff": 1.8})
    assert item(lane, "DQ transmitter").view == "extracted"
    assert item(lane, "total").values == pytest.approx({"tt": 1.5, "ss": 3.0, "ff": 4.5})
    assert item(lane, "margin to 3.6").values == pytest.approx({"tt": 2.1, "ss": 0.6, "ff": -0.9})
    assert item(lane, "margin to the 2.5").values == pytest.approx({"tt": 1.0, "ss": -0.5, "ff": -2.0})

    # the highest strobe current of each corner, wherever it was printed, at that corner's supply
    strobe = item(blocks, "a ninth of the strobe receive path")
    assert strobe.values == pytest.approx({"tt": 9.3 * 1.2 * 0.5 / 9, "ss": 18.6 * 1.0 * 0.5 / 9,
                                           "ff": 27.9 * 1.5 * 0.5 / 9})
    assert item(blocks, "dline_d2s").values["tt"] == pytest.approx(0.3)
    assert item(blocks, "DQ transmitter alone").view == "schematic"


# sampling instant

def test_timing_known_answers():
    items, parts = budget.timing_items(figures())
    assert item(items, "DQ to DQS").values == pytest.approx({"tt": 2, "ss": 4, "ff": 6})
    assert item(items, "DQ to DQS").view == "schematic"
    assert item(items, "TX, channel").values == pytest.approx({"tt": 25, "ss": 50, "ff": 75})
    assert item(items, "TX, channel").view == "extracted"

    # the eye's centre lies 50 ps after the clock edge and the sampler decides 40 ps after it
    assert item(items, "strobe-path delay").values == pytest.approx({"tt": 20, "ss": 40, "ff": 60})
    assert item(items, "random jitter of the strobe path").values == pytest.approx({"tt": 14.068, "ss": 28.136, "ff": 42.204})

    # the worst skew printed first at tt and last at ff
    assert item(items, "clk_e to clk_o").values == pytest.approx({"tt": 3, "ss": 6, "ff": 9})
    assert item(items, "sampler aperture, even").values == pytest.approx({"tt": 1, "ss": 1, "ff": 1})

    # duty 49.0 % is the worst whether it comes first (tt) or last (ss)
    assert item(parts, "duty error").values == pytest.approx({"tt": 10, "ss": 10, "ff": 10})
    assert not item(parts, "duty error").counted
    assert item(parts, "ser8 even").values == pytest.approx({"tt": 2, "ss": 4, "ff": 6})
    assert item(parts, "far-end").values == pytest.approx({"tt": 1, "ss": 2, "ff": 3})

    spent, margin = budget.margins(items + parts, ["tt", "ss", "ff"])
    assert spent == pytest.approx({"tt": 65.068, "ss": 129.136, "ff": 193.204})
    assert margin["tt"] == pytest.approx(434.932)


def test_render_states_what_is_not_printed():
    text = budget.render(figures(), "python3 -m spodex.budget runs/byte")
    assert text.splitlines()[0].startswith("Generated by `python3 -m spodex.budget runs/byte`")
    for line in budget.ENERGY_UNPRINTED + budget.TIMING_UNPRINTED:
        assert f"- {line}" in text
    assert "| margin against the 500 ps UI | 434.93 | 370.86 | 306.80 |" in text


# the command

def test_missing_run_folder_fails(tmp_path, capsys):
    assert budget.main([str(tmp_path / "spodex"), "--out", str(tmp_path / "out.md")]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_missing_values_fails(tmp_path, capsys):
    root, run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    assert budget.main([str(run), "--out", str(tmp_path / "out.md")]) == 1
    assert "no values file" in capsys.readouterr().err
