import shutil
import subprocess

from spodex import logic


def test_phase_rule_bug_is_caught(tmp_path):
    # A copy of the logic whose delay search joins passing taps without comparing the received
    # words must fail the case with a closed gap narrower than one tap.
    copy = tmp_path / "copy"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(logic.ROOT / "tests" / "cases" / "logic_phase_rule_bug.patch")],
                   cwd=copy, check=True, capture_output=True)
    executable = logic.build(tmp_path / "build", rtl=copy / "rtl")
    base = logic.read_params(logic.base_params_path())
    name, plusargs, timeout_expected = next(case for case in logic.CASES if case[0] == "dr13_gap")
    results = logic.run_case(executable, base, tmp_path / "run", name, plusargs, timeout_expected)
    assert results["misses"]


def test_hold_bug_is_caught(tmp_path):
    # A copy whose new delay code reaches the line in the same word as dcc_hold rises must fail
    # the hold check of a normal training.
    copy = tmp_path / "copy"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(logic.ROOT / "tests" / "cases" / "logic_hold_bug.patch")],
                   cwd=copy, check=True, capture_output=True)
    executable = logic.build(tmp_path / "build", rtl=copy / "rtl")
    base = logic.read_params(logic.base_params_path())
    name, plusargs, timeout_expected = next(case for case in logic.CASES if case[0] == "normal")
    results = logic.run_case(executable, base, tmp_path / "run", name, plusargs, timeout_expected)
    assert results["misses"]
    assert results["figures"]["unheld_code_changes"] > 0
