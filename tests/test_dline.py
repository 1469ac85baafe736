"""Delay-line sweep measurements: crossings, window delays and unwrapping."""

import numpy as np
import pytest

from spodex.dline import rising_crossings, unwrap_delays, window_delays


def test_crossings_interpolate_and_ignore_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([-1.0, 3.0, 1.0, -1.0, 1.0])
    assert np.allclose(rising_crossings(time, signal), [0.25, 3.5])


@pytest.mark.parametrize("time, signal", [([0, 1], [0]), ([0, 0], [-1, 1]), ([0, 1], [np.nan, 1])])
def test_crossings_reject_garbled(time, signal):
    with pytest.raises(ValueError):
        rising_crossings(time, signal)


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
