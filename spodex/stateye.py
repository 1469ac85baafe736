"""Statistical eye of the model: the lane's patterns with Gaussian noise and jitter."""

from dataclasses import dataclass

import numpy as np

from . import lane
from .linkmodel import (DLY_CODES, UI, VREF_CODES, LanePatterns, Waveform, aligned_bits, compared_instants,
                        slot_zero, thresholds)

TARGET_BER = 1e-12

# offset grids for the bathtubs
TIME_STEP = 0.5e-12
VOLT_STEP = 0.5e-3


def erfc(x):
    """Complementary error function, fractional error under 1.2e-7 everywhere.

    Chebyshev fit of Numerical Recipes (erfcc); numpy has no erfc of its own."""
    x = np.asarray(x, dtype=float)
    z = np.abs(x)
    t = 1.0 / (1.0 + 0.5 * z)
    poly = -1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (
        -0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (
            -0.82215223 + t * 0.17087277))))))))
    result = t * np.exp(-z * z + poly)
    return np.where(x >= 0, result, 2.0 - result)


def q_function(x):
    """Tail of the unit Gaussian beyond x."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2.0))


def error_probability(margin, sigma):
    """Chance that Gaussian noise of sigma takes a decision across a margin (V, signed)."""
    margin = np.asarray(margin, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if np.any(sigma < 0) or not np.all(np.isfinite(sigma)):
        raise ValueError("sigma must be finite and not negative")
    with np.errstate(divide="ignore", invalid="ignore"):
        scaled = np.where(sigma > 0, margin / np.where(sigma > 0, sigma, 1.0), np.where(margin > 0, np.inf, -np.inf))
    return q_function(scaled)


# jitter is summed over bins of half a sigma out to JITTER_SIGMAS, each weighted by its own
# Gaussian mass, so that the tails keep their exact weight
JITTER_SIGMAS = 9.0
JITTER_BIN = 0.5
CHUNK = 256


def jitter_nodes(sigma):
    """Instant shifts and their probabilities for Gaussian jitter of sigma."""
    if sigma < 0 or not np.isfinite(sigma):
        raise ValueError("jitter sigma must be finite and not negative")
    if sigma == 0:
        return np.zeros(1), np.ones(1)
    half = int(np.ceil(JITTER_SIGMAS / JITTER_BIN))
    centres = np.arange(-half, half + 1) * JITTER_BIN
    weights = q_function(centres - JITTER_BIN / 2) - q_function(centres + JITTER_BIN / 2)
    return centres * sigma, weights / weights.sum()


@dataclass
class StatEye:
    """Every compared bit of the lane's window at one delay code.

    A bit errs when the sampler's Gaussian noise carries its value across the threshold at
    an instant that Gaussian jitter has moved; both are summed over, bit by bit."""

    params: object
    wave: Waveform
    instants: np.ndarray   # clock edges, slot time
    samplers: np.ndarray   # 0 even, 1 odd
    bits: np.ndarray
    vref_code: int
    pin: int = 0

    def ber(self, dt=0.0, dv=0.0):
        """Estimated bit error ratio with the instants moved by dt and the thresholds by dv.

        dt and dv broadcast against each other; the result takes their shape."""
        dt, dv = np.broadcast_arrays(np.asarray(dt, dtype=float), np.asarray(dv, dtype=float))
        shape = dt.shape
        dt, dv = dt.ravel(), dv.ravel()
        shifts, weights = jitter_nodes(self.params.rj_s_rms)
        limits = np.array(thresholds(self.params, self.vref_code, self.pin))[self.samplers]
        sign = np.where(self.bits == 1, 1.0, -1.0)
        start = self.instants + self.params.aperture_s
        result = np.empty(dt.size)
        for first in range(0, dt.size, CHUNK):
            part = slice(first, first + CHUNK)
            times = start[:, None, None] + dt[None, part, None] + shifts[None, None, :]
            margin = sign[:, None, None] * (self.wave.at(times) - limits[:, None, None] - dv[None, part, None])
            chance = error_probability(margin, self.params.noise_v_rms) @ weights
            result[part] = chance.mean(axis=0)
        return result.reshape(shape)


def waveform_for_scan(params, patterns):
    """One waveform over the lane's compared window, with room for a UI of offset either side."""
    zero = slot_zero()
    start = lane.SETTLE_TIME - zero - 3 * UI
    stop = patterns.stop_s - zero + 3 * UI
    return Waveform(params, patterns.sent, patterns.aggressors, start, stop)


def stat_eye(params, dly_code, vref_code, patterns=None, wave=None, pin=0):
    patterns = LanePatterns.of_lane() if patterns is None else patterns
    wave = waveform_for_scan(params, patterns) if wave is None else wave
    instants, samplers = compared_instants(params, dly_code, patterns, pin=pin)
    _, _, _, bits = aligned_bits(wave, params, instants, samplers, vref_code, patterns.sent, pin)
    return StatEye(params, wave, instants, samplers, bits, vref_code, pin)


# bathtubs and the window

def bathtub_time(eye, offsets=None, dv=0.0):
    """BER against the sampling instant moved by offsets (s), at one threshold shift."""
    offsets = np.arange(-UI / 2, UI / 2 + TIME_STEP / 2, TIME_STEP) if offsets is None else np.asarray(offsets)
    return offsets, eye.ber(offsets, dv)


def bathtub_volts(eye, offsets=None, dt=0.0):
    """BER against the threshold moved by offsets (V), at one sampling instant."""
    if offsets is None:
        offsets = np.arange(-0.8, 0.8 + VOLT_STEP / 2, VOLT_STEP)
    offsets = np.asarray(offsets)
    return offsets, eye.ber(dt, offsets)


def opening(offsets, ber, target=TARGET_BER):
    """Width of the run of offsets around zero where ber stays at or below target.

    Each end is put where log(ber) crosses log(target) between grid points; zero if the
    point at zero itself misses the target. A run that reaches the end of the grid raises,
    because the opening would be larger than the grid can show."""
    offsets = np.asarray(offsets, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ber.shape or offsets.size < 3:
        raise ValueError("offsets and ber must be equal 1-D arrays of three or more")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise")
    if not np.all(np.isfinite(ber)) or np.any(ber < 0):
        raise ValueError("ber must be finite and not negative")
    centre = int(np.argmin(np.abs(offsets)))
    good = ber <= target
    if not good[centre]:
        return 0.0
    left = centre
    while left > 0 and good[left - 1]:
        left -= 1
    right = centre
    while right < offsets.size - 1 and good[right + 1]:
        right += 1
    if left == 0 or right == offsets.size - 1:
        raise ValueError("the opening reaches the end of the offset grid")
    log_target = np.log(target)
    logs = np.log(np.maximum(ber, 1e-300))

    def edge(inside, outside):
        fraction = (log_target - logs[inside]) / (logs[outside] - logs[inside])
        return offsets[inside] + fraction * (offsets[outside] - offsets[inside])

    return float(edge(right, right + 1) - edge(left, left - 1))


@dataclass
class Window:
    width_ui: float
    height_v: float
    ber_at_codes: float
    eye: StatEye


def window(params, dly_code, vref_code, patterns=None, pin=0):
    """The window at an estimated 1e-12 at the trained codes.

    Width is taken at the trained Vref and height at the trained delay, both through the
    point that the codes pick."""
    eye = stat_eye(params, dly_code, vref_code, patterns, pin=pin)
    times, ber_t = bathtub_time(eye, np.arange(-UI, UI + TIME_STEP / 2, TIME_STEP))
    volts, ber_v = bathtub_volts(eye)
    return Window(
        width_ui=opening(times, ber_t) / UI,
        height_v=opening(volts, ber_v),
        ber_at_codes=float(eye.ber(0.0, 0.0)),
        eye=eye,
    )


def scan(params, patterns=None, dly_codes=None, vref_codes=None, pin=0):
    """Estimated BER at every pair of delay and Vref codes, as a (delay, Vref) array.

    At each delay code the bits are aligned as a self-seeded checker would lock, with
    decisions at the Vref code nearest the middle of the far-end swing."""
    patterns = LanePatterns.of_lane() if patterns is None else patterns
    dly_codes = np.arange(DLY_CODES) if dly_codes is None else np.asarray(dly_codes)
    vref_codes = np.arange(VREF_CODES) if vref_codes is None else np.asarray(vref_codes)
    wave = waveform_for_scan(params, patterns)
    middle = int(np.argmin(np.abs(params.vref_v - (params.dq_low_v + params.dq_high_v) / 2)))
    result = np.empty((dly_codes.size, vref_codes.size))
    for row, code in enumerate(dly_codes):
        eye = stat_eye(params, int(code), middle, patterns, wave, pin)
        shifts = params.vref_v[vref_codes] - params.vref_v[middle]
        result[row] = eye.ber(0.0, shifts)
    return result
