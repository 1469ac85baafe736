"""Delay-line sweep measurements: crossings, window delays and unwrapping."""

import numpy as np
import pytest

from spodex.dline import (code_waveforms, hold_for, rising_crossings, saved_vectors, short_sequence, short_table,
                          unwrap_delays, window_delays, window_ends)


def test_crossings_interpolate_and_ignore_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([-1.0, 3.0, 1.0, -1.0, 1.0])
    assert np.allclose(rising_crossings(time, signal), [0.25, 3.5])


@pytest.mark.parametrize("time, signal", [([0, 1], [0]), ([0, 0], [-1, 1]), ([0, 1], [np.nan, 1])])
def test_crossings_reject_garbled(time, signal):
    with pytest.raises(ValueError):
        rising_crossings(time, signal)


def test_window_delays_take_an_edge_just_before_an_empty_window():
    in_edges = [0.0, 1.0, 2.0, 3.0]
    # the edge drifts from 0.9997 to 2.0001 across the window [1, 2)
    assert np.allclose(window_delays(in_edges, [0.9997, 2.0001], [(1.0, 2.0)], 1.0), [0.9997])
    with pytest.raises(ValueError):
        window_delays(in_edges, [0.97, 2.0001], [(1.0, 2.0)], 1.0)


def test_window_delays_take_last_output_edge():
    in_edges = np.arange(0.0, 10.0, 1.0)
    out_edges = in_edges + 0.3
    assert np.allclose(window_delays(in_edges, out_edges, [(2.0, 3.0), (5.0, 6.0)], 1.0), [0.3, 0.3])
    with pytest.raises(ValueError):
        window_delays(in_edges, out_edges, [(2.5, 2.6)], 1.0)


def test_unwrap_past_one_period():
    period = 1000.0
    true = 200.0 + 60.0 * np.arange(40)
    assert np.allclose(unwrap_delays(true % period, period), true)
    with pytest.raises(ValueError):
        unwrap_delays(np.array([100.0, 600.0]), period)
    with pytest.raises(ValueError):
        unwrap_delays(np.array([100.0, 1200.0]), period)


def test_code_waveforms_step_through_the_sequence():
    lines = code_waveforms(1.2, [0, 5, 4], [5e-9, 7e-9, 10e-9]).splitlines()
    assert len(lines) == 7
    bit0 = next(line for line in lines if line.startswith("Vcode0 "))
    bit2 = next(line for line in lines if line.startswith("Vcode2 "))
    assert "pwl(0.0000n 0 5.0000n 0 5.0500n 1.2 7.0000n 1.2 7.0500n 0)" in bit0
    assert "pwl(0.0000n 0 5.0000n 0 5.0500n 1.2)" in bit2
    with pytest.raises(ValueError):
        code_waveforms(1.2, [0, 128], [5e-9, 7e-9])
    with pytest.raises(ValueError):
        code_waveforms(1.2, [0, 5, 4], [5e-9, 7e-9])
    with pytest.raises(ValueError):
        code_waveforms(1.2, [0, 5, 4], [5e-9, 4e-9, 6e-9])


def test_hold_follows_the_highest_part_that_changes():
    holds = {"fine_hold": 1.0, "tap_hold": 2.0, "group_hold": 3.0}
    assert hold_for(4, 5, **holds) == 1.0
    assert hold_for(7, 4, **holds) == 1.0
    assert hold_for(3, 4, **holds) == 2.0
    assert hold_for(4, 3, **holds) == 2.0
    assert hold_for(15, 16, **holds) == 3.0
    assert hold_for(16, 15, **holds) == 3.0
    assert hold_for(124, 65, **holds) == 3.0


def test_window_ends_add_each_hold():
    holds = {"fine_hold": 1.0, "tap_hold": 2.0, "group_hold": 3.0}
    assert window_ends([0, 1, 4, 5], start=5.0, **holds) == [5.0, 6.0, 8.0, 9.0]
    with pytest.raises(ValueError):
        window_ends([0, 128])
    with pytest.raises(ValueError):
        window_ends([])


def test_code_after_a_group_change_keeps_the_group_hold():
    holds = {"fine_hold": 1.0, "tap_hold": 2.0, "group_hold": 3.0}
    assert window_ends([15, 16, 17, 18], start=5.0, **holds) == [5.0, 8.0, 11.0, 12.0]
    assert window_ends([12, 16, 20, 24], start=5.0, **holds) == [5.0, 8.0, 11.0, 13.0]


def test_short_sequence_covers_taps_then_fine_codes():
    sequence = short_sequence(fine_tap=16)
    assert sequence[:3] == [0, 4, 8] and sequence[31] == 124
    assert sequence[32:] == [65, 66, 67]


def test_short_table_known_answer():
    period = 1000.0
    tap = 600.0 + 56.0 * np.arange(32)
    fine = np.array([14.0, 28.0, 43.0])
    raw = np.concatenate((tap, tap[16] + fine)) % period
    delays = short_table(raw, period, fine_tap=16)
    assert delays.shape == (128,)
    assert delays[0] == pytest.approx(600.0)
    assert delays[4 * 20 + 3] == pytest.approx(tap[20] + 43.0)
    assert delays[4 * 31 + 1] == pytest.approx(tap[31] + 14.0)
    assert np.all(np.diff(delays) > 0)


def test_short_table_fine_step_across_a_wrap():
    period = 1000.0
    tap = 700.0 + 56.0 * np.arange(32)
    raw = np.concatenate((tap, tap[5] + np.array([100.0, 200.0, 300.0]))) % period
    delays = short_table(raw, period, fine_tap=5)
    assert delays[4 * 5 + 3] - delays[4 * 5] == pytest.approx(300.0)


def test_short_table_rejects_wrong_count():
    with pytest.raises(ValueError):
        short_table(np.zeros(34), 1000.0)


def test_saved_vectors_are_what_the_table_is_made_of():
    assert saved_vectors(("outp", "outn"), ["vdd_line", "vdd_bias"]) == \
        "v(t) v(c) v(outp) v(outn) i(vdd_line) i(vdd_bias)"
    assert saved_vectors("d2s", ["vdd_line"]) == "v(t) v(c) v(d2s) i(vdd_line)"
    assert saved_vectors(("outn", "outp"), ["vdd_line"]).split()[2:4] == ["v(outn)", "v(outp)"]


@pytest.mark.parametrize("output, supplies", [
    ((), ["vdd_line"]),
    (("outp", "outn", "d2s"), ["vdd_line"]),
    (("outp", None), ["vdd_line"]),
    ("", ["vdd_line"]),
    (("outp", "outn"), []),
    (("outp", "outn"), ["vdd_line", ""]),
])
def test_saved_vectors_reject_a_missing_or_garbled_name(output, supplies):
    with pytest.raises(ValueError):
        saved_vectors(output, supplies)
