"""Statistical eye of the model: the lane's patterns with Gaussian noise and jitter."""

from dataclasses import dataclass

import numpy as np

from . import linkmodel, timing
from .linkmodel import (AGGRESSOR_SEEDS, DLY_CODES, PINS, UI, VICTIM_SEED, VREF_CODES, LanePatterns, Waveform,
                        aligned_bits, compared_instants, line_before, slot_zero, threshold_shift)
from .prbs import PERIOD, prbs7

TARGET_BER = 1e-12

# offset grids for the bathtubs
TIME_STEP = 0.5e-12
VOLT_STEP = 0.5e-3

# Two whole PRBS7 periods: the period is odd, so the second puts every pattern on the other sampler.
PERIODS = 2

# The model's eye is folded again about its open run until the run ends inside the fold; each fold
# halves the run's offset, so this many leave it far under the fold's grid.
EYE_REFOLDS = 20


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


# Beyond this many sigma the tail is zero in double precision, so it is not computed there.
TAIL_SIGMAS = 40.0


def error_probability(margin, sigma):
    """Chance that Gaussian noise of sigma takes a decision across a margin (V, signed)."""
    margin = np.asarray(margin, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if np.any(sigma < 0) or not np.all(np.isfinite(sigma)):
        raise ValueError("sigma must be finite and not negative")
    with np.errstate(divide="ignore", invalid="ignore"):
        scaled = np.where(sigma > 0, margin / np.where(sigma > 0, sigma, 1.0), np.where(margin > 0, np.inf, -np.inf))
    scaled = np.asarray(scaled, dtype=float)
    flat = scaled.ravel()
    result = (flat < 0).astype(float)
    near = np.abs(flat) < TAIL_SIGMAS
    result[near] = q_function(flat[near])
    return result.reshape(scaled.shape)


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
    previous: np.ndarray   # the bit on the line before each instant's own
    vref_code: int
    pin: int = 0

    def ber(self, dt=0.0, dv=0.0):
        """Estimated bit error ratio with the instants moved by dt and Vref by dv.

        Each sampler's offset and the hysteresis follow Vref as it moves. dt and dv broadcast
        against each other; the result takes their shape."""
        dt, dv = np.broadcast_arrays(np.asarray(dt, dtype=float), np.asarray(dv, dtype=float))
        shape = dt.shape
        dt, dv = dt.ravel(), dv.ravel()
        shifts, weights = jitter_nodes(self.params.rj_s_rms)
        limits = self.limits(dv)
        sign = np.where(self.bits == 1, 1.0, -1.0)
        start = self.instants + self.params.aperture_s
        result = np.empty(dt.size)
        for first in range(0, dt.size, CHUNK):
            part = slice(first, first + CHUNK)
            times = start[:, None, None] + dt[None, part, None] + shifts[None, None, :]
            margin = sign[:, None, None] * (self.wave.at(times) - limits[:, part, None])
            chance = error_probability(margin, self.params.noise_v_rms) @ weights
            result[part] = chance.mean(axis=0)
        return result.reshape(shape)

    def limits(self, dv):
        """Each bit's threshold (bits, len(dv)) with Vref moved by dv."""
        params = self.params
        refs = params.vref_v[self.vref_code] + np.asarray(dv, dtype=float)
        even, odd = params.offsets_at(self.pin, refs)
        offsets = np.where(self.samplers[:, None] == 0, np.atleast_1d(even)[None, :], np.atleast_1d(odd)[None, :])
        shift = threshold_shift(self.previous[:, None], np.atleast_1d(params.hysteresis_at(refs))[None, :])
        return refs[None, :] + params.pin_offset_v[self.pin] + offsets + shift


@dataclass
class ComparedBits:
    """The instants that the window and the model's eye both judge, and the patterns behind them."""

    patterns: LanePatterns
    instants: np.ndarray   # clock edges, slot time
    samplers: np.ndarray   # 0 even, 1 odd
    settle_s: float


def long_patterns(bits, settle_s):
    """The lane's victim and aggressor PRBS7, run long enough for bits instants after settle_s."""
    words = int(np.ceil((settle_s + (bits + 40) * UI) / timing.WORD_PERIOD)) + 2
    count = words * timing.BITS_PER_WORD + 64
    sent = prbs7(count, seed=VICTIM_SEED)[:words * timing.BITS_PER_WORD]
    aggressors = tuple(prbs7(count, seed=seed) for seed in AGGRESSOR_SEEDS)
    stop = settle_s + (bits + 8) * UI + 2 * timing.STROBE_PERIOD
    return LanePatterns(sent, aggressors, stop)


def compared_bits(params, dly_code, pin=0, periods=PERIODS, settle_s=timing.SETTLE_TIME):
    """The first periods x 127 instants after settle_s, with the run's end put between the last
    of them and the next, so that linkmodel.lane_eye folds exactly these."""
    bits = periods * PERIOD
    if periods < 1 or bits % 2:
        raise ValueError(f"{periods} PRBS7 periods do not give every pattern to both samplers")
    patterns = long_patterns(bits, settle_s)
    instants, _ = compared_instants(params, dly_code, patterns, settle_s, pin)
    if instants.size <= bits:
        raise ValueError(f"only {instants.size} instants for {bits} bits")
    patterns.stop_s = 0.5 * (instants[bits - 1] + instants[bits]) + timing.STROBE_PERIOD + slot_zero()
    instants, samplers = compared_instants(params, dly_code, patterns, settle_s, pin)
    if instants.size != bits or 2 * np.count_nonzero(samplers) != bits:
        raise ValueError(f"{instants.size} instants, {np.count_nonzero(samplers)} of them odd, for {bits} bits")
    return ComparedBits(patterns, instants, samplers, float(settle_s))


def waveform_around(params, patterns, first, last):
    """One waveform from first to last (slot time), with room for a UI of offset and more either side."""
    return Waveform(params, patterns.sent, patterns.aggressors, first - 3 * UI, last + 3 * UI)


def stat_eye(params, dly_code, vref_code, compared=None, wave=None, pin=0):
    compared = compared_bits(params, dly_code, pin) if compared is None else compared
    if wave is None:
        wave = waveform_around(params, compared.patterns, compared.instants[0], compared.instants[-1])
    _, _, lag, bits = aligned_bits(wave, params, compared.instants, compared.samplers, vref_code,
                                   compared.patterns.sent, pin)
    previous = line_before(compared.patterns.sent, lag, bits.size)
    return StatEye(params, wave, compared.instants, compared.samplers, bits, previous, vref_code, pin)


# bathtubs and the window

def bathtub_time(eye, offsets=None, dv=0.0):
    """BER against the sampling instant moved by offsets (s), at one threshold shift."""
    offsets = np.arange(-UI, UI + TIME_STEP / 2, TIME_STEP) if offsets is None else np.asarray(offsets)
    return offsets, eye.ber(offsets, dv)


def dac_offsets(params, vref_code):
    """Threshold shifts from the trained Vref out to the DAC's first and last codes, on VOLT_STEP."""
    low = params.vref_v.min() - params.vref_v[vref_code]
    high = params.vref_v.max() - params.vref_v[vref_code]
    inner = np.arange(np.ceil(low / VOLT_STEP), np.floor(high / VOLT_STEP) + 1) * VOLT_STEP
    inner = inner[(inner > low + VOLT_STEP / 10) & (inner < high - VOLT_STEP / 10)]
    return np.concatenate(([low], inner, [high]))


def bathtub_volts(eye, offsets=None, dt=0.0):
    """BER against the threshold moved by offsets (V), at one sampling instant; by default as
    far as the Vref DAC reaches."""
    offsets = dac_offsets(eye.params, eye.vref_code) if offsets is None else np.asarray(offsets)
    return offsets, eye.ber(dt, offsets)


def _edges(offsets, ber, target):
    """Ends of the run of offsets around zero where ber stays at or below target, each put where
    log(ber) crosses log(target) between grid points, and whether each is the grid's own end.
    None where the point at zero misses the target."""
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
        return None
    left = centre
    while left > 0 and good[left - 1]:
        left -= 1
    right = centre
    while right < offsets.size - 1 and good[right + 1]:
        right += 1
    log_target = np.log(target)
    logs = np.log(np.maximum(ber, 1e-300))

    def edge(inside, outside):
        fraction = (log_target - logs[inside]) / (logs[outside] - logs[inside])
        return offsets[inside] + fraction * (offsets[outside] - offsets[inside])

    left_end, right_end = left == 0, right == offsets.size - 1
    return (offsets[0] if left_end else float(edge(left, left - 1)),
            offsets[-1] if right_end else float(edge(right, right + 1)),
            left_end, right_end)


def opening(offsets, ber, target=TARGET_BER):
    """Width of the run of offsets around zero where ber stays at or below target.

    Zero if the point at zero itself misses the target. A run that reaches the end of the grid
    raises, because the opening would be larger than the grid can show."""
    found = _edges(offsets, ber, target)
    if found is None:
        return 0.0
    left, right, left_end, right_end = found
    if left_end or right_end:
        raise ValueError("the opening reaches the end of the offset grid")
    return float(right - left)


def clipped_opening(offsets, ber, target=TARGET_BER):
    """opening() where the grid's ends are as far as a scan can reach: a run stops at an end it
    reaches. Returns (width, clipped), clipped when it reached either end."""
    found = _edges(offsets, ber, target)
    if found is None:
        return 0.0, False
    left, right, left_end, right_end = found
    return float(right - left), bool(left_end or right_end)


@dataclass
class Window:
    width_ui: float
    height_v: float
    height_clipped: bool    # the scan reached the DAC's first or last code still open
    ber_at_codes: float
    eye: StatEye
    model_eye: object       # linkmodel.LaneEye on the same instants

    @property
    def dac_range_v(self):
        return float(self.eye.params.vref_v.max() - self.eye.params.vref_v.min())


class WindowError(ValueError):
    pass


def window(params, dly_code, vref_code, pin=0, compared=None, waves=None):
    """The window at an estimated 1e-12 at the trained codes, beside the model's PRBS eye.

    Both judge the same instants: two whole PRBS7 periods from timing.SETTLE_TIME, so every
    pattern meets both samplers. Width is taken at the trained Vref and height at the trained
    delay, through the point that the codes pick, and the height only as far as the DAC reaches.
    waves are the statistical eye's and the PRBS eye's waveforms of compared, where several pins
    share them."""
    compared = compared_bits(params, dly_code, pin) if compared is None else compared
    stat_wave, lane_wave = (None, None) if waves is None else waves
    eye = stat_eye(params, dly_code, vref_code, compared, wave=stat_wave, pin=pin)
    times, ber_t = bathtub_time(eye)
    volts, ber_v = bathtub_volts(eye)
    height, clipped = clipped_opening(volts, ber_v)
    model_eye = linkmodel.lane_eye(params, dly_code, vref_code, sent_bits=compared.patterns.sent,
                                   aggressor_bits=compared.patterns.aggressors, stop_s=compared.patterns.stop_s,
                                   settle_s=compared.settle_s, pin=pin, refolds=EYE_REFOLDS, wave=lane_wave)
    if model_eye.compared != compared.instants.size:
        raise WindowError(f"the model's eye compared {model_eye.compared} bits, the window {compared.instants.size}")
    return Window(
        width_ui=opening(times, ber_t) / UI,
        height_v=height,
        height_clipped=clipped,
        ber_at_codes=float(eye.ber(0.0, 0.0)),
        eye=eye,
        model_eye=model_eye,
    )


def pin_windows(params, dly_code, vref_codes):
    """Every pin's window at the byte's delay code and the pin's own Vref code, in pin order.

    Pins with the same skew sample the same instants of the same waveform, so those are built once."""
    if len(vref_codes) != PINS:
        raise ValueError(f"{len(vref_codes)} Vref codes for {PINS} pins")
    shared, found = {}, []
    for pin, vref_code in enumerate(vref_codes):
        skew = float(params.pin_skew_s[pin])
        if skew not in shared:
            compared = compared_bits(params, dly_code, pin)
            waves = (waveform_around(params, compared.patterns, compared.instants[0], compared.instants[-1]),
                     linkmodel.lane_waveform(params, compared.patterns, compared.instants))
            shared[skew] = (compared, waves)
        compared, waves = shared[skew]
        found.append(window(params, dly_code, int(vref_code), pin=pin, compared=compared, waves=waves))
    return found


def worst_pin(found):
    """The pin of the narrowest window, and of the lower one where widths are equal."""
    if len(found) == 0:
        raise ValueError("no windows to compare")
    for item in found:
        if not (np.isfinite(item.width_ui) and np.isfinite(item.height_v)):
            raise ValueError("a window is not finite")
    return min(range(len(found)), key=lambda pin: (found[pin].width_ui, found[pin].height_v))


def check_window(found):
    """Raise WindowError where the window is wider or taller than the noise-free eye of the same
    bits, or taller than the DAC's range."""
    faults = []
    if found.width_ui > found.model_eye.width_ui:
        faults.append(f"{found.width_ui:.4f} UI wide against the model's eye of {found.model_eye.width_ui:.4f} UI")
    if found.height_v > found.model_eye.height_v:
        faults.append(f"{found.height_v * 1e3:.1f} mV tall against the model's eye of "
                      f"{found.model_eye.height_v * 1e3:.1f} mV")
    if found.height_v > found.dac_range_v * (1 + 1e-9):
        faults.append(f"{found.height_v * 1e3:.1f} mV tall against the DAC's range of {found.dac_range_v * 1e3:.1f} mV")
    if faults:
        raise WindowError("the window at 1e-12 is " + " and ".join(faults))


def scan(params, dly_codes=None, vref_codes=None, pin=0):
    """Estimated BER at every pair of delay and Vref codes, as a (delay, Vref) array.

    At each delay code the window's instants are aligned as a self-seeded checker would lock,
    with decisions at the Vref code nearest the middle of the far-end swing."""
    dly_codes = np.arange(DLY_CODES) if dly_codes is None else np.asarray(dly_codes)
    vref_codes = np.arange(VREF_CODES) if vref_codes is None else np.asarray(vref_codes)
    middle = int(np.argmin(np.abs(params.vref_v - (params.dq_low_v + params.dq_high_v) / 2)))
    result = np.empty((dly_codes.size, vref_codes.size))
    for row, code in enumerate(dly_codes):
        eye = stat_eye(params, int(code), middle, pin=pin)
        shifts = params.vref_v[vref_codes] - params.vref_v[middle]
        result[row] = eye.ber(0.0, shifts)
    return result
