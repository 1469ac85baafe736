import shutil
import subprocess

import numpy as np
import pytest

from spodex import logic
from spodex.logic import LogicError

ROOT = logic.ROOT
VREF = np.linspace(0.30, 0.90, 64)


def small_params():
    return {
        "ui_ps": np.array([500.0]),
        "step_dt_ps": np.array([10.0]),
        "dq_rise": np.array([0.0, 0.2, 0.6, 1.0, 1.1]),
        "dq_fall": np.array([0.0, -0.2, -0.6, -1.0, -1.1]),
        "dq_low": np.array([0.05]),
        "dq_high": np.array([1.15]),
        "xt1_rise": np.zeros(5), "xt1_fall": np.zeros(5), "xt2_rise": np.zeros(5), "xt2_fall": np.zeros(5),
        "dqs_far_ps": np.array([500.0]),
        "dline_ps": 600.0 + 14.0 * np.arange(128),
        "vref": VREF,
        "aperture_ps": np.array([20.0]),
        "noise_rms": np.array([0.001]),
        "pin_skew_ps": np.zeros(9),
        "pin_offset": np.zeros(9),
    }


# parameter file

def test_params_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    logic.write_params(path, small_params(), "test")
    back = logic.read_params(path)
    assert list(back) == list(small_params())
    assert back["dline_ps"][127] == pytest.approx(600 + 14 * 127)
    assert back["vref"][1] == pytest.approx(0.30 + 0.6 / 63)


@pytest.mark.parametrize("text", [
    "ui_ps 1 500\nend 0\n",                       # no title
    "# t\nui_ps 1 500\n",                         # no end
    "# t\nui_ps x 500\nend 0\n",                  # count not a number
    "# t\nvref 3 0.3 0.4\nend 0\n",               # short entry
    "# t\nvref 2 0.3 abc\nend 0\n",               # not a number
    "# t\nui_ps 1 500\nend 0\nseed 1 1\n",        # text after the end
    "# t\nui_ps 1 nan\nend 0\n",                  # not finite
    "",
])
def test_params_garbled(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(LogicError):
        logic.read_params(path)


def test_params_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.read_params(tmp_path / "none.txt")


# codes file

def test_codes_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    logic.write_codes(path, 47, [31, 30, 29, 28, 27, 26, 25, 24, 23], 32.956, "done", "trained by the logic on the model")
    codes = logic.read_codes(path)
    assert codes["dly_code"] == 47
    assert codes["vref_code"] == 31
    assert codes["vref_code_8"] == 23
    assert codes["train_time_us"] == pytest.approx(32.956)
    assert codes["status"] == "done"
    assert codes["source"] == "trained by the logic on the model"


def codes_text(**change):
    values = {"dly_code": "47", "vref_code": "31"}
    values.update({f"vref_code_{p}": "31" for p in range(9)})
    values.update(change)
    return "# hand-written\n" + "\n".join(f"{k} = {v}" for k, v in values.items() if v is not None) + "\n"


@pytest.mark.parametrize("text", [
    codes_text(dly_code=None),
    codes_text(vref_code_8=None),
    codes_text(dly_code="4x"),
    codes_text(dly_code="128"),
    codes_text(vref_code_3="64"),
    codes_text(vref_code_3="-1"),
    codes_text() + "status done\n",
    codes_text() + " = done\n",
])
def test_codes_garbled(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(LogicError):
        logic.read_codes(path)


def test_codes_comments(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(codes_text(dly_code="12  # by hand"))
    assert logic.read_codes(path)["dly_code"] == 12


# DBI-AC saving

def test_dbi_saving_known():
    assert logic.dbi_saving_pct(1000, 850) == pytest.approx(15.0)
    assert logic.dbi_saving_pct(1000, 700) == pytest.approx(30.0)


def test_dbi_saving_order():
    # more transitions with DBI than without is a negative saving, not a positive one
    assert logic.dbi_saving_pct(850, 1000) == pytest.approx(-17.647, abs=1e-3)


@pytest.mark.parametrize("plain, dbi", [(0, 10), (-5, 1), (100, -1)])
def test_dbi_saving_unusable(plain, dbi):
    with pytest.raises(LogicError):
        logic.dbi_saving_pct(plain, dbi)


# offset read-back

def test_passing_run():
    assert logic.passing_run([1, 0, 0, 1, 0, 0, 0, 1]) == (4, 6)
    assert logic.passing_run([0, 0, 0, 1, 0, 0, 1]) == (0, 2)
    assert logic.passing_run([0, 0, 1, 0, 0, 0]) == (3, 5)
    assert logic.passing_run([3, 3]) is None


def scan_maps(offset_even, offset_odd, halves=(0.05, 0.10, 0.15, 0.5)):
    """Error maps of an eye centred at 0.6 V whose half-opening at each delay row is given."""
    rows_even, rows_odd = [], []
    for half in halves:
        rows_even.append([0 if abs(v + offset_even - 0.6) < half else 5 for v in VREF])
        rows_odd.append([0 if abs(v + offset_odd - 0.6) < half else 5 for v in VREF])
    return np.array(rows_even), np.array(rows_odd)


def test_offset_known():
    even, odd = scan_maps(0.04, -0.04)
    assert logic.offset_difference_mv(even, odd, VREF) == pytest.approx(80.0, abs=9.6)
    even, odd = scan_maps(0.02, -0.02)
    assert logic.offset_difference_mv(even, odd, VREF) == pytest.approx(40.0, abs=9.6)


def test_offset_sign():
    even, odd = scan_maps(-0.04, 0.04)
    assert logic.offset_difference_mv(even, odd, VREF) == pytest.approx(-80.0, abs=9.6)


def test_offset_skips_clipped_rows():
    # the 0.5 V row passes over the whole Vref range and must not pull the figure to zero
    even, odd = scan_maps(0.04, -0.04, halves=(0.5, 0.1))
    assert logic.offset_difference_mv(even, odd, VREF) == pytest.approx(80.0, abs=9.6)


def test_offset_unusable():
    even, odd = scan_maps(0.04, -0.04, halves=(0.5,))
    with pytest.raises(LogicError):
        logic.offset_difference_mv(even, odd, VREF)
    even, odd = scan_maps(0.04, -0.04)
    with pytest.raises(LogicError):
        logic.offset_difference_mv(even, odd[:, :32], VREF)


# bench files

def test_results_read(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("case normal\ntrain_time_us 32.9\ncheck pass ends in STATUS.done\n"
                    "check fail done within 100 us\nerr_5 0 1\nend\n")
    results = logic.read_results(path)
    assert results["case"] == "normal"
    assert results["figures"]["train_time_us"] == pytest.approx(32.9)
    assert results["figures"]["err_5"] == (0, 1)
    assert results["checks"] == [(True, "ends in STATUS.done"), (False, "done within 100 us")]


@pytest.mark.parametrize("text", [
    "case normal\ntrain_time_us 32.9\n",            # stopped before its end
    "train_time_us 32.9\nend\n",                    # no case
    "case normal\ntrain_time_us x\nend\n",          # not a number
    "case normal\nsomething odd here now\nend\n",   # unread line
])
def test_results_garbled(tmp_path, text):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(LogicError):
        logic.read_results(path)


def test_results_missing(tmp_path):
    with pytest.raises(LogicError):
        logic.read_results(tmp_path / "none.txt")


def test_map_read(tmp_path):
    path = tmp_path / "m.txt"
    lines = [f"{d} {v} {p} {d + p} {v}" for d in (0, 4) for v in (0, 8, 16) for p in range(9)]
    path.write_text("\n".join(lines) + "\n")
    scan = logic.read_map(path)
    assert list(scan["delay_codes"]) == [0, 4]
    assert scan["maps"][(3, "even")][1, 2] == 7
    assert scan["maps"][(3, "odd")][1, 2] == 16
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(LogicError):
        logic.read_map(path)


# case geometry

def test_eye_phase():
    params = small_params()
    # half-swing at 10 + 10 * (0.5 - 0.2/1.1) / (0.4/1.1) = 18.75 ps; code 0 samples at
    # 500 + 600 + 20 = 1120 ps, 0.2025 UI past a crossing
    assert logic.eye_phase(params, 0) == pytest.approx(0.2025)
    params["pin_skew_ps"] = np.full(9, 250.0)
    assert logic.eye_phase(params, 0) == pytest.approx(0.7025)
    assert logic.eye_phase(params, 0, pin=3) == pytest.approx(0.7025)
    params["pin_skew_ps"][3] = 0.0
    assert logic.eye_phase(params, 0, pin=3) == pytest.approx(0.2025)


def test_case_upper_quarter():
    params = logic.case_params(small_params(), "dr9_upper_quarter")
    assert params["dq_low"][0] > VREF[32]
    assert 0.5 * (params["dq_low"][0] + params["dq_high"][0]) == pytest.approx(VREF[48])
    swing = params["dq_high"][0] - params["dq_low"][0]
    assert params["dq_rise"][-1] == pytest.approx(swing)


def test_case_window_top_centre():
    params = logic.case_params(small_params(), "dr5_window_top")
    assert logic.eye_phase(params, 92) == pytest.approx(0.5)


def test_case_gap_between_taps():
    params = logic.case_params(small_params(), "dr13_gap")
    assert logic.eye_phase(params, 66) == pytest.approx(0.0) or logic.eye_phase(params, 66) == pytest.approx(1.0)
    assert params["dline_ps"][68] - params["dline_ps"][64] == pytest.approx(57.0)


def test_case_vref_lag():
    lagged = logic.case_params(small_params(), "dr22_vref_lag")
    settled = logic.case_params(small_params(), "dr22_vref_settled")
    assert lagged["dq_low"][0] == pytest.approx(VREF[0] - logic.LAG_BELOW_V)
    assert lagged["dq_high"][0] == pytest.approx(VREF[logic.LAG_TOP_CODE])
    assert lagged["dq_rise"][-1] == pytest.approx(VREF[logic.LAG_TOP_CODE] - VREF[0] + logic.LAG_BELOW_V)
    assert lagged["vref_tau_ns"][0] == pytest.approx(logic.LAG_TAU_NS)
    assert settled["vref_tau_ns"][0] == 0.0
    for key in ("dq_low", "dq_high", "dq_rise", "dq_fall"):
        assert settled[key] == pytest.approx(lagged[key])


def search_trace(passing):
    """Trace rows of a Vref search over all 64 codes; passing(code) gives the pins' mask."""
    rows = []
    for code in range(64):
        rows.append([10.0 + 0.2 * code, logic.PHASE_VREF, 40] + [code] * logic.PINS + [passing(code)])
    rows.insert(0, [9.0, 2, 40] + [32] * logic.PINS + [511])
    return np.array(rows, dtype=float)


def test_vref_range_ends():
    every = (1 << logic.PINS) - 1
    rows = search_trace(lambda code: every if code <= 40 else (1 << 2) if code == 63 else 0)
    assert logic.vref_range_ends(rows) == {"bottom": list(range(logic.PINS)), "top": [2]}
    rows = search_trace(lambda code: every if 5 <= code <= 40 else 0)
    assert logic.vref_range_ends(rows) == {"bottom": [], "top": []}


def test_vref_range_ends_needs_the_whole_search():
    rows = search_trace(lambda code: 0)
    with pytest.raises(LogicError):
        logic.vref_range_ends(rows[:-1])
    with pytest.raises(LogicError):
        logic.vref_range_ends(rows[rows[:, 1] != logic.PHASE_VREF])


# reset test, and the same on a copy with a deliberate reset bug

def test_reset_clean(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_catches_planted_bug(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / "logic_reset_bug.patch")],
                   cwd=copy, check=True, capture_output=True)
    assert logic.reset_test(tmp_path / "run", rtl=copy / "rtl") == 1


def test_executable_reused_only_when_newer(tmp_path):
    import os
    executable = tmp_path / "obj" / "Vtb_logic"
    executable.parent.mkdir()
    executable.write_text("")
    newest = max(path.stat().st_mtime for path in logic.build_inputs())
    os.utime(executable, (newest + 10, newest + 10))
    assert logic.executable_for(tmp_path) == executable


def test_map_text_marks_errors_with_vref_up():
    from spodex.logic import map_text, LogicError

    grid = np.array([[0, 3], [12, 0]])
    lines = map_text(grid, np.array([0, 4]), np.array([10, 20]))
    assert lines[0] == " 20 3."
    assert lines[1] == " 10 .#"
    with pytest.raises(LogicError):
        map_text(np.array([[0, -1], [0, 0]]), np.array([0, 4]), np.array([10, 20]))
    with pytest.raises(LogicError):
        map_text(grid, np.array([0]), np.array([10, 20]))
