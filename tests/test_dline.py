"""Delay-line sweep measurements: crossings, window delays and unwrapping."""

import numpy as np
import pytest

from spodex import measure
from spodex.dline import (CLOCKS, clock_delays, clock_vectors, code_waveforms, hold_for, rising_crossings,
                          saved_vectors, short_sequence, short_table, unwrap_delays, window_delays, window_ends,
                          worst_steps)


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
    assert saved_vectors(CLOCKS, ["vdd_line", "vdd_bias"]) == \
        "v(t) v(c) v(clk_e) v(clk_o) i(vdd_line) i(vdd_bias)"
    assert saved_vectors({"d2s": "rise"}, ["vdd_line"]) == "v(t) v(c) v(d2s) i(vdd_line)"
    assert clock_vectors(CLOCKS).splitlines() == ["let out_clk_e = v(clk_e) - @VDD@ / 2",
                                                  "let out_clk_o = v(clk_o) - @VDD@ / 2"]


@pytest.mark.parametrize("clocks, supplies", [
    ({}, ["vdd_line"]),
    ({"clk_e": "high"}, ["vdd_line"]),
    ({"v(clk_e)": "rise"}, ["vdd_line"]),
    ({"": "rise"}, ["vdd_line"]),
    (CLOCKS, []),
    (CLOCKS, ["vdd_line", ""]),
])
def test_saved_vectors_reject_a_missing_or_garbled_name(clocks, supplies):
    with pytest.raises(ValueError):
        saved_vectors(clocks, supplies)


def square(time, rise, period=1.0, high=0.5):
    """A unit square wave about zero that rises at rise + k * period, sampled at time."""
    return np.where(((time - rise) % period) < high * period, 0.5, -0.5)


def test_clock_delays_follow_each_clocks_own_strobe_edge():
    # strobe rises at 0.2 + k and falls at 0.7 + k; clk_e rises 0.30 after a rise, clk_o 0.35 after a fall
    time = np.linspace(0.0, 6.0, 60001)
    data = {"time": time, "vin": square(time, 0.2), "out_clk_e": square(time, 0.5), "out_clk_o": square(time, 1.05)}
    raw = clock_delays(data, CLOCKS, [(3.0, 4.0), (5.0, 6.0)], period=1.0)
    assert np.allclose(raw["clk_e"], 0.30, atol=2e-4)
    assert np.allclose(raw["clk_o"], 0.35, atol=2e-4)

    # the same edges read against the wrong strobe edge give other delays
    swapped = clock_delays(data, {"clk_e": "fall", "clk_o": "rise"}, [(3.0, 4.0)], period=1.0)
    assert np.allclose(swapped["clk_e"], 0.80, atol=2e-4)
    assert np.allclose(swapped["clk_o"], 0.85, atol=2e-4)


def test_clock_delays_fail_on_a_missing_clock():
    time = np.linspace(0.0, 3.0, 3001)
    data = {"time": time, "vin": square(time, 0.2), "out_clk_e": square(time, 0.5)}
    with pytest.raises(KeyError):
        clock_delays(data, CLOCKS, [(1.0, 2.0)], period=1.0)
    data["out_clk_o"] = np.full_like(time, -0.5)
    with pytest.raises(ValueError):
        clock_delays(data, CLOCKS, [(1.0, 2.0)], period=1.0)


def test_worst_steps_take_each_figure_from_either_clock():
    even = measure.delay_steps([0.0, 20.0, 45.0, 60.0, 70.0])      # steps 20 25 15 10, span 70
    odd = measure.delay_steps([0.0, 18.0, 30.0, 52.0, 51.0])       # steps 18 12 22 -1, span 51
    for figures in ({"clk_e": even, "clk_o": odd}, {"clk_o": odd, "clk_e": even}):
        worst = worst_steps(figures)
        assert worst["min_step"] == -1.0 and worst["min_clock"] == "clk_o" and worst["min_code"] == 3
        assert worst["max_step"] == 25.0 and worst["max_clock"] == "clk_e" and worst["max_code"] == 1
        assert worst["span"] == 51.0 and worst["span_clock"] == "clk_o"
    with pytest.raises(ValueError):
        worst_steps({})
