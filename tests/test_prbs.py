import numpy as np
import pytest

from spodex.prbs import PERIOD, prbs7


def bits(text):
    return np.array([int(c) for c in text.replace(" ", "")], dtype=np.uint8)


def test_start_from_all_ones():
    assert np.array_equal(prbs7(21), bits("1111111 0000001 0000011"))


def test_recurrence_is_x7_x6_1():
    s = prbs7(400).astype(int)
    assert np.array_equal(s[7:], s[1:-6] ^ s[:-7])


def test_type_and_length():
    s = prbs7(300)
    assert s.dtype == np.uint8
    assert s.size == 300
    assert set(np.unique(s)) == {0, 1}


def test_period_127():
    s = prbs7(3 * PERIOD)
    assert np.array_equal(s[:PERIOD], s[PERIOD : 2 * PERIOD])
    assert np.array_equal(s[:PERIOD], s[2 * PERIOD :])

    # every nonzero 7-bit state once a period
    windows = {tuple(np.roll(s[:PERIOD], -k)[:7]) for k in range(PERIOD)}
    assert len(windows) == PERIOD
    assert (0,) * 7 not in windows


def test_balance_64_ones_63_zeros():
    s = prbs7(PERIOD)
    assert int(s.sum()) == 64
    assert int((s == 0).sum()) == 63


def cyclic_runs(s):
    start = int(np.flatnonzero(s != s[-1])[0])
    rotated = np.roll(s, -start)
    edges = np.flatnonzero(np.diff(rotated)) + 1
    pieces = np.split(rotated, edges)
    return [(int(p[0]), p.size) for p in pieces]


def test_runs():
    runs = cyclic_runs(prbs7(PERIOD))
    ones = sorted(length for value, length in runs if value == 1)
    zeros = sorted(length for value, length in runs if value == 0)
    assert len(runs) == 64
    assert ones[-1] == 7 and ones[-2] < 7
    assert zeros[-1] == 6 and zeros[-2] < 6


def test_decimation_by_two_is_a_shift():
    s = prbs7(2 * PERIOD)
    decimated = s[::2]
    shifts = [k for k in range(PERIOD) if np.array_equal(decimated, np.roll(s[:PERIOD], -k))]
    assert len(shifts) == 1


def test_seed_is_the_first_seven_bits():
    assert np.array_equal(prbs7(7, seed=0b1000000), bits("1000000"))
    shifted = prbs7(PERIOD, seed=0b1000000)
    reference = prbs7(PERIOD)
    assert any(np.array_equal(shifted, np.roll(reference, -k)) for k in range(PERIOD))


@pytest.mark.parametrize("n", [0, -1, 2.5, "10", None, True])
def test_bad_length(n):
    with pytest.raises(ValueError):
        prbs7(n)


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0, "0x7F", None, True])
def test_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)
