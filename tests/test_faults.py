import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from spodex import linkmodel

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


def load_window():
    spec = importlib.util.spec_from_file_location("model_window", FAULTS / "model_window.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


window = load_window()


# planted patches

def test_every_fault_has_a_patch():
    names = {path.name for path in PATCHES}
    assert {"logic_watchdog_bug.patch", "layout_via1_bug.patch", "dcc_filters_bug.patch",
            "clk_drv_pulldown_bug.patch"} <= names


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    lines = patch.read_text().split("\n")
    assert lines[0].startswith("# Deliberate test bug: ")
    header = []
    for line in lines:
        if not line.startswith("#"):
            break
        header.append(line)
    assert len(header) >= 2
    assert lines[len(header)].startswith("--- a/")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout.lower()


def test_a_stale_patch_fails_to_apply(tmp_path):
    patch = tmp_path / "stale.patch"
    lines = PATCHES[0].read_text().split("\n")
    removed = next(k for k, line in enumerate(lines) if line.startswith("-") and not line.startswith("---"))
    lines[removed] += " nokit"
    patch.write_text("\n".join(lines))
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0


# the model fault's window command

@pytest.fixture(scope="module")
def base():
    return linkmodel.read_params(window.BASE_PARAMS)


def test_strobe_path_replaces_duty_and_code0(base):
    moved = window.with_strobe_path(base, 71.5, 1250.0)
    assert moved.duty_pct == 71.5
    assert moved.dline_s[0] == pytest.approx(1250e-12)
    assert np.allclose(np.diff(moved.dline_s), np.diff(base.dline_s))
    assert moved.dline_s[-1] - moved.dline_s[0] == pytest.approx(base.dline_s[-1] - base.dline_s[0])
    assert base.duty_pct != 71.5
    assert np.array_equal(moved.vref_v, base.vref_v)


def test_strobe_path_refuses_a_duty_out_of_range(base):
    for duty in (0.0, 100.0, float("nan")):
        with pytest.raises(ValueError):
            window.with_strobe_path(base, duty, 1000.0)
    with pytest.raises(ValueError):
        window.with_strobe_path(base, 50.0, float("inf"))


FIGURES = {"duty_pct": 49.9, "strobe_delay_code0_ps": 1234.5, "train_time_us": 32.956,
           "reference_window_ui": 0.95, "reference_window_mv": 1170.0,
           "trained_dly_code": 41, "trained_vref_code": 31, "window_ui": 0.947, "window_mv": 1169.8}


def test_result_round_trip(tmp_path):
    path = tmp_path / "window.txt"
    window.write_result(path, FIGURES, "done")
    status, figures = window.read_result(path)
    assert status == "done"
    assert figures == pytest.approx(FIGURES)


def test_timeout_result_needs_only_the_strobe_and_time(tmp_path):
    path = tmp_path / "window.txt"
    kept = ("duty_pct", "strobe_delay_code0_ps", "train_time_us", "reference_window_ui", "reference_window_mv")
    window.write_result(path, {key: FIGURES[key] for key in kept}, "timeout")
    status, figures = window.read_result(path)
    assert status == "timeout" and "window_ui" not in figures


@pytest.mark.parametrize("text", [
    None,
    "",
    "status done\nend\n",
    "status done\nwindow_ui 0.9\n",
    "status maybe\n" + "".join(f"{k} {v}\n" for k, v in FIGURES.items()) + "end\n",
    "status done\n" + "".join(f"{k} {v}\n" for k, v in FIGURES.items()).replace("0.947", "wide") + "end\n",
    "status done\n" + "".join(f"{k} {v}\n" for k, v in FIGURES.items()).replace("0.947", "nan") + "end\n",
    "status done\n" + "".join(f"{k} {v}\n" for k, v in FIGURES.items()) + "window_ui 0.5\nend\n",
    "status done\n" + "".join(f"{k} {v}\n" for k, v in FIGURES.items()) + "eye 1 2\nend\n",
])
def test_missing_or_garbled_result_fails(tmp_path, text):
    path = tmp_path / "window.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(window.ResultError):
        window.read_result(path)


def test_verdict_passes_an_open_window():
    passed, line = window.verdict("done", FIGURES)
    assert passed
    assert "0.947 UI by 1170 mV" in line and "0.003 UI lost" in line
    assert window.UNDER_SPECIFICATION not in line and "more than" not in line


@pytest.mark.parametrize("width, height", [(0.30, 1169.8), (0.947, 120.0), (0.0, 0.0)])
def test_verdict_fails_a_narrow_or_low_window(width, height):
    reference = {"reference_window_ui": 0.32, "reference_window_mv": 130.0}
    passed, line = window.verdict("done", {**FIGURES, **reference, "window_ui": width, "window_mv": height})
    assert not passed
    assert line.endswith(window.UNDER_SPECIFICATION)


def test_verdict_limits_sit_on_the_specification():
    near = {"reference_window_ui": 0.37, "window_ui": 0.36}
    assert window.verdict("done", {**FIGURES, **near, "window_mv": 151.0})[0]
    assert not window.verdict("done", {**FIGURES, **near, "window_ui": 0.34, "window_mv": 151.0})[0]
    assert not window.verdict("done", {**FIGURES, **near, "window_mv": 149.0})[0]


def test_verdict_fails_a_window_that_loses_more_than_the_duty_allows():
    passed, line = window.verdict("done", {**FIGURES, "window_ui": 0.576, "window_mv": 1138.0})
    assert not passed
    assert "0.374 UI lost" in line and line.endswith("more than 0.06 UI")
    assert window.LOSS in line
    assert window.verdict("done", {**FIGURES, "window_ui": 0.90})[0]
    assert not window.verdict("done", {**FIGURES, "window_ui": 0.88})[0]


def test_verdict_passes_a_window_wider_than_the_reference():
    # a loss taken with its sign the wrong way round would fail this one
    passed, line = window.verdict("done", {**FIGURES, "reference_window_ui": 0.80, "window_ui": 0.947})
    assert passed
    assert "-0.147 UI lost" in line


def test_loss_limit_is_the_duty_rows_share():
    assert window.WIDTH_LOSS_MAX_UI == pytest.approx(2 * (53 - 50) / 100)


def test_verdict_fails_a_timed_out_training():
    passed, line = window.verdict("timeout", {**FIGURES, "train_time_us": 96.0})
    assert not passed
    assert "timeout at 96.0 us" in line
