import shutil
import subprocess

from spodex import logic


def planted_case(tmp_path, patch, case):
    """Build a copy of the logic with a deliberate test bug and run one logic case on it."""
    copy = tmp_path / "copy"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(logic.ROOT / "tests" / "cases" / patch)],
                   cwd=copy, check=True, capture_output=True)
    executable = logic.build(tmp_path / "build", rtl=copy / "rtl")
    base = logic.read_params(logic.base_params_path())
    name, plusargs, timeout_expected = next(entry for entry in logic.CASES if entry[0] == case)
    return logic.run_case(executable, base, tmp_path / "run", name, plusargs, timeout_expected)


def test_phase_rule_bug_is_caught(tmp_path):
    # A copy of the logic whose delay search joins passing taps without comparing the received
    # words must fail the case with a closed gap narrower than one tap.
    results = planted_case(tmp_path, "logic_phase_rule_bug.patch", "dr13_gap")
    assert results["misses"]


def test_hold_bug_is_caught(tmp_path):
    # A copy whose new delay code reaches the line in the same word as dcc_hold rises must fail
    # the hold check of a normal training.
    results = planted_case(tmp_path, "logic_hold_bug.patch", "normal")
    assert results["misses"]
    assert results["figures"]["unheld_code_changes"] > 0
