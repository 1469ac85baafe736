"""Code rule and codes file of the lane bench."""

import numpy as np
import pytest

from spodex import lane, timing

UI = timing.UI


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
     "dly_code = 128\nvref_code = 5\n", "dly_code = 5\nvref_code = 64\n",
     "dly_code = 5\nvref_code = 5\nvref_code_0 = 5\n",
     "dly_code = 5\nvref_code = 5\n" + "".join(f"vref_code_{p} = 6\n" for p in range(9)),
     "dly_code = 5\n" + "".join(f"vref_code_{p} = {64 if p == 4 else 6}\n" for p in range(9)),
     "dly_code = 5\nvref_code = 5\nstatus = maybe\n", "dly_code = 5\nvref_code = 5\ntrain_time_us = soon\n",
     "dly_code = 5\nvref_code = 5\ndly_code = 6\n", "dly_code = 5\nvref_code = 5\ndly_cod = 6\n"],
)
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        lane.read_codes(path)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(ValueError):
        lane.read_codes(tmp_path / "none.txt")


def test_codes_file_of_the_model(tmp_path):
    path = tmp_path / "codes.txt"
    pins = [30, 31, 32, 33, 34, 35, 36, 37, 38]
    path.write_text(
        "# trained on the model\ndly_code = 41\n"
        + "".join(f"vref_code_{pin} = {code}\n" for pin, code in enumerate(pins))
        + "train_time_us = 62.5\nstatus = done\nsource = logic on the model at tt\n"
    )
    codes = lane.read_codes(path)
    assert (codes.dly_code, codes.vref_code) == (41, 30)
    assert codes.pin_vref_codes == tuple(pins)
    assert codes.train_time_us == pytest.approx(62.5)
    assert codes.status == "done"
    lane.write_codes(tmp_path / "again.txt", codes)
    assert lane.read_codes(tmp_path / "again.txt") == codes


def test_codes_file_with_a_timeout_reads(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("dly_code = 3\nvref_code = 32\nstatus = timeout\ntrain_time_us = 96\n")
    assert lane.read_codes(path).status == "timeout"


def test_model_error_known_answer_and_sign():
    assert lane.model_error(440.0, 400.0) == pytest.approx(10.0)
    assert lane.model_error(360.0, 400.0) == pytest.approx(10.0)
    assert lane.model_error(0.66, 0.6) == pytest.approx(10.0)
    # percent of the transistor figure, not of the model's
    assert lane.model_error(400.0, 200.0) == pytest.approx(100.0)
    assert lane.model_error(200.0, 400.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [(1.0, 0.0), (np.nan, 1.0), (1.0, np.inf), ("x", 1.0)])
def test_model_error_rejects_garbage(model, transistor):
    with pytest.raises(ValueError):
        lane.model_error(model, transistor)


# dcc's trim

def trim_record(settle_at, step=20e-3, ripple=1e-3, stop=60e-9):
    """A 1 GHz clock and a trim that moves by step until settle_at, then rides a ripple."""
    t = np.arange(0.0, stop, 5e-12)
    clock = np.where((t % 1e-9) < 0.5e-9, 1.2, 0.0)
    trim = 0.6 + step * np.clip((settle_at - t) / settle_at, 0.0, 1.0) + ripple * np.sin(2 * np.pi * t / 1e-9)
    return t, clock, trim


def test_trim_settling_known_answer():
    t, clock, trim = trim_record(12e-9)
    rises = lane.measure.crossings(t, clock, 0.6, "rise")
    ends, means = lane.period_means(t, trim, rises)
    # the trim comes within 2 mV of its end at 10.8 ns, and within 5 mV at 9 ns
    assert lane.trim_settling(ends, means, tolerance=2e-3) == pytest.approx(11e-9, abs=0.05e-9)
    assert lane.trim_settling(ends, means) == pytest.approx(9e-9, abs=0.05e-9)
    assert means[-1] == pytest.approx(0.6, abs=1e-4)


def test_trim_settling_from_the_start_and_in_reverse():
    t, clock, trim = trim_record(12e-9, step=-20e-3)
    rises = lane.measure.crossings(t, clock, 0.6, "rise")
    assert lane.trim_settling(*lane.period_means(t, trim, rises), tolerance=2e-3) == pytest.approx(11e-9, abs=0.05e-9)
    t, clock, trim = trim_record(1e-9, step=0.0)
    rises = lane.measure.crossings(t, clock, 0.6, "rise")
    assert lane.trim_settling(*lane.period_means(t, trim, rises)) == pytest.approx(rises[1])


def test_trim_still_moving_fails():
    t, clock, trim = trim_record(70e-9, step=0.1)
    rises = lane.measure.crossings(t, clock, 0.6, "rise")
    with pytest.raises(ValueError):
        lane.trim_settling(*lane.period_means(t, trim, rises))


def test_trim_drift_known_answer():
    ends = np.arange(1, 11) * 1e-9
    means = 0.6 + 1e-3 * np.array([9, 5, 0, 1, 2, 1, 3, 1, 0, 2])
    assert lane.trim_drift(ends, means, 3e-9, 10e-9) == pytest.approx(3e-3)
    assert lane.trim_drift(ends, means[::-1], 3e-9, 10e-9) == pytest.approx(9e-3)
    with pytest.raises(ValueError):
        lane.trim_drift(ends, means, 20e-9, 30e-9)


def test_period_means_reject_garbage():
    t, clock, trim = trim_record(12e-9)
    rises = lane.measure.crossings(t, clock, 0.6, "rise")
    with pytest.raises(ValueError):
        lane.period_means(t, np.where(t > 5e-9, np.nan, trim), rises)
    with pytest.raises(ValueError):
        lane.period_means(t, trim, rises[:1])


def test_other_samplers_are_two_instances_of_eight():
    lines = lane.other_samplers().splitlines()
    assert len(lines) == 2
    assert all(line.endswith("rx_sampler m=8") for line in lines)
    assert {line.split()[3] for line in lines} == {"clk_e", "clk_o"}
    assert len(lane.separate_samplers().splitlines()) == 16


def _aggressor_lines(quiet):
    codes = lane.Codes(dly_code=5, vref_code=33, source="test")
    text = lane.sources(np.ones(64, dtype=np.uint8), codes, 1.2, 1e-9, 4, quiet=quiet)
    return [line for line in text.splitlines() if line.startswith(("vagg1", "vagg2"))]


def test_quiet_aggressors_stay_low():
    lines = _aggressor_lines(quiet=True)
    assert len(lines) == 2
    for line in lines:
        points = line.split("pwl(")[1].rstrip(")").split()
        assert points == ["0.0000e+00", "0"]


def test_driven_aggressors_switch():
    for line in _aggressor_lines(quiet=False):
        levels = {float(v) for v in line.split("pwl(")[1].rstrip(")").split()[1::2]}
        assert levels == {0.0, 1.2}
