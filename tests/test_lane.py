"""Code rule and codes file of the lane bench."""

import numpy as np
import pytest

from spodex import lane

UI = lane.UI


def delays_with_best_at(code, at):
    """A 128-code line of 10 ps steps, shifted so that code `code` sits at `at`."""
    delays = 300e-12 + 10e-12 * np.arange(128)
    return delays - delays[code] + at


def test_delay_code_lands_half_a_ui_after_the_strobe():
    delays = delays_with_best_at(40, 2 * UI + UI / 2)
    codes = lane.provisional_codes(delays, 0.0, 0.30, 0.90, 1.2)
    assert codes.dly_code == 40


def test_launch_skew_moves_the_code_the_right_way():
    delays = delays_with_best_at(40, 2 * UI + UI / 2)
    later = lane.provisional_codes(delays, 30e-12, 0.30, 0.90, 1.2)
    earlier = lane.provisional_codes(delays, -30e-12, 0.30, 0.90, 1.2)
    assert later.dly_code == 43
    assert earlier.dly_code == 37


def test_wrap_keeps_the_nearest_eye():
    assert lane.wrap_ui(0.6 * UI) == pytest.approx(-0.4 * UI)
    assert lane.wrap_ui(-0.6 * UI) == pytest.approx(0.4 * UI)
    assert lane.wrap_ui(0.1 * UI) == pytest.approx(0.1 * UI)


def test_vref_code_sits_at_mid_rail():
    delays = delays_with_best_at(0, UI / 2)
    assert lane.provisional_codes(delays, 0.0, 0.30, 0.90, 1.2).vref_code in (31, 32)
    # a DAC that came out low moves the code up
    assert lane.provisional_codes(delays, 0.0, 0.20, 0.80, 1.2).vref_code == 42


@pytest.mark.parametrize("bad", [np.zeros(64), np.full(128, np.nan), np.array([])])
def test_garbled_delays_fail(bad):
    with pytest.raises(ValueError):
        lane.provisional_codes(bad, 0.0, 0.30, 0.90, 1.2)


def test_garbled_dac_fails():
    with pytest.raises(ValueError):
        lane.provisional_codes(delays_with_best_at(0, UI / 2), 0.0, 0.90, 0.30, 1.2)


def test_codes_file_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    lane.write_codes(path, lane.Codes(77, 12, "trained"))
    codes = lane.read_codes(path)
    assert (codes.dly_code, codes.vref_code, codes.source) == (77, 12, "trained")


@pytest.mark.parametrize(
    "text",
    ["dly_code = 5\n", "vref_code = 5\n", "dly_code = 5\nvref_code = x\n", "dly_code 5\nvref_code = 5\n",
     "dly_code = 128\nvref_code = 5\n", "dly_code = 5\nvref_code = 64\n"],
)
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        lane.read_codes(path)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(ValueError):
        lane.read_codes(tmp_path / "none.txt")
