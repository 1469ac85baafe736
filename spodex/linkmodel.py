"""The link model: block parameters, their file, the received value and the PRBS eye."""

import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, timing
from .prbs import prbs7

from .timing import AGGRESSOR_SEEDS, DLY_CODES, PINS, UI, VICTIM_SEED, VREF_CODES

AGGRESSORS = len(AGGRESSOR_SEEDS)

# the sampler bench measures offsets and hysteresis at three Vref points
POINTS = 3
NOMINAL_POINTS_V = (0.30, 0.60, 0.90)


@dataclass
class BlockParams:
    """Block figures in SI units, as doc/model.md lists them."""

    ui_s: float
    step_dt_s: float
    dq_rise_v: np.ndarray
    dq_fall_v: np.ndarray
    dq_low_v: float
    dq_high_v: float
    even_width_s: float
    odd_width_s: float
    xt_rise_v: tuple
    xt_fall_v: tuple
    xt_origin_s: float
    dqs_far_s: float
    dline_s: np.ndarray
    duty_pct: float
    vref_v: np.ndarray
    offset_even_v: np.ndarray   # (PINS, POINTS), or one number for every pin and point
    offset_odd_v: np.ndarray
    aperture_s: float
    noise_v_rms: float
    rj_s_rms: float
    vref_tau_s: float = 0.0
    hysteresis_v: np.ndarray = 0.0   # (POINTS,), or one number for every point
    offset_vref_v: np.ndarray = NOMINAL_POINTS_V
    hysteresis_vref_v: np.ndarray = NOMINAL_POINTS_V
    pin_skew_s: np.ndarray = field(default_factory=lambda: np.zeros(PINS))
    pin_offset_v: np.ndarray = field(default_factory=lambda: np.zeros(PINS))
    seed: int = 1

    def __post_init__(self):
        self.dq_rise_v = _vector("dq_rise_v", self.dq_rise_v)
        self.dq_fall_v = _vector("dq_fall_v", self.dq_fall_v, self.dq_rise_v.size)
        for name in ("xt_rise_v", "xt_fall_v"):
            steps = getattr(self, name)
            if len(steps) != AGGRESSORS:
                raise ValueError(f"{name} needs {AGGRESSORS} steps, one an aggressor, got {len(steps)}")
            setattr(self, name, tuple(_vector(f"{name}[{k}]", s, self.dq_rise_v.size) for k, s in enumerate(steps)))
        self.dline_s = _vector("dline_s", self.dline_s, DLY_CODES)
        self.vref_v = _vector("vref_v", self.vref_v, VREF_CODES)
        self.pin_skew_s = _vector("pin_skew_s", self.pin_skew_s, PINS)
        self.pin_offset_v = _vector("pin_offset_v", self.pin_offset_v, PINS)
        self.offset_vref_v = _points("offset_vref_v", self.offset_vref_v)
        self.hysteresis_vref_v = _points("hysteresis_vref_v", self.hysteresis_vref_v)
        self.offset_even_v = _table("offset_even_v", self.offset_even_v, (PINS, POINTS))
        self.offset_odd_v = _table("offset_odd_v", self.offset_odd_v, (PINS, POINTS))
        self.hysteresis_v = _table("hysteresis_v", self.hysteresis_v, (POINTS,))
        for name in ("ui_s", "step_dt_s", "dq_low_v", "dq_high_v", "even_width_s", "odd_width_s", "xt_origin_s",
                     "dqs_far_s", "duty_pct", "aperture_s", "noise_v_rms", "rj_s_rms", "vref_tau_s"):
            setattr(self, name, _scalar(name, getattr(self, name)))
        for name in ("ui_s", "step_dt_s", "even_width_s", "odd_width_s"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        for name in ("noise_v_rms", "rj_s_rms", "vref_tau_s"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if not 0 < self.duty_pct < 100:
            raise ValueError(f"duty_pct {self.duty_pct} is outside 0 to 100")
        if not self.dq_high_v > self.dq_low_v:
            raise ValueError("dq_high_v must lie above dq_low_v")
        if isinstance(self.seed, (bool, np.bool_)) or not isinstance(self.seed, numbers.Integral):
            raise ValueError(f"seed must be an integer, got {self.seed!r}")
        self.seed = int(self.seed)

    @property
    def odd_shift_s(self):
        return self.even_width_s - self.ui_s

    def offsets_at(self, pin, vref):
        """Pin's even and odd sampler offsets at vref (V, a number or an array)."""
        return (at_vref(self.offset_vref_v, self.offset_even_v[pin], vref),
                at_vref(self.offset_vref_v, self.offset_odd_v[pin], vref))

    def hysteresis_at(self, vref):
        return at_vref(self.hysteresis_vref_v, self.hysteresis_v, vref)


def at_vref(points_v, values, vref):
    """values, measured at the rising points_v, at vref by linear interpolation between the
    points and held at the end value outside them."""
    points_v = np.asarray(points_v, dtype=float)
    values = np.asarray(values, dtype=float)
    if points_v.ndim != 1 or points_v.size < 2 or values.shape != points_v.shape:
        raise ValueError("points and values must be equal 1-D arrays of two or more")
    if np.any(np.diff(points_v) <= 0):
        raise ValueError("the Vref points must rise")
    vref = np.asarray(vref, dtype=float)
    if not (np.all(np.isfinite(vref)) and np.all(np.isfinite(values))):
        raise ValueError("a Vref or a value is not finite")
    result = np.interp(vref, points_v, values)
    return float(result) if result.ndim == 0 else result


def _scalar(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _points(name, values):
    points = _vector(name, values, POINTS)
    if np.any(np.diff(points) <= 0):
        raise ValueError(f"{name} must rise")
    return points


def _table(name, values, shape):
    """A number spread over shape, or an array of exactly that shape, finite."""
    if isinstance(values, numbers.Real) and not isinstance(values, (bool, np.bool_)):
        values = np.full(shape, float(values))
    array = np.asarray(values)
    if array.dtype.kind not in "iuf" or array.shape != shape:
        raise ValueError(f"{name} must be a number or an array of shape {shape}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _vector(name, values, size=None):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf" or array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a 1-D array of numbers")
    if size is not None and array.size != size:
        raise ValueError(f"{name} holds {array.size} values, not {size}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


# parameter file: name, scale from SI, and the BlockParams field it carries

PS = 1e12
NS = 1e9
ENTRIES = (
    ("ui_ps", PS, "ui_s"),
    ("step_dt_ps", PS, "step_dt_s"),
    ("dq_rise", 1.0, "dq_rise_v"),
    ("dq_fall", 1.0, "dq_fall_v"),
    ("dq_low", 1.0, "dq_low_v"),
    ("dq_high", 1.0, "dq_high_v"),
    ("odd_shift_ps", PS, None),
    ("xt1_rise", 1.0, None),
    ("xt1_fall", 1.0, None),
    ("xt2_rise", 1.0, None),
    ("xt2_fall", 1.0, None),
    ("xt_origin_ps", PS, "xt_origin_s"),
    ("dqs_far_ps", PS, "dqs_far_s"),
    ("dline_ps", PS, "dline_s"),
    ("duty_pct", 1.0, "duty_pct"),
    ("vref", 1.0, "vref_v"),
    ("vref_tau_ns", NS, "vref_tau_s"),
    ("offset_vref", 1.0, "offset_vref_v"),
    ("offset_even", 1.0, "offset_even_v"),
    ("offset_odd", 1.0, "offset_odd_v"),
    ("aperture_ps", PS, "aperture_s"),
    ("noise_rms", 1.0, "noise_v_rms"),
    ("hysteresis_vref", 1.0, "hysteresis_vref_v"),
    ("hysteresis", 1.0, "hysteresis_v"),
    ("rj_ps_rms", PS, "rj_s_rms"),
    ("pin_skew_ps", PS, "pin_skew_s"),
    ("pin_offset", 1.0, "pin_offset_v"),
    ("seed", 1.0, "seed"),
)
STEP_ENTRIES = ("dq_rise", "dq_fall", "xt1_rise", "xt1_fall", "xt2_rise", "xt2_fall")
FIXED_COUNTS = {"dline_ps": DLY_CODES, "vref": VREF_CODES, "pin_skew_ps": PINS, "pin_offset": PINS,
                "offset_vref": POINTS, "offset_even": PINS * POINTS, "offset_odd": PINS * POINTS,
                "hysteresis_vref": POINTS, "hysteresis": POINTS}
# entries held per pin, each pin's values at the Vref points together
PIN_TABLES = ("offset_even", "offset_odd")
VALUES_A_LINE = 8


def file_entries(params):
    """Entries of the parameter file, in order, as name -> values in file units."""
    entries = {}
    for name, scale, attribute in ENTRIES:
        if name == "odd_shift_ps":
            value = params.odd_shift_s
        elif name in STEP_ENTRIES and name.startswith("xt"):
            aggressor, kind = int(name[2]) - 1, name.split("_")[1]
            value = getattr(params, f"xt_{kind}_v")[aggressor]
        else:
            value = getattr(params, attribute)
        entries[name] = np.atleast_1d(np.asarray(value, dtype=float)).ravel() * scale
    return entries


def write_params(path, params, title):
    """Write the parameter file; title names the generator and the run."""
    if "\n" in title:
        raise ValueError("the title must be one line")
    lines = [f"# {title}"]
    for name, values in file_entries(params).items():
        text = [f"{v:.9g}" for v in values]
        chunks = [" ".join(text[k:k + VALUES_A_LINE]) for k in range(0, len(text), VALUES_A_LINE)]
        lines.append(f"{name} {len(values)} " + "\n    ".join(chunks))
    lines.append("end 0")
    Path(path).write_text("\n".join(lines) + "\n")


def read_entries(path):
    """Entries of a parameter file as name -> numpy array; anything out of form raises."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"parameter file {path} is missing")
    lines = path.read_text().split("\n")
    if not lines[0].startswith("#"):
        raise ValueError(f"{path}: the first line is not a # title")
    tokens = " ".join(lines[1:]).split()
    entries, at = {}, 0
    while True:
        if at + 2 > len(tokens):
            raise ValueError(f"{path}: ends without 'end 0'")
        name, count = tokens[at], tokens[at + 1]
        at += 2
        try:
            count = int(count)
        except ValueError:
            raise ValueError(f"{path}: entry {name} has count {count!r}") from None
        if name == "end":
            if count != 0 or at != len(tokens):
                raise ValueError(f"{path}: 'end' must be 'end 0' and last")
            return entries
        if name in entries:
            raise ValueError(f"{path}: entry {name} appears twice")
        if count < 1 or at + count > len(tokens):
            raise ValueError(f"{path}: entry {name} is short of {count} numbers")
        try:
            values = np.array([float(x) for x in tokens[at:at + count]])
        except ValueError:
            raise ValueError(f"{path}: entry {name} holds a non-number") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: entry {name} holds a non-finite number")
        entries[name] = values
        at += count


def read_params(path):
    """The parameter file as BlockParams; every entry must be there, with its count."""
    entries = read_entries(path)
    names = [name for name, _, _ in ENTRIES]
    unknown = sorted(set(entries) - set(names))
    missing = [name for name in names if name not in entries]
    if unknown or missing:
        raise ValueError(f"{path}: unknown entries {unknown}, missing entries {missing}")
    steps = entries["dq_rise"].size
    for name in names:
        wanted = steps if name in STEP_ENTRIES else FIXED_COUNTS.get(name, 1)
        if entries[name].size != wanted:
            raise ValueError(f"{path}: entry {name} holds {entries[name].size} numbers, not {wanted}")

    values = {}
    for name, scale, attribute in ENTRIES:
        if attribute is None:
            continue
        value = entries[name] / scale
        if name in PIN_TABLES:
            value = value.reshape(PINS, POINTS)
        values[attribute] = value if value.size > 1 else float(value[0])
    seed = values["seed"]
    if seed != int(seed):
        raise ValueError(f"{path}: seed {seed} is not an integer")
    values["seed"] = int(seed)
    values["xt_rise_v"] = (entries["xt1_rise"], entries["xt2_rise"])
    values["xt_fall_v"] = (entries["xt1_fall"], entries["xt2_fall"])
    values["even_width_s"] = values["ui_s"] + entries["odd_shift_ps"][0] / PS
    values["odd_width_s"] = values["ui_s"] - entries["odd_shift_ps"][0] / PS
    try:
        return BlockParams(**values)
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from None


# the received value

def step_at(step, dt, tau):
    """A step response at delays tau: zero before 0, its last sample past its end."""
    return np.interp(tau, np.arange(step.size) * dt, step, left=0.0, right=step[-1])


def transitions(bits):
    """Slots where a bit stream changes, and +1 for a rise or -1 for a fall; it starts from 0."""
    bits = np.asarray(bits, dtype=int)
    change = np.diff(np.concatenate(([0], bits)))
    slots = np.flatnonzero(change)
    return slots, change[slots]


def slot_starts(slots, params):
    """Start of each slot: n UI, and odd slots odd_shift later."""
    slots = np.asarray(slots)
    return slots * params.ui_s + (slots % 2) * params.odd_shift_s


def far_end(params, victim_bits, aggressor_bits, times):
    """Victim far-end voltage at slot times, by the model's sum of steps.

    Aggressor k's slot n starts at xt_origin plus the start of slot n."""
    times = np.asarray(times, dtype=float)
    v = np.full(times.shape, params.dq_low_v)
    dt = params.step_dt_s

    slots, signs = transitions(victim_bits)
    for start, sign in zip(slot_starts(slots, params), signs):
        v += step_at(params.dq_rise_v if sign > 0 else params.dq_fall_v, dt, times - start)

    if len(aggressor_bits) != AGGRESSORS:
        raise ValueError(f"{AGGRESSORS} aggressor patterns needed, got {len(aggressor_bits)}")
    for k, bits in enumerate(aggressor_bits):
        slots, signs = transitions(bits)
        for start, sign in zip(slot_starts(slots, params) + params.xt_origin_s, signs):
            v += step_at(params.xt_rise_v[k] if sign > 0 else params.xt_fall_v[k], dt, times - start)
    return v


def clock_edges(params, dly_code, pairs, pin=0):
    """Even (clk_e rising) and odd (clk_e falling) clock edges for the given strobe pairs, slot time.

    A pin's skew delays its data, which is the same as its clocks coming that much early."""
    if not 0 <= dly_code < DLY_CODES:
        raise ValueError(f"dly_code {dly_code} outside 0 to {DLY_CODES - 1}")
    pairs = np.asarray(pairs)
    even = 2 * pairs * params.ui_s + params.dqs_far_s + params.dline_s[dly_code] - params.pin_skew_s[pin]
    odd = even + params.duty_pct / 100 * 2 * params.ui_s
    return even, odd


def sampling_times(params, dly_code, pairs, pin=0):
    """The model's sampling instants t_s: each clock edge plus the sampler's aperture."""
    even, odd = clock_edges(params, dly_code, pairs, pin)
    return even + params.aperture_s, odd + params.aperture_s


def thresholds(params, vref_code, pin=0):
    """What each sampler compares against: Vref plus its own offset there and the pin's."""
    if not 0 <= vref_code < VREF_CODES:
        raise ValueError(f"vref_code {vref_code} outside 0 to {VREF_CODES - 1}")
    vref = params.vref_v[vref_code]
    even, odd = params.offsets_at(pin, vref)
    base = vref + params.pin_offset_v[pin]
    return base + even, base + odd


def threshold_shift(previous, hysteresis):
    """How far each threshold moves with the bit on the line before it.

    hysteresis is the threshold after a 1 less the threshold after a 0, split evenly about the
    threshold. A negative figure lowers the threshold after a 1 and raises it after a 0, so a
    marginal bit tends to repeat the one before it. previous and hysteresis broadcast."""
    previous = np.asarray(previous)
    if not np.all((previous == 0) | (previous == 1)):
        raise ValueError("previous bits must be 0 or 1")
    hysteresis = np.asarray(hysteresis, dtype=float)
    if not np.all(np.isfinite(hysteresis)):
        raise ValueError("hysteresis is not finite")
    return np.where(previous == 1, 0.5, -0.5) * hysteresis


def decide(values, limits, previous, hysteresis):
    """Decisions with each threshold moved by threshold_shift after the bit on the line before it."""
    values = np.asarray(values, dtype=float)
    limits = np.asarray(limits, dtype=float)
    previous = np.asarray(previous)
    if values.ndim != 1 or values.shape != limits.shape or values.shape != previous.shape:
        raise ValueError("values, limits and previous must be equal 1-D arrays")
    return (values > limits + threshold_shift(previous, hysteresis)).astype(np.uint8)


def line_before(sent, lag, count):
    """The bit on the line before each of count decisions that match sent from lag on. The line
    sits at 0 before the first sent bit."""
    sent = np.asarray(sent)
    if sent.ndim != 1 or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent must be a 1-D array of bits")
    if lag < 0 or count < 1 or lag + count > sent.size:
        raise ValueError(f"lag {lag} and {count} decisions fall outside the {sent.size} sent bits")
    padded = np.concatenate((np.zeros(1, dtype=np.uint8), sent.astype(np.uint8)))
    return padded[lag:lag + count]


# the lane's own patterns and its eye

@dataclass
class LanePatterns:
    sent: np.ndarray
    aggressors: tuple
    stop_s: float  # lane time at which the transient ends

    @classmethod
    def of_lane(cls):
        """The victim and aggressor bits that spodex.lane drives, with its run length."""
        words = int(np.ceil((timing.SETTLE_TIME + (timing.COMPARED_BITS + 40) * UI) / timing.WORD_PERIOD)) + 2
        count = words * timing.BITS_PER_WORD + 64
        sent = prbs7(count, seed=VICTIM_SEED)
        driven = sent[:words * timing.BITS_PER_WORD]
        aggressors = tuple(prbs7(count, seed=seed) for seed in AGGRESSOR_SEEDS)
        stop = timing.SETTLE_TIME + timing.COMPARED_BITS * UI + 2 * timing.STROBE_PERIOD
        return cls(driven, aggressors, stop)


def slot_zero():
    """Lane time of slot 0 (the ck1g edge that launches the lane's first bit)."""
    return timing.SLOT_ZERO


class Waveform:
    """The far-end voltage tabulated on a fine grid, so that many instants cost little."""

    def __init__(self, params, victim_bits, aggressor_bits, start, stop, dt=0.5e-12):
        if not stop > start:
            raise ValueError("the waveform needs stop after start")
        self.t = np.arange(start, stop + dt, dt)
        self.v = far_end(params, victim_bits, aggressor_bits, self.t)

    def at(self, times):
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.t[0] or times.max() > self.t[-1]):
            raise ValueError("instants fall outside the tabulated waveform")
        return np.interp(times, self.t, self.v)

    def slope(self, times):
        return np.interp(times, self.t, np.gradient(self.v, self.t))


@dataclass
class LaneEye:
    height_v: float
    width_ui: float
    errors: int
    compared: int
    lag: int
    instants: np.ndarray   # clock edges, slot time, in sampling order
    samplers: np.ndarray   # 0 even, 1 odd
    bits: np.ndarray       # the bit each instant should decide
    eye: measure.Eye


def compared_instants(params, dly_code, patterns, settle_s=None, pin=0):
    """Clock edges after settle_s and a strobe period before the run's end, in slot time and in
    order, with 0 for the even and 1 for the odd sampler; lane.analyse compares these."""
    zero = slot_zero()
    settle = timing.SETTLE_TIME if settle_s is None else float(settle_s)
    low, high = settle - zero, patterns.stop_s - timing.STROBE_PERIOD - zero
    pairs = np.arange(int(np.floor(low / (2 * UI))) - 4, int(np.ceil(high / (2 * UI))) + 4)
    found, samplers = [], []
    for k, times in enumerate(clock_edges(params, dly_code, pairs, pin)):
        keep = times[(times > low) & (times < high)]
        found.append(keep)
        samplers.append(np.full(keep.size, k))
    order = np.argsort(np.concatenate(found))
    instants = np.concatenate(found)[order]
    if instants.size < 127:
        raise ValueError(f"only {instants.size} sampling instants in the lane's window")
    return instants, np.concatenate(samplers)[order]


def aligned_bits(wave, params, instants, samplers, vref_code, sent, pin=0):
    """Decisions at t_s and the sent bits they match best, found as lane.analyse finds them.

    Returns (errors, compared, lag, bits)."""
    limits = np.array(thresholds(params, vref_code, pin))[samplers]
    values = wave.at(instants + params.aperture_s)
    first = int(round((instants[0] + slot_zero() - timing.CLOCK_START) / UI))
    lags = range(max(0, first - 100), first + 27)

    # The lag comes from the decisions without hysteresis, so that the line's bits can be taken
    # at that lag before the hysteresis is applied.
    _, _, lag, _ = measure.compare_bits(sent, (values > limits).astype(np.uint8), lags, return_second=True)
    received = decide(values, limits, line_before(sent, lag, values.size),
                      params.hysteresis_at(params.vref_v[vref_code]))
    errors, compared, _, _ = measure.compare_bits(sent, received, [lag], return_second=True)
    return errors, compared, lag, sent[lag:lag + received.size]


def lane_waveform(params, patterns, instants):
    return Waveform(params, patterns.sent, patterns.aggressors, instants[0] - 2 * UI, instants[-1] + 2 * UI)


def lane_eye(params, dly_code, vref_code, sent_bits=None, aggressor_bits=None, stop_s=None, settle_s=None,
             pin=0, refolds=1, wave=None):
    """The model's eye at the sampler input for the lane's patterns, measured as the lane does.

    Patterns left out are the lane's own, and settle_s and stop_s are lane time as
    lane.analyse takes them. Decisions use each sampler's threshold at t_s, and the eye is
    folded on the clock edges against the Vref line with spodex.measure.eye. Where the open
    run reaches an end of the fold, the eye is folded again about the run's centre, up to
    refolds times; lane.analyse folds once, and an eye nearly a UI wide needs more. A wave of
    the same patterns can be handed in where several pins share it."""
    patterns = LanePatterns.of_lane()
    if sent_bits is not None:
        patterns.sent = np.asarray(sent_bits, dtype=np.uint8)
    if aggressor_bits is not None:
        patterns.aggressors = tuple(np.asarray(bits, dtype=np.uint8) for bits in aggressor_bits)
    if stop_s is not None:
        patterns.stop_s = float(stop_s)

    instants, samplers = compared_instants(params, dly_code, patterns, settle_s, pin)
    if wave is None:
        wave = lane_waveform(params, patterns, instants)
    errors, compared, lag, bits = aligned_bits(wave, params, instants, samplers, vref_code, patterns.sent, pin)

    vref = params.vref_v[vref_code]
    eye = measure.eye(wave.t, wave.v, instants, bits, UI, vref)
    shift = 0.0
    for _ in range(refolds):
        if not eye.clipped or eye.open_centre is None:
            break
        shift += eye.open_centre
        eye = measure.eye(wave.t, wave.v, instants + shift * UI, bits, UI, vref)
    return LaneEye(eye.height, eye.width, errors, compared, lag, instants, samplers, bits, eye)
