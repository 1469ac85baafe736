import numpy as np
import pytest

from spodex import measure
from spodex.prbs import prbs7

UI = 500e-12
PS = 1e-12


def nrz(bits, ui, rise, low=0.0, high=1.0):
    """Trapezoidal NRZ with linear edges centred on the bit boundaries.

    The first and last levels are held one more UI so that the eye can
    fold past both ends."""
    levels = np.where(np.asarray(bits) == 1, high, low)
    t, v = [-ui, 0.0], [levels[0], levels[0]]
    for k in range(1, levels.size):
        if levels[k] != levels[k - 1]:
            t += [k * ui - rise / 2, k * ui + rise / 2]
            v += [levels[k - 1], levels[k]]
    t += [levels.size * ui, (levels.size + 1) * ui]
    v += [levels[-1], levels[-1]]
    return np.array(t), np.array(v)


def clock(high_times, period, rise, fall=None):
    """Trapezoidal clock, one rise at the start of every period."""
    fall = rise if fall is None else fall
    t, v = [-period / 4], [0.0]
    for k, high in enumerate(high_times):
        start = k * period
        t += [start - rise / 2, start + rise / 2, start + high - fall / 2, start + high + fall / 2]
        v += [0.0, 1.0, 1.0, 0.0]
    end = len(high_times) * period
    t += [end - rise / 2, end + rise / 2, end + period / 4]
    v += [0.0, 1.0, 1.0]
    return np.array(t), np.array(v)


GARBLED_WAVEFORMS = [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0]),
    (["0", "1", "2"], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], "abc"),
    (None, [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
]


# crossings

def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_crossings_interpolate_on_the_slope():
    assert measure.crossings([0.0, 1.0], [0.0, 2.0], 0.5, "rise") == pytest.approx([0.25])
    assert measure.crossings([0.0, 1.0], [2.0, 0.0], 0.5, "fall") == pytest.approx([0.75])
    assert measure.crossings([0.0, 1.0], [-1.0, -3.0], -2.5, "fall") == pytest.approx([0.75])


def test_crossings_sample_on_the_level_counts_once():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, "both") == pytest.approx([1.0])
    assert measure.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 0.5, 1.0], 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings([0.0, 1.0, 2.0, 3.0], [1.0, 0.5, 0.5, 0.0], 0.5, "fall") == pytest.approx([2.0])


def test_crossings_none_is_an_empty_array():
    found = measure.crossings([0.0, 1.0], [0.0, 0.2], 0.5, "rise")
    assert isinstance(found, np.ndarray) and found.size == 0


@pytest.mark.parametrize("t, v", GARBLED_WAVEFORMS)
def test_crossings_garbled(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "rise")


@pytest.mark.parametrize("level, edge", [(np.nan, "rise"), ("0.5", "rise"), (None, "rise"), (0.5, "up"), (0.5, None)])
def test_crossings_bad_level_or_edge(level, edge):
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], level, edge)


# sample

def test_sample():
    t, v = [0.0, 1.0, 2.0], [0.0, 10.0, 4.0]
    assert measure.sample(t, v, [0.25, 1.5, 2.0]) == pytest.approx([2.5, 7.0, 4.0])
    value = measure.sample(t, v, 0.5)
    assert isinstance(value, float) and value == pytest.approx(5.0)


@pytest.mark.parametrize("times", [[-0.1], [2.1], [], [np.nan], "1", None, [[0.5]]])
def test_sample_bad_times(times):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], times)


@pytest.mark.parametrize("t, v", GARBLED_WAVEFORMS)
def test_sample_garbled(t, v):
    with pytest.raises(ValueError):
        measure.sample(t, v, [0.5])


# compare_bits

def test_compare_shift_three_two_flips():
    sent = prbs7(254)
    received = sent[3 : 3 + 127].copy()
    received[[10, 50]] ^= 1
    for lags in (range(0, 20), range(19, -1, -1)):
        result = measure.compare_bits(sent, received, lags)
        errors, compared, lag = result
        assert (errors, compared, lag) == (2, 127, 3)
        assert result.runner_up_errors > 40
        assert result.runner_up_lag != 3
        assert result.errors_by_lag[3] == 2


def test_compare_best_lag_in_both_orders():
    sent = prbs7(254)
    late = sent[9 : 9 + 100].copy()
    late[:5] ^= 1
    early = sent[2 : 2 + 100].copy()
    early[:20] ^= 1
    assert tuple(measure.compare_bits(sent, late, [2, 9])) == (5, 100, 9)
    assert tuple(measure.compare_bits(sent, late, [9, 2])) == (5, 100, 9)
    assert measure.compare_bits(sent, early, [9, 2]).lag == 2
    assert measure.compare_bits(sent, early, [2, 9]).lag == 2


@pytest.mark.parametrize("flips, best, runner_up", [((0, 3, 10), 0, 50), ((10, 3, 0), 100, 50)])
def test_compare_runner_up_in_both_orders(flips, best, runner_up):
    received = prbs7(50)
    blocks = []
    for count in flips:
        block = received.copy()
        block[:count] ^= 1
        blocks.append(block)
    result = measure.compare_bits(np.concatenate(blocks), received, [0, 50, 100])
    assert tuple(result) == (0, 50, best)
    assert (result.runner_up_lag, result.runner_up_errors) == (runner_up, 3)
    assert result.errors_by_lag == {0: flips[0], 50: 3, 100: flips[2]}


def test_compare_plain_tuple_with_the_runner_up():
    sent = prbs7(254)
    received = sent[3 : 3 + 127].copy()
    received[[10, 50]] ^= 1
    errors, compared, lag, second = measure.compare_bits(sent, received, range(0, 20), return_second=True)
    assert (errors, compared, lag) == (2, 127, 3)
    assert second == measure.compare_bits(sent, received, range(0, 20)).runner_up_errors
    assert measure.compare_bits(sent, received, [3], return_second=True) == (2, 127, 3, None)


def test_compare_tie_takes_smallest_lag():
    sent = prbs7(3 * 127)
    received = sent[:127]
    for lags in ([127, 0], [0, 127]):
        result = measure.compare_bits(sent, received, lags)
        assert tuple(result) == (0, 127, 0)
        assert (result.runner_up_lag, result.runner_up_errors) == (127, 0)


@pytest.mark.parametrize("level, errors", [(0, 64), (1, 63)])
def test_compare_constant_stream_is_half_wrong(level, errors):
    sent = prbs7(254)
    received = np.full(127, level, dtype=np.uint8)
    result = measure.compare_bits(sent, received, range(0, 128))
    assert tuple(result) == (errors, 127, 0)
    assert result.runner_up_errors == errors


def test_compare_skips_lags_that_do_not_fit():
    sent = prbs7(130)
    received = sent[2:102]
    result = measure.compare_bits(sent, received, range(-5, 60))
    assert tuple(result) == (0, 100, 2)
    assert min(result.errors_by_lag) == 0 and max(result.errors_by_lag) == 30


def test_compare_single_lag_has_no_runner_up():
    sent = prbs7(127)
    result = measure.compare_bits(sent, sent[1:], [1])
    assert tuple(result) == (0, 126, 1)
    assert result.runner_up_lag is None and result.runner_up_errors is None


@pytest.mark.parametrize(
    "sent, received, lags",
    [
        (prbs7(10), prbs7(20), [0]),
        (prbs7(20), prbs7(10), [-1, 11]),
        ([], [1, 0], [0]),
        ([1, 0, 1], [], [0]),
        ([1, 0, 2], [1], [0]),
        ([1, 0, np.nan], [1], [0]),
        ([1, 0, 1], [0.5], [0]),
        ("101", [1], [0]),
        ([1, 0, 1], "1", [0]),
        ([1, 0, 1], [1], []),
        ([1, 0, 1], [1], [0.0, 1.0]),
        ([1, 0, 1], [1], [0, 0]),
        ([1, 0, 1], [1], "0"),
        ([1, 0, 1], [1], None),
        ([[1, 0], [0, 1]], [1], [0]),
    ],
)
def test_compare_garbled(sent, received, lags):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received, lags)


# eye

def prbs_eye(rise, threshold, shift=0.0, low=0.2, high=1.0):
    bits = prbs7(127)
    t, v = nrz(bits, UI, rise, low, high)
    centres = (np.arange(bits.size) + 0.5 + shift) * UI
    return measure.eye(t, v, centres, bits, UI, threshold)


def test_eye_trapezoid_at_mid_threshold():
    eye = prbs_eye(rise=100 * PS, threshold=0.6)
    assert eye.height == pytest.approx(0.8)
    assert eye.width == pytest.approx(1.0, abs=1e-9)
    assert eye.best_offset == pytest.approx(0.0, abs=1e-9)
    assert eye.open_centre == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rise, threshold", [(100 * PS, 0.36), (100 * PS, 0.84), (200 * PS, 0.36), (50 * PS, 0.52)])
def test_eye_width_is_one_minus_the_edge_fraction(rise, threshold):
    fraction = (threshold - 0.2) / 0.8
    expected = 1.0 - abs(1.0 - 2.0 * fraction) * rise / UI
    eye = prbs_eye(rise, threshold)
    assert eye.width == pytest.approx(expected, abs=1e-6)
    assert eye.open_centre == pytest.approx(0.0, abs=1e-6)
    assert eye.height == pytest.approx(0.8)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_eye_centre_follows_the_sampling_shift(shift):
    eye = prbs_eye(rise=100 * PS, threshold=0.36, shift=shift)
    assert eye.open_centre == pytest.approx(-shift, abs=1e-6)
    assert eye.left == pytest.approx(-0.44 - shift, abs=1e-6)
    assert eye.right == pytest.approx(0.44 - shift, abs=1e-6)
    assert eye.best_offset == pytest.approx(-shift, abs=0.006)
    assert not eye.clipped


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_eye_clipped_run_is_flagged(shift):
    eye = prbs_eye(rise=100 * PS, threshold=0.36, shift=shift)
    assert eye.clipped
    assert eye.open_centre == pytest.approx(-0.8 * shift, abs=1e-6)
    assert eye.width == pytest.approx(0.84, abs=1e-6)
    assert eye.best_offset == pytest.approx(-shift, abs=0.006)


def cosine_eye(peak, notch=None, threshold=0.5):
    """1010 pattern whose opening is cos(pi (x - peak)), optionally with a
    narrow dip to 0.1 V in every 1 at offset notch (both in UI)."""
    bits = np.arange(40) % 2
    t = np.linspace(0.0, bits.size * UI, bits.size * 400 + 1)
    phase = np.pi * (t / UI - 0.5 - peak)
    v = 0.5 + 0.5 * np.cos(phase)
    if notch is not None:
        offset = (t / UI - 0.5 - notch + 1.0) % 2.0 - 1.0
        v -= np.clip(0.8 * (1.0 - np.abs(offset) / 0.02), 0.0, None)
    centres = (np.arange(1, bits.size - 1) + 0.5) * UI
    return measure.eye(t, v, centres, 1 - bits[1:-1], UI, threshold)


@pytest.mark.parametrize("peak", [0.1, -0.1])
def test_eye_peak_in_both_directions(peak):
    eye = cosine_eye(peak)
    assert eye.height == pytest.approx(1.0, abs=1e-3)
    assert eye.best_offset == pytest.approx(peak, abs=1e-9)
    assert eye.width == pytest.approx(0.9, abs=1e-3)
    assert eye.open_centre == pytest.approx(peak / 2, abs=1e-3)


@pytest.mark.parametrize("notch, centre", [(-0.2, 0.155), (0.2, -0.155)])
def test_eye_keeps_the_longer_open_run(notch, centre):
    eye = cosine_eye(0.0, notch=notch)
    assert eye.width == pytest.approx(0.69, abs=0.005)
    assert eye.open_centre == pytest.approx(centre, abs=0.003)
    assert eye.height == pytest.approx(1.0, abs=1e-3)


def test_eye_inverted_data_is_closed():
    bits = prbs7(127)
    t, v = nrz(1 - bits, UI, 100 * PS, 0.2, 1.0)
    eye = measure.eye(t, v, (np.arange(127) + 0.5) * UI, bits, UI, 0.6)
    assert eye.height == pytest.approx(-0.8)
    assert eye.width == 0.0
    assert eye.open_centre is None and eye.left is None


def test_eye_threshold_outside_the_swing_is_closed():
    eye = prbs_eye(rise=100 * PS, threshold=1.1)
    assert eye.width == 0.0 and eye.open_centre is None
    assert eye.height == pytest.approx(0.8)


EYE_ARGS = dict(t=[0.0, 4 * UI], v=[1.0, 0.0], centres=[1.5 * UI, 2.5 * UI], bits=[1, 0], ui=UI, threshold=0.5)


@pytest.mark.parametrize("bits", [[1, 1], [0, 0]])
def test_eye_needs_both_values(bits):
    with pytest.raises(ValueError, match="one 1 and one 0"):
        measure.eye(**{**EYE_ARGS, "bits": bits})


def test_eye_garbled_cases_start_from_valid_input():
    eye = measure.eye(**EYE_ARGS)
    assert eye.height == pytest.approx(0.25)


@pytest.mark.parametrize(
    "change",
    [
        dict(bits=[1, 1]),
        dict(bits=[0, 0]),
        dict(bits=[1, 0, 1]),
        dict(bits=[1, 2]),
        dict(bits=[]),
        dict(centres=[], bits=[]),
        dict(centres=[0.2 * UI, 2.5 * UI]),
        dict(centres=[1.5 * UI, 3.8 * UI]),
        dict(centres=[1.5 * UI, np.nan]),
        dict(ui=0.0),
        dict(ui=-UI),
        dict(ui="500p"),
        dict(threshold=np.nan),
        dict(threshold=None),
        dict(steps=2),
        dict(steps=50.0),
        dict(t=[0.0, 4 * UI, 3 * UI], v=[0.0, 1.0, 0.0]),
        dict(v=[0.0, np.nan]),
        dict(v=[0.0]),
    ],
)
def test_eye_garbled(change):
    with pytest.raises(ValueError):
        measure.eye(**{**EYE_ARGS, **change})


# energy

def test_energy_one_milliamp_ten_nanoseconds():
    t = np.linspace(0.0, 20e-9, 21)
    current = np.full(t.size, 1e-3)
    assert measure.energy(t, current, 1.2, 5e-9, 15e-9) == pytest.approx(12e-12)
    assert measure.energy(t, current, 1.2, 5.5e-9, 15.5e-9) == pytest.approx(12e-12)
    assert measure.energy(t, -current, 1.2, 5e-9, 15e-9) == pytest.approx(-12e-12)


def test_energy_ramp_and_voltage_waveform():
    t = np.linspace(0.0, 10e-9, 11)
    current = 1e-3 * t / 10e-9
    assert measure.energy(t, current, 1.2, 0.0, 10e-9) == pytest.approx(6e-12)
    assert measure.energy(t, current, 1.2, 5e-9, 10e-9) == pytest.approx(4.5e-12)
    volts = np.where(t < 5e-9, 1.2, 0.6)
    assert measure.energy(t, np.full(t.size, 1e-3), volts, 6e-9, 10e-9) == pytest.approx(2.4e-12)


ENERGY_ARGS = dict(t=np.linspace(0.0, 10e-9, 11), current=np.full(11, 1e-3), volts=1.2, t0=0.0, t1=10e-9)


def test_energy_garbled_cases_start_from_valid_input():
    assert measure.energy(**ENERGY_ARGS) == pytest.approx(12e-12)


@pytest.mark.parametrize(
    "change",
    [
        dict(t0=-1e-9),
        dict(t1=11e-9),
        dict(t0=5e-9, t1=5e-9),
        dict(t0=6e-9, t1=5e-9),
        dict(t0=np.nan),
        dict(t1="10n"),
        dict(volts=np.nan),
        dict(volts="1.2"),
        dict(volts=[1.2, 1.2]),
        dict(current=[1e-3] * 10),
        dict(current=[]),
        dict(current=[1e-3] * 10 + [np.nan]),
        dict(t=np.linspace(10e-9, 0.0, 11)),
    ],
)
def test_energy_garbled(change):
    with pytest.raises(ValueError):
        measure.energy(**{**ENERGY_ARGS, **change})


# energy_per_bit

def test_energy_per_bit_weights():
    parts = {"dq_tx": (100e-12, 1.0), "dq_rx": (20e-12, 1.0), "dqs": (900e-12, 1 / 9)}
    total, shares = measure.energy_per_bit(parts, 100)
    assert total == pytest.approx(2.2)
    assert shares == pytest.approx({"dq_tx": 1.0, "dq_rx": 0.2, "dqs": 1.0})
    total, shares = measure.energy_per_bit(parts, 62.5)
    assert total == pytest.approx(3.52)


def test_energy_per_bit_one_part_and_weights_apart():
    assert measure.energy_per_bit({"dq": (12e-12, 1.0)}, 4)[0] == pytest.approx(3.0)
    assert measure.energy_per_bit({"dqs": (12e-12, 0.5)}, 4)[0] == pytest.approx(1.5)


@pytest.mark.parametrize(
    "parts, bits",
    [
        ({}, 100),
        (None, 100),
        ([("dq", (1e-12, 1.0))], 100),
        ({"dq": (1e-12, 1.0)}, 0),
        ({"dq": (1e-12, 1.0)}, -5),
        ({"dq": (1e-12, 1.0)}, np.nan),
        ({"dq": (1e-12, 1.0)}, "100"),
        ({"dq": (1e-12, 1.0)}, True),
        ({"dq": (-1e-12, 1.0)}, 100),
        ({"dq": (0.0, 1.0)}, 100),
        ({"dq": (1e-12, 0.0)}, 100),
        ({"dq": (np.nan, 1.0)}, 100),
        ({"dq": ("1e-12", 1.0)}, 100),
        ({"dq": 1e-12}, 100),
        ({"dq": (1e-12,)}, 100),
        ({"": (1e-12, 1.0)}, 100),
    ],
)
def test_energy_per_bit_garbled(parts, bits):
    with pytest.raises(ValueError):
        measure.energy_per_bit(parts, bits)


# delay_steps

def test_delay_steps_backward_step():
    delays = np.cumsum(np.r_[100.0, np.full(15, 10.0)]) * PS
    delays[6:] -= 12 * PS
    delays[10:] += 15 * PS
    found = measure.delay_steps(delays)
    assert found["min_step"] == pytest.approx(-2 * PS)
    assert found["min_code"] == 5
    assert found["max_step"] == pytest.approx(25 * PS)
    assert found["max_code"] == 9
    assert found["span"] == pytest.approx(153 * PS)
    assert found["steps"].size == 15
    assert sorted(found["boundary_steps"]) == [3, 7, 11]
    assert found["boundary_steps"][3] == pytest.approx(10 * PS)
    assert list(found["group_boundary_steps"]) == []


def test_delay_steps_extremes_in_the_other_order():
    steps = np.full(15, 10.0)
    steps[2], steps[12] = 30.0, -4.0
    found = measure.delay_steps(np.r_[0.0, np.cumsum(steps)])
    assert (found["min_code"], found["min_step"]) == (12, -4.0)
    assert (found["max_code"], found["max_step"]) == (2, 30.0)
    assert found["span"] == pytest.approx(156.0)


def test_delay_steps_span_is_last_minus_first():
    assert measure.delay_steps([0.0, 10.0, 30.0, 25.0])["span"] == pytest.approx(25.0)
    assert measure.delay_steps([30.0, 10.0, 20.0])["span"] == pytest.approx(-10.0)


def test_delay_steps_128_codes():
    delays = np.arange(128) * 8.0
    delays[64:] += 5.0
    found = measure.delay_steps(delays)
    assert sorted(found["boundary_steps"]) == list(range(3, 127, 4))
    assert sorted(found["group_boundary_steps"]) == [15, 31, 47, 63, 79, 95, 111]
    assert found["group_boundary_steps"][63] == pytest.approx(13.0)
    assert (found["max_code"], found["max_step"]) == (63, 13.0)
    assert found["span"] == pytest.approx(127 * 8.0 + 5.0)
    assert sorted(measure.delay_steps(delays, fine_per_coarse=8)["boundary_steps"]) == list(range(7, 127, 8))


@pytest.mark.parametrize(
    "delays, fine",
    [
        ([], 4),
        ([1.0], 4),
        ([1.0, np.nan, 3.0], 4),
        ([1.0, np.inf], 4),
        ("1,2,3", 4),
        (None, 4),
        ([1.0, 2.0], 0),
        ([1.0, 2.0], 2.0),
    ],
)
def test_delay_steps_garbled(delays, fine):
    with pytest.raises(ValueError):
        measure.delay_steps(delays, fine)


# duty_cycle

def test_duty_cycle_known():
    t, v = clock([450e-12] * 4, 1e-9, 40e-12, 60e-12)
    duty = measure.duty_cycle(t, v, 0.5)
    assert duty == pytest.approx((45.0, 45.0, 45.0))
    t, v = clock([300e-12] * 3, 1e-9, 40e-12)
    assert measure.duty_cycle(t, v, 0.5).mean == pytest.approx(30.0)
    assert measure.duty_cycle(t, 1.0 - v, 0.5).mean == pytest.approx(70.0)


@pytest.mark.parametrize("highs", [[400e-12, 500e-12, 600e-12], [600e-12, 500e-12, 400e-12]])
def test_duty_cycle_min_max_in_both_orders(highs):
    t, v = clock(highs, 1e-9, 40e-12)
    duty = measure.duty_cycle(t, v, 0.5)
    assert duty.mean == pytest.approx(50.0)
    assert duty.min == pytest.approx(40.0)
    assert duty.max == pytest.approx(60.0)


def test_duty_cycle_level_moves_the_crossings():
    t, v = clock([500e-12] * 3, 1e-9, 100e-12)
    assert measure.duty_cycle(t, v, 0.25).mean == pytest.approx(55.0)
    assert measure.duty_cycle(t, v, 0.75).mean == pytest.approx(45.0)


def test_duty_cycle_needs_two_periods():
    t, v = clock([500e-12], 1e-9, 40e-12)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.5)


def test_duty_cycle_glitch_shows_in_min_and_max():
    t, v = clock([500e-12] * 3, 1e-9, 40e-12)
    glitch_t = np.array([1.2e-9, 1.21e-9, 1.22e-9, 1.23e-9])
    glitch_v = np.array([1.0, 0.0, 0.0, 1.0])
    order = np.argsort(np.r_[t, glitch_t])
    duty = measure.duty_cycle(np.r_[t, glitch_t][order], np.r_[v, glitch_v][order], 0.5)
    assert duty.max == pytest.approx(100 * 0.205 / 0.225)
    assert duty.min == pytest.approx(100 * 0.275 / 0.775)


@pytest.mark.parametrize("t, v", GARBLED_WAVEFORMS)
def test_duty_cycle_garbled(t, v):
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.5)


def test_duty_cycle_bad_level():
    t, v = clock([500e-12] * 3, 1e-9, 40e-12)
    for level in (np.nan, "0.5", None):
        with pytest.raises(ValueError):
            measure.duty_cycle(t, v, level)


# edge_rate

def test_edge_rate_rise_and_fall_differ():
    t, v = clock([500e-12] * 4, 1e-9, 100e-12, 50e-12)
    assert measure.edge_rate(t, v, 0.2, 0.8, "rise") == pytest.approx(60e-12)
    assert measure.edge_rate(t, v, 0.2, 0.8, "fall") == pytest.approx(30e-12)
    assert measure.edge_rate(t, v, 0.2, 0.8, "both") == pytest.approx((5 * 60e-12 + 4 * 30e-12) / 9)
    assert measure.edge_rate(t, v, 0.1, 0.9, "rise") == pytest.approx(80e-12)
    t, v = clock([500e-12] * 4, 1e-9, 50e-12, 100e-12)
    assert measure.edge_rate(t, v, 0.2, 0.8, "rise") == pytest.approx(30e-12)
    assert measure.edge_rate(t, v, 0.2, 0.8, "fall") == pytest.approx(60e-12)


def test_edge_rate_skips_a_runt():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([0.0, 0.5, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.edge_rate(t, v, 0.2, 0.8, "rise") == pytest.approx(0.6)
    assert measure.edge_rate(t, v, 0.2, 0.8, "fall") == pytest.approx(0.6)


def test_edge_rate_skips_transitions_cut_by_the_record():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.edge_rate(t, [0.5, 1.0, 0.0, 1.0], 0.2, 0.8, "rise") == pytest.approx(0.6)
    assert measure.edge_rate(t, [0.5, 0.0, 1.0, 0.0], 0.2, 0.8, "fall") == pytest.approx(0.6)
    assert measure.edge_rate(t, [0.0, 1.0, 0.0, 0.5], 0.2, 0.8, "both") == pytest.approx(0.6)


def test_edge_rate_without_a_transition_raises():
    with pytest.raises(ValueError):
        measure.edge_rate([0.0, 1.0, 2.0], [0.0, 0.5, 0.0], 0.2, 0.8, "rise")
    with pytest.raises(ValueError):
        measure.edge_rate([0.0, 1.0], [0.0, 1.0], 0.2, 0.8, "fall")


@pytest.mark.parametrize(
    "low, high, edge",
    [(0.8, 0.2, "rise"), (0.5, 0.5, "rise"), (np.nan, 0.8, "rise"), (0.2, "0.8", "rise"), (0.2, 0.8, "up"), (0.2, 0.8, None)],
)
def test_edge_rate_bad_levels(low, high, edge):
    t, v = clock([500e-12] * 3, 1e-9, 40e-12)
    with pytest.raises(ValueError):
        measure.edge_rate(t, v, low, high, edge)


@pytest.mark.parametrize("t, v", GARBLED_WAVEFORMS)
def test_edge_rate_garbled(t, v):
    with pytest.raises(ValueError):
        measure.edge_rate(t, v, 0.2, 0.8, "rise")
