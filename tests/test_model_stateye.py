"""Statistical eye: Gaussian tails, bathtubs, the 1e-12 window and the code scan."""

import dataclasses
import math

import numpy as np
import pytest

from spodex import linkmodel, stateye, timing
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


def test_stat_eye_takes_the_bit_on_the_line_before():
    eye = stateye.stat_eye(params(), 0, 32)
    assert np.array_equal(eye.previous[1:], eye.bits[:-1])
    assert np.any(eye.samplers[1:] != eye.samplers[:-1])


def test_hysteresis_moves_the_threshold_by_half_with_the_line_before():
    """A settled eye with 10 mV of noise and the threshold 70 mV under the top rail: a 1 after a 0
    on the line sees it 20 mV higher (5 sigma of margin), a 1 after a 1 20 mV lower (9 sigma)."""
    eye = stateye.stat_eye(params(noise=10e-3, hysteresis_v=-40e-3), 0, 32)
    dv = SWING - 0.07 - eye.params.vref_v[32]
    share = np.mean(eye.bits == 1)
    after_zero = dataclasses.replace(eye, previous=np.zeros_like(eye.previous))
    after_one = dataclasses.replace(eye, previous=np.ones_like(eye.previous))
    assert float(after_zero.ber(0.0, dv)) == pytest.approx(share * stateye.q_function(5.0), rel=1e-3)
    assert float(after_one.ber(0.0, dv)) == pytest.approx(share * stateye.q_function(9.0), rel=1e-3)
    positive = dataclasses.replace(after_zero, params=params(noise=10e-3, hysteresis_v=40e-3))
    assert float(positive.ber(0.0, dv)) == pytest.approx(share * stateye.q_function(9.0), rel=1e-3)


def test_hysteresis_narrows_the_window_height_by_its_size_in_either_sign():
    base = stateye.window(params(), 0, 32).height_v
    for hysteresis in (-20e-3, 20e-3):
        moved = stateye.window(params(hysteresis_v=hysteresis), 0, 32).height_v
        assert base - moved == pytest.approx(0.02, abs=2e-3)


def test_bathtubs_are_low_inside_and_high_outside():
    eye = stateye.stat_eye(params(noise=10e-3, rj=2e-12), 0, 32)
    times, ber = stateye.bathtub_time(eye)
    assert ber[np.argmin(np.abs(times))] < 1e-12
    volts, ber = stateye.bathtub_volts(eye, np.arange(-0.8, 0.8, 1e-3))
    assert ber[0] > 0.1 and ber[-1] > 0.1


def test_clipped_opening_stops_at_the_grid():
    x = np.linspace(-0.3, 0.5, 81)
    assert stateye.clipped_opening(x, np.zeros(81)) == (pytest.approx(0.8), True)
    walls = stateye.q_function((0.2 - x) / 0.01) + stateye.q_function((0.2 + x) / 0.01)
    width, clipped = stateye.clipped_opening(x, walls)
    assert width == pytest.approx(stateye.opening(x, walls)) and not clipped
    # open only to the right: the left wall is inside, the right end is the grid's
    right_open = stateye.q_function((0.2 + x) / 0.01)
    width, clipped = stateye.clipped_opening(x, right_open)
    assert width == pytest.approx(0.5 + 0.2 - 0.07034, abs=2e-3) and clipped
    assert stateye.clipped_opening(x, np.full(81, 0.5)) == (0.0, False)
    with pytest.raises(ValueError):
        stateye.clipped_opening(x, np.full(81, np.nan))
    with pytest.raises(ValueError):
        stateye.clipped_opening(x[::-1], np.zeros(81))


def test_dac_offsets_reach_both_ends_from_the_trained_code():
    p = params()
    offsets = stateye.dac_offsets(p, 40)
    assert offsets[0] == pytest.approx(p.vref_v[0] - p.vref_v[40])
    assert offsets[-1] == pytest.approx(p.vref_v[63] - p.vref_v[40])
    assert np.all(np.diff(offsets) > 0) and np.all(np.diff(offsets) <= stateye.VOLT_STEP + 1e-12)


def test_compared_bits_are_two_periods_on_both_samplers():
    p = params(odd_width_s=UI - 3e-12, even_width_s=UI + 3e-12)
    compared = stateye.compared_bits(p, 7)
    instants, samplers = compared.instants, compared.samplers
    assert instants.size == 254 and np.count_nonzero(samplers) == 127
    assert np.all(samplers[:127] != samplers[127:])
    assert instants[0] > timing.SETTLE_TIME - linkmodel.slot_zero()
    eye = stateye.stat_eye(p, 7, 32, compared)
    assert np.array_equal(eye.bits[:127], eye.bits[127:])
    with pytest.raises(ValueError):
        stateye.compared_bits(p, 7, periods=1)


def test_window_and_eye_judge_the_same_bits():
    found = stateye.window(params(noise=5e-3, rj=2e-12, xt_rise_v=(0.02 * ramp_step() / SWING,) * 2,
                                  xt_fall_v=(-0.02 * ramp_step() / SWING,) * 2), 3, 32)
    assert found.model_eye.compared == found.eye.bits.size == 254
    assert np.array_equal(found.model_eye.instants, found.eye.instants)
    assert np.array_equal(found.model_eye.bits, found.eye.bits)
    assert found.width_ui < found.model_eye.width_ui
    stateye.check_window(found)


def test_model_eye_folds_until_its_run_ends_inside():
    """Linear edges of RAMP and no ISI against Vref code 48 (0.904 V): rises cross 37.7 ps and
    falls 12.3 ps into their edge, so the eye is a UI less 25.3 ps wide. Code 20 samples 0.4 UI
    late, where one fold sees only part of it."""
    p = params(noise=1e-3, rj=1e-12)
    compared = stateye.compared_bits(p, 20)
    eyes = [linkmodel.lane_eye(p, 20, 48, sent_bits=compared.patterns.sent,
                               aggressor_bits=compared.patterns.aggressors, stop_s=compared.patterns.stop_s,
                               refolds=refolds) for refolds in (1, stateye.EYE_REFOLDS)]
    expected = 1 - (0.904 / SWING - (SWING - 0.904) / SWING) * RAMP / UI
    assert eyes[1].width_ui == pytest.approx(expected, abs=2e-3)
    assert not eyes[1].eye.clipped
    assert eyes[0].eye.clipped and eyes[0].width_ui < expected - 0.05
    assert stateye.window(p, 20, 48).model_eye.width_ui == pytest.approx(eyes[1].width_ui)


def test_window_wider_or_taller_than_the_eye_or_the_dac_raises():
    found = stateye.window(params(noise=5e-3, rj=2e-12), 0, 32)
    stateye.check_window(found)
    narrow = dataclasses.replace(found.model_eye, width_ui=found.width_ui - 0.01)
    with pytest.raises(stateye.WindowError, match="wide"):
        stateye.check_window(dataclasses.replace(found, model_eye=narrow))
    low = dataclasses.replace(found.model_eye, height_v=found.height_v - 0.01)
    with pytest.raises(stateye.WindowError, match="tall"):
        stateye.check_window(dataclasses.replace(found, model_eye=low))
    with pytest.raises(stateye.WindowError, match="DAC"):
        stateye.check_window(dataclasses.replace(found, height_v=found.dac_range_v + 0.01))
    # the same figures in the other order pass
    wide = dataclasses.replace(found.model_eye, width_ui=found.width_ui + 0.01, height_v=found.height_v + 0.01)
    stateye.check_window(dataclasses.replace(found, model_eye=wide))


def test_window_height_is_clipped_by_the_dac_range():
    """An eye open over 1.1 V seen through a DAC of 0.5 to 0.7 V: exactly 200 mV, and said so."""
    found = stateye.window(params(noise=5e-3, vref_v=np.linspace(0.5, 0.7, 64)), 0, 32)
    assert found.height_v == pytest.approx(0.2, abs=1e-9)
    assert found.height_clipped
    assert found.dac_range_v == pytest.approx(0.2)
    stateye.check_window(found)
    # the trained code off the DAC's middle: the scan still reaches both ends
    off = stateye.window(params(noise=5e-3, vref_v=np.linspace(0.5, 0.7, 64)), 0, 50)
    assert off.height_v == pytest.approx(0.2, abs=1e-9) and off.height_clipped


def test_scan_finds_the_eye_away_from_its_edges():
    p = params(noise=5e-3, rj=1e-12, dline_s=np.arange(128) * 10e-12)
    grid = stateye.scan(p, dly_codes=np.array([0, 22, 25, 50]), vref_codes=np.array([0, 32, 63]))
    assert grid.shape == (4, 3)
    assert grid[0, 1] < 1e-12 and grid[3, 1] < 1e-12
    # code 25 puts the instant on the crossing (250 ps past the centre)
    assert grid[2, 1] > 1e-3
    assert np.all(grid[:, 0] > 0.1) and np.all(grid[:, 2] > 1e-3)


# every pin's window and the worst of them

def test_error_probability_skips_only_tails_that_round_to_zero():
    margins = np.array([-1.0, -0.05, 0.0, 0.02, 0.5, 1.0])
    found = stateye.error_probability(margins, 0.01)
    assert list(found[[0, -2, -1]]) == [1.0, 0.0, 0.0]
    assert list(found[1:4]) == pytest.approx(list(stateye.q_function(margins[1:4] / 0.01)), rel=1e-12)
    assert stateye.q_function(stateye.TAIL_SIGMAS) == 0.0


def test_limits_follow_vref_with_the_offsets_and_hysteresis():
    offsets = np.tile([0.0, 0.01, 0.03], (9, 1))
    eye = stateye.stat_eye(params(offset_even_v=offsets, offset_odd_v=-offsets, offset_vref_v=[0.3, 0.6, 0.9],
                                  hysteresis_v=[0.0, 0.0, -0.02], hysteresis_vref_v=[0.3, 0.6, 0.9]), 0, 32)
    even = np.flatnonzero((eye.samplers == 0) & (eye.previous == 1))[0]
    odd = np.flatnonzero((eye.samplers == 1) & (eye.previous == 0))[0]
    limits = eye.limits(np.array([0.0, 0.15, -0.45]))
    # Vref 0.6, 0.75 and 0.15 V
    assert list(limits[even]) == pytest.approx([0.61, 0.75 + 0.02 - 0.005, 0.15])
    assert list(limits[odd]) == pytest.approx([0.59, 0.75 - 0.02 + 0.005, 0.15])


class Found:
    def __init__(self, width_ui, height_v):
        self.width_ui, self.height_v = width_ui, height_v


def test_worst_pin_is_the_narrowest_in_either_order():
    windows = [Found(0.9, 0.6)] * 9
    assert stateye.worst_pin(windows[:3] + [Found(0.8, 0.6)] + windows[4:]) == 3
    assert stateye.worst_pin([Found(0.7, 0.6)] + windows[1:7] + [Found(0.8, 0.2)] + windows[8:]) == 0
    assert stateye.worst_pin([Found(0.8, 0.2)] + windows[1:7] + [Found(0.7, 0.6)] + windows[8:]) == 7
    # equal widths go to the lower window
    assert stateye.worst_pin([Found(0.9, 0.5), Found(0.9, 0.4)]) == 1
    assert stateye.worst_pin([Found(0.9, 0.4), Found(0.9, 0.5)]) == 0


def test_worst_pin_refuses_no_windows_or_garbage():
    with pytest.raises(ValueError):
        stateye.worst_pin([])
    with pytest.raises(ValueError):
        stateye.worst_pin([Found(0.9, 0.6), Found(np.nan, 0.6)])


def test_pin_windows_take_each_pin_s_own_offsets_and_code():
    offsets = np.zeros((9, 3))
    offsets[5] = 0.02
    odd = np.zeros((9, 3))
    odd[5] = -0.01
    found = stateye.pin_windows(params(offset_even_v=offsets, offset_odd_v=odd), 0, [32] * 5 + [31] + [32] * 3)
    assert len(found) == 9
    alone = stateye.window(params(), 0, 32)
    assert found[0].width_ui == pytest.approx(alone.width_ui) and found[8].height_v == pytest.approx(alone.height_v)
    assert found[5].eye.vref_code == 31 and found[5].eye.pin == 5
    assert alone.height_v - found[5].height_v == pytest.approx(0.03, abs=3e-3)
    with pytest.raises(ValueError):
        stateye.pin_windows(params(), 0, [32] * 8)
