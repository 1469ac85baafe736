"""Measurements on simulated waveforms and bit streams; bad input raises ValueError."""

import numbers
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

EDGES = ("rise", "fall", "both")

# opening values closer than this to the best count as the same plateau
PLATEAU_VOLTS = 1e-9


# input checks

def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def _count(name, value, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _vector(name, values, minimum=1):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be an array of numbers, got dtype {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} needed")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _waveform(t, v, names=("t", "v")):
    t = _vector(names[0], t, minimum=2)
    v = _vector(names[1], v, minimum=2)
    if t.size != v.size:
        raise ValueError(f"{names[0]} and {names[1]} differ in length ({t.size} and {v.size})")
    if not np.all(np.diff(t) > 0):
        raise ValueError(f"{names[0]} is not strictly increasing")
    return t, v


def _bits(name, values):
    array = np.asarray(values)
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be an array of 0 and 1, got dtype {array.dtype}")
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def _edge(edge, allowed=EDGES):
    if not isinstance(edge, str) or edge not in allowed:
        raise ValueError(f"edge must be one of {allowed}, got {edge!r}")
    return edge


# waveform crossings and sampling

def crossings(t, v, level, edge):
    """Times where v crosses level, interpolated linearly between samples.

    A sample exactly at the level counts as above it."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    edge = _edge(edge)

    above = v >= level
    if edge == "rise":
        mask = ~above[:-1] & above[1:]
    elif edge == "fall":
        mask = above[:-1] & ~above[1:]
    else:
        mask = above[:-1] != above[1:]
    k = np.flatnonzero(mask)
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def sample(t, v, times):
    """Values of v at the given times, interpolated linearly.

    A scalar time gives a float, an array gives an array."""
    t, v = _waveform(t, v)
    scalar = np.ndim(times) == 0
    times = _vector("times", np.atleast_1d(times))
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(
            f"sampling times {times.min():.6g}..{times.max():.6g} s fall outside the waveform "
            f"{t[0]:.6g}..{t[-1]:.6g} s"
        )
    values = np.interp(times, t, v)
    return float(values[0]) if scalar else values


# bit comparison

class BitComparison(tuple):
    """(errors, compared, lag) at the best lag.

    runner_up_lag and runner_up_errors give the next best lag (None when only
    one lag fits), and errors_by_lag the count at every lag that fits."""

    def __new__(cls, errors, compared, lag, runner_up_lag, runner_up_errors, errors_by_lag):
        self = super().__new__(cls, (errors, compared, lag))
        self.runner_up_lag = runner_up_lag
        self.runner_up_errors = runner_up_errors
        self.errors_by_lag = errors_by_lag
        return self

    errors = property(lambda self: self[0])
    compared = property(lambda self: self[1])
    lag = property(lambda self: self[2])

    def __repr__(self):
        return (
            f"BitComparison(errors={self.errors}, compared={self.compared}, lag={self.lag}, "
            f"runner_up_lag={self.runner_up_lag}, runner_up_errors={self.runner_up_errors})"
        )


def compare_bits(sent, received, lags, return_second=False):
    """Compare received[k] with sent[k + lag] for each candidate lag.

    The lag with the fewest errors wins, and on a tie the smallest |lag|.
    Lags at which the whole received stream does not fit inside the sent
    stream are skipped; if none fits, it raises. With return_second the
    result is a plain (errors, compared, lag, runner-up errors)."""
    sent = _bits("sent", sent)
    received = _bits("received", received)
    lags = np.asarray(lags)
    if lags.dtype.kind not in "iu" or lags.ndim != 1 or lags.size == 0:
        raise ValueError(f"lags must be a non-empty list of integers, got {lags!r}")
    if np.unique(lags).size != lags.size:
        raise ValueError("lags holds repeated values")

    counts = {}
    for lag in (int(x) for x in lags):
        if lag < 0 or lag + received.size > sent.size:
            continue
        counts[lag] = int(np.count_nonzero(received != sent[lag : lag + received.size]))
    if not counts:
        raise ValueError(
            f"no lag in {lags.min()}..{lags.max()} fits {received.size} received bits "
            f"inside {sent.size} sent bits"
        )

    ranked = sorted(counts, key=lambda lag: (counts[lag], abs(lag), lag))
    best = ranked[0]
    runner_up = ranked[1] if len(ranked) > 1 else None
    runner_up_errors = None if runner_up is None else counts[runner_up]
    if return_second:
        return counts[best], int(received.size), best, runner_up_errors
    return BitComparison(counts[best], int(received.size), best, runner_up, runner_up_errors, counts)


# eye

@dataclass(frozen=True)
class Eye:
    height: float              # V, largest opening, negative when closed
    width: float               # UI, longest run open on both sides of the threshold
    best_offset: float         # UI, offset of the largest opening
    open_centre: float | None  # UI, middle of that run, None when closed
    left: float | None         # UI
    right: float | None        # UI
    clipped: bool              # the run reaches an end of the offset range
    offsets: np.ndarray        # UI
    opening: np.ndarray        # V


def eye(t, v, centres, bits, ui, threshold, steps=101):
    """Eye of v folded on the nominal bit centres, for offsets of -ui/2..+ui/2.

    At each offset the opening is the lowest one minus the highest zero. The
    run ends are interpolated between grid points. A clipped run goes on past
    the offset range and its centre is pulled towards zero, so the caller
    should fold again about the centre found."""
    t, v = _waveform(t, v)
    centres = _vector("centres", centres)
    bits = _bits("bits", bits)
    if centres.size != bits.size:
        raise ValueError(f"centres and bits differ in length ({centres.size} and {bits.size})")
    if bits.all() or not bits.any():
        raise ValueError("an eye needs at least one 1 and one 0")
    ui = _number("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    threshold = _number("threshold", threshold)
    steps = _count("steps", steps, 3)

    # fold
    offsets = np.linspace(-0.5, 0.5, steps)
    times = centres[:, None] + offsets[None, :] * ui
    values = sample(t, v, times.ravel()).reshape(times.shape)
    lowest_one = values[bits == 1].min(axis=0)
    highest_zero = values[bits == 0].max(axis=0)
    opening = lowest_one - highest_zero

    # best opening, middle of its plateau
    peak = int(np.argmax(opening))
    first, last = _run_around(opening >= opening[peak] - PLATEAU_VOLTS, peak)
    best_offset = 0.5 * (offsets[first] + offsets[last])

    # longest open run
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    left, right, clipped = _longest_open_run(offsets, margin)
    if left is None:
        width, centre = 0.0, None
    else:
        width, centre = right - left, 0.5 * (left + right)

    return Eye(
        height=float(opening[peak]),
        width=float(width),
        best_offset=float(best_offset),
        open_centre=None if centre is None else float(centre),
        left=None if left is None else float(left),
        right=None if right is None else float(right),
        clipped=clipped,
        offsets=offsets,
        opening=opening,
    )


def _run_around(mask, index):
    first = index
    while first > 0 and mask[first - 1]:
        first -= 1
    last = index
    while last < mask.size - 1 and mask[last + 1]:
        last += 1
    return first, last


def _runs(mask):
    padded = np.concatenate(([False], mask, [False])).astype(np.int8)
    change = np.diff(padded)
    return list(zip(np.flatnonzero(change == 1), np.flatnonzero(change == -1) - 1))


def _zero_between(x, y, a, b):
    return x[a] + (0.0 - y[a]) * (x[b] - x[a]) / (y[b] - y[a])


def _longest_open_run(offsets, margin):
    best = (None, None, False)
    best_width = -1.0
    for first, last in _runs(margin > 0):
        clipped = first == 0 or last == margin.size - 1
        left = offsets[0] if first == 0 else _zero_between(offsets, margin, first - 1, first)
        right = offsets[-1] if last == margin.size - 1 else _zero_between(offsets, margin, last, last + 1)
        if right - left > best_width:
            best, best_width = (left, right, clipped), right - left
    return best


# supply energy

def energy(t, current, volts, t0, t1):
    """Joules drawn from a supply between t0 and t1 (trapezoid rule).

    current is positive when drawn from the supply, which is minus the
    current ngspice reports through a voltage source. volts is a number or
    a waveform on the same time points."""
    t, current = _waveform(t, current, ("t", "current"))
    if np.ndim(volts) == 0:
        volts = np.full(t.size, _number("volts", volts))
    else:
        volts = _vector("volts", volts)
        if volts.size != t.size:
            raise ValueError(f"volts and t differ in length ({volts.size} and {t.size})")
    t0 = _number("t0", t0)
    t1 = _number("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.6g}..{t1:.6g} s is empty or outside {t[0]:.6g}..{t[-1]:.6g} s")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    power = np.interp(grid, t, current) * np.interp(grid, t, volts)
    return float(np.trapezoid(power, grid))


def energy_per_bit(parts, bits):
    """Weighted energy per bit in pJ, and each part's share.

    parts maps a name to (joules, weight), and bits may be fractional (the
    window length in UI). A part that drew no energy or gave energy back
    raises, because that means a wrong current sign or a supply that was not
    measured."""
    if not isinstance(parts, dict) or not parts:
        raise ValueError(f"parts must be a non-empty dict of name -> (joules, weight), got {parts!r}")
    bits = _number("bits", bits)
    if bits <= 0:
        raise ValueError(f"bits must be positive, got {bits}")

    shares = {}
    for name, part in parts.items():
        if not isinstance(name, str) or not name:
            raise ValueError(f"part name must be a non-empty string, got {name!r}")
        if not isinstance(part, (tuple, list)) or len(part) != 2:
            raise ValueError(f"part {name} must be (joules, weight), got {part!r}")
        joules = _number(f"{name} joules", part[0])
        weight = _number(f"{name} weight", part[1])
        if joules <= 0:
            raise ValueError(f"part {name} drew {joules:.6g} J; check the current sign and the source")
        if weight <= 0:
            raise ValueError(f"part {name} has weight {weight:.6g}, which must be positive")
        shares[name] = joules * weight / bits * 1e12
    return float(sum(shares.values())), shares


# delay line steps

def delay_steps(delays, fine_per_coarse=4, group=16):
    """Steps of a delay-against-code sweep (delays[k] at code k).

    A step's code is the lower code of the pair, so code 3 is the step 3->4.
    Of equal extreme steps the lowest code is reported."""
    delays = _vector("delays", delays, minimum=2)
    fine_per_coarse = _count("fine_per_coarse", fine_per_coarse, 1)
    group = _count("group", group, 1)

    steps = np.diff(delays)
    low = int(np.argmin(steps))
    high = int(np.argmax(steps))
    return {
        "steps": steps,
        "min_step": float(steps[low]),
        "min_code": low,
        "max_step": float(steps[high]),
        "max_code": high,
        "span": float(delays[-1] - delays[0]),
        "boundary_steps": {k: float(steps[k]) for k in range(steps.size) if (k + 1) % fine_per_coarse == 0},
        "group_boundary_steps": {k: float(steps[k]) for k in range(steps.size) if (k + 1) % group == 0},
    }


# clock duty and edges

class Duty(NamedTuple):
    mean: float   # %
    min: float    # %
    max: float    # %


def duty_cycle(t, v, level):
    """High time over period in %, rise to rise, over the complete periods.

    A glitch through the level splits its period in two, which shows in the
    minimum and maximum rather than being averaged away."""
    t, v = _waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} complete periods at {level} V, at least two needed")

    # rises and falls alternate, so each period holds exactly one fall
    falls = falls[falls > rises[0]][: rises.size - 1]
    duties = 100.0 * (falls - rises[:-1]) / np.diff(rises)
    return Duty(float(duties.mean()), float(duties.min()), float(duties.max()))


def edge_rate(t, v, low, high, edge):
    """Mean transition time between the low and high levels (V).

    A rise counts from the last upward crossing of low to the next upward
    crossing of high, and a transition that turns back in between is not
    counted. Transitions cut by the start or end of the record are skipped."""
    t, v = _waveform(t, v)
    low = _number("low", low)
    high = _number("high", high)
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")
    edge = _edge(edge)

    # crossing events in time order: (time, at high, rising)
    events = []
    for level, at_high in ((low, False), (high, True)):
        events += [(x, at_high, True) for x in crossings(t, v, level, "rise")]
        events += [(x, at_high, False) for x in crossings(t, v, level, "fall")]
    events.sort()

    # a runt leaves no entry, because the next start crossing replaces its start
    rise_start = fall_start = None
    rise_times, fall_times = [], []
    for time, at_high, rising in events:
        if rising and not at_high:
            rise_start = time
        elif rising and rise_start is not None:
            rise_times.append(time - rise_start)
            rise_start = None
        elif not rising and at_high:
            fall_start = time
        elif not rising and fall_start is not None:
            fall_times.append(time - fall_start)
            fall_start = None

    chosen = {"rise": rise_times, "fall": fall_times, "both": rise_times + fall_times}[edge]
    if not chosen:
        raise ValueError(f"no complete {edge} transition between {low} and {high} V")
    return float(np.mean(chosen))


def rss(values):
    """Root-sum-square of independent rms parts."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("rms parts must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("every rms part must be a finite non-negative number")
    return float(np.sqrt(np.sum(values ** 2)))
