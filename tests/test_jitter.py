"""Strobe jitter from noise: band integration, edge slopes and the slower edge."""

import numpy as np
import pytest

from spodex import jitter


def single_pole(freq, white, corner):
    return white / np.sqrt(1 + (freq / corner) ** 2)


def test_rms_noise_known_answer_single_pole():
    freq = np.geomspace(1e6, 1e13, 1401)
    density = single_pole(freq, 10e-9, 1e9)
    # a single pole's noise bandwidth is pi/2 times its corner
    assert jitter.rms_noise(freq, density) == pytest.approx(10e-9 * np.sqrt(np.pi / 2 * 1e9), rel=0.01)


def test_rms_noise_leaves_out_drift_below_the_band():
    freq = np.geomspace(1e3, 1e13, 2001)
    inside = jitter.rms_noise(freq, single_pole(freq, 10e-9, 1e9))
    assert inside == pytest.approx(jitter.rms_noise(freq, single_pole(freq, 10e-9, 1e9) + 1e-6 * (freq < 1e6)))


def test_rms_noise_rejects_a_cut_band_and_garbage():
    freq = np.geomspace(1e6, 1e9, 61)
    with pytest.raises(ValueError):
        jitter.rms_noise(freq, np.full_like(freq, 1e-8))
    with pytest.raises(ValueError):
        jitter.rms_noise(freq[::-1], single_pole(freq, 1e-8, 1e7)[::-1])
    with pytest.raises(ValueError):
        jitter.rms_noise(freq * 10, single_pole(freq, 1e-8, 1e7))
    with pytest.raises(ValueError):
        jitter.rms_noise(freq, np.where(freq > 1e8, np.nan, 1e-8))


def clock(t, rise, fall, period=1e-9, vdd=1.2):
    """Trapezoid clock with the given 0-to-vdd rise and fall times."""
    phase = t % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return vdd * np.where(phase < period / 2, up, 1 - down)


def test_edge_slopes_known_answer_and_sign():
    t = np.arange(0, 5e-9, 1e-12)
    v = clock(t, 60e-12, 120e-12)
    slopes = jitter.edge_slopes(t, v, 0.6, 2e-9)
    assert slopes["rise"] == pytest.approx(1.2 / 60e-12, rel=0.01)
    assert slopes["fall"] == pytest.approx(-1.2 / 120e-12, rel=0.01)


def test_edge_slopes_reject_a_missing_edge():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ValueError):
        jitter.edge_slopes(t, np.full_like(t, 1.2), 0.6, 2e-9)


def test_jitter_takes_the_slower_edge_in_both_orders():
    assert jitter.jitter(1e-3, {"rise": 20e9, "fall": -10e9}) == pytest.approx(100e-15)
    assert jitter.jitter(1e-3, {"rise": 10e9, "fall": -20e9}) == pytest.approx(100e-15)
    with pytest.raises(ValueError):
        jitter.jitter(np.nan, {"rise": 10e9, "fall": -20e9})
    with pytest.raises(ValueError):
        jitter.jitter(1e-3, {"rise": 0.0, "fall": -20e9})


def test_read_crossing(tmp_path):
    path = tmp_path / "crossing.txt"
    path.write_text("crossing trim\n0.5731 0.5902\n")
    assert jitter.read_crossing(path) == pytest.approx((0.5731, 0.5902))
    path.write_text("crossing trim\n0.5731\n")
    with pytest.raises(ValueError):
        jitter.read_crossing(path)
    path.write_text("crossing trim\n0.57Note: Starting dynamic gmin stepping 0.59\n")
    with pytest.raises(ValueError):
        jitter.read_crossing(path)
    with pytest.raises(ValueError):
        jitter.read_crossing(tmp_path / "none.txt")
