"""Statistical eye: Gaussian tails, bathtubs, the 1e-12 window and the code scan."""

import math

import numpy as np
import pytest

from spodex import stateye
from spodex.linkmodel import UI, BlockParams

DT = 5e-12
SWING = 1.2
RAMP = 50e-12


def ramp_step(points=200):
    """A linear edge of RAMP, settled after it, so the eye has no ISI."""
    t = np.arange(points) * DT
    return SWING * np.clip(t / RAMP, 0, 1)


def params(noise=10e-3, rj=0.0, **changes):
    step = ramp_step()
    values = dict(
        ui_s=UI, step_dt_s=DT, dq_rise_v=step, dq_fall_v=-step, dq_low_v=0.0, dq_high_v=SWING,
        even_width_s=UI, odd_width_s=UI, xt_rise_v=(0 * step, 0 * step), xt_fall_v=(0 * step, 0 * step),
        xt_origin_s=-3e-9, dqs_far_s=RAMP / 2 + UI / 2, dline_s=np.arange(128) * 10e-12, duty_pct=50.0,
        vref_v=0.6 + 0.019 * (np.arange(64) - 32), offset_even_v=0.0, offset_odd_v=0.0, aperture_s=0.0,
        noise_v_rms=noise, rj_s_rms=rj,
    )
    values.update(changes)
    return BlockParams(**values)


def inverse_q(p):
    low, high = 0.0, 40.0
    for _ in range(200):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if stateye.q_function(mid) > p else (low, mid)
    return 0.5 * (low + high)


def test_erfc_matches_the_library():
    for x in (-3.0, -0.5, 0.0, 0.3, 1.0, 2.5, 5.0, 7.0):
        assert stateye.erfc(x) == pytest.approx(math.erfc(x), rel=2e-7)


def test_gaussian_tail_at_1e_12_is_7_03_sigma():
    assert stateye.q_function(7.034) == pytest.approx(1e-12, rel=0.01)
    assert stateye.q_function(7.034 / 2) > 1e-4


def test_jitter_nodes_hold_the_gaussian_tail():
    shifts, weights = stateye.jitter_nodes(2e-12)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sum(weights * shifts ** 2) == pytest.approx(4e-24, rel=0.05)
    beyond = weights[shifts >= 7 * 2e-12 - 1e-18].sum()
    assert beyond == pytest.approx(stateye.q_function(6.75), rel=1e-4)
    assert list(stateye.jitter_nodes(0.0)[1]) == [1.0]
    with pytest.raises(ValueError):
        stateye.jitter_nodes(-1e-12)


def test_error_probability_sign_and_zero_sigma():
    assert stateye.error_probability(7.034e-3, 1e-3) == pytest.approx(1e-12, rel=0.01)
    assert stateye.error_probability(-7.034e-3, 1e-3) == pytest.approx(1.0)
    assert stateye.error_probability(0.001, 0.0) == 0.0
    assert stateye.error_probability(-0.001, 0.0) == 1.0
    with pytest.raises(ValueError):
        stateye.error_probability(0.001, -1e-3)


def test_opening_of_two_gaussian_walls():
    x = np.linspace(-20, 20, 4001)
    ber = stateye.q_function((10 - x)) + stateye.q_function((10 + x))
    assert stateye.opening(x, ber) == pytest.approx(2 * (10 - 7.034), abs=0.02)


def test_opening_closed_at_zero_and_refusals():
    x = np.linspace(-1, 1, 21)
    assert stateye.opening(x, np.full(21, 1e-3)) == 0.0
    with pytest.raises(ValueError):
        stateye.opening(x, np.zeros(21))            # open to the grid's end
    with pytest.raises(ValueError):
        stateye.opening(x[::-1], np.zeros(21))
    with pytest.raises(ValueError):
        stateye.opening(x, np.full(21, np.nan))
    with pytest.raises(ValueError):
        stateye.opening(x, np.zeros(20))


def test_window_height_is_the_swing_less_the_noise_tails():
    """A settled eye at the centre: the window loses Q^-1 of the target, scaled by how many
    bits of each value could err, times the noise, at each rail."""
    found = stateye.window(params(noise=10e-3), 0, 32)
    bits = found.eye.bits
    share = [np.mean(bits == 1), np.mean(bits == 0)]
    expected = SWING - 10e-3 * sum(inverse_q(stateye.TARGET_BER / s) for s in share)
    assert found.height_v == pytest.approx(expected, abs=0.5e-3)
    assert found.ber_at_codes < 1e-100


def test_window_width_is_the_ui_less_the_jitter_tails():
    """Linear edges and no ISI: at the middle threshold a bit that starts or ends with a
    transition errs when jitter moves the instant past its crossing."""
    rj = 5e-12
    found = stateye.window(params(noise=1e-6, rj=rj), 0, 32)
    bits = found.eye.bits
    assert params().vref_v[32] == pytest.approx(SWING / 2)
    tails = 2 * rj * inverse_q(stateye.TARGET_BER * bits.size / (0.5 * bits.size))
    assert found.width_ui * UI == pytest.approx(UI - tails, abs=1.5e-12)
    doubled = stateye.window(params(noise=1e-6, rj=2 * rj), 0, 32)
    assert (UI - doubled.width_ui * UI) == pytest.approx(2 * tails, rel=0.08)


def test_sampler_offsets_narrow_the_common_window_in_either_order():
    base = stateye.window(params(), 0, 32).height_v
    for even, odd in ((0.02, -0.01), (-0.01, 0.02)):
        moved = stateye.window(params(offset_even_v=even, offset_odd_v=odd), 0, 32).height_v
        assert base - moved == pytest.approx(0.03, abs=3e-3)


def test_bathtubs_are_low_inside_and_high_outside():
    eye = stateye.stat_eye(params(noise=10e-3, rj=2e-12), 0, 32)
    times, ber = stateye.bathtub_time(eye)
    assert ber[np.argmin(np.abs(times))] < 1e-12
    volts, ber = stateye.bathtub_volts(eye)
    assert ber[0] > 0.1 and ber[-1] > 0.1


def test_scan_finds_the_eye_away_from_its_edges():
    p = params(noise=5e-3, rj=1e-12, dline_s=np.arange(128) * 10e-12)
    grid = stateye.scan(p, dly_codes=np.array([0, 22, 25, 50]), vref_codes=np.array([0, 32, 63]))
    assert grid.shape == (4, 3)
    assert grid[0, 1] < 1e-12 and grid[3, 1] < 1e-12
    # code 25 puts the instant on the crossing (250 ps past the centre)
    assert grid[2, 1] > 1e-3
    assert np.all(grid[:, 0] > 0.1) and np.all(grid[:, 2] > 1e-3)
