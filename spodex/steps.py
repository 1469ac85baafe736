"""Far-end steps of the DQ transmitter through pads and interposer, and the strobe's arrival."""

import resource
from dataclasses import dataclass

import numpy as np

from . import channel, measure, ngspice, timing

UI = timing.UI
STROBE_PERIOD = timing.STROBE_PERIOD
SER8_LATENCY_SLOTS = timing.SER8_LATENCY_SLOTS
SLOT_ZERO = timing.SLOT_ZERO

STEP_DT = 5e-12
TMAX = 20e-12
RECORD_UI = 8

# Isolated transitions on every even input of ser8 (slots 8, 18, 28 and 38 leave d0, d2, d4 and
# d6), each after a run of 10 UI, then one rise and one fall on each aggressor with the victim
# low. At tt a victim step settles within 1 mV in 1.5 ns, well inside the 4 ns record.
VICTIM_STEPS = ((8, "rise"), (18, "fall"), (28, "rise"), (38, "fall"))
AGGRESSOR_STEPS = {
    "agg1": ((48, "rise"), (56, "fall")),
    "agg2": ((64, "rise"), (72, "fall")),
}
LAST_SLOT = 72 + RECORD_UI + 1

# the strobe runs on its own deck, long enough for the pads' first edges to pass
STROBE_STOP = SLOT_ZERO + 6e-9
STROBE_TMAX = 20e-12
STROBE_TABLE = "strobe.txt"
STROBE_DECK = """\
* Spodex strobe arrival: DQS transmitter through its own interposer into the strobe receiver
@INCLUDES@
vtxdqs vdd_txdqs 0 {vdd}
vrxdqs vdd_rxdqs 0 {vdd}
vck1g ck1g_s 0 pulse(0 {vdd} @CLOCK_START@ @CLOCK_EDGE@ @CLOCK_EDGE@ {0.5n-@CLOCK_EDGE@} 1n)
rck1g ck1g_s ck1g @CLOCK_R@
xtxs ck1g dqs_t dqs_c vdd_txdqs 0 tx_dqs
xchans dqs_t dqs_c quiet_pad dqs_t_rx dqs_c_rx quiet_rx 0 chan_4mm
rquiet quiet_pad 0 40
ven en_s 0 {vdd}
ren en_s en @CODE_R@
xbias en ibias vdd_rxdqs 0 cml_bias
xdqsrx dqs_t_rx dqs_c_rx rxp rxn ibias vdd_rxdqs 0 dqs_rx
* the line's first buffer and first mux pair as one pair on two tails, drains on the supply
xlinep vdd_rxdqs rxp linetail 0 sg13_lv_nmos w=6u l=0.13u ng=4 m=1
xlinen vdd_rxdqs rxn linetail 0 sg13_lv_nmos w=6u l=0.13u ng=4 m=1
xlinetail linetail ibias 0 0 sg13_lv_nmos w=12u l=0.5u ng=4 m=1
.options klu reltol=1e-3 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let vstrobe = v(dqs_t_rx) - v(dqs_c_rx)
wrdata @TABLE@ vstrobe
.endc
.end
"""

# a step whose last sample misses the settled level by more than this is not settled
SETTLE_TOLERANCE = 0.01

TABLE = "steps.txt"
COLUMNS = ("time", "v(dq_rx)")


def victim_bits(steps=VICTIM_STEPS, slots=LAST_SLOT):
    bits = np.zeros(slots, dtype=np.uint8)
    for (slot, kind), (following, _) in zip(steps, list(steps[1:]) + [(slots, None)]):
        bits[slot:following] = 1 if kind == "rise" else 0
    return bits


def words_for(slots):
    return -(-slots // timing.BITS_PER_WORD) + 1


def data_sources(bits, vdd):
    """d7..d0 as the lane's gearbox flops drive them, d0 first."""
    words = words_for(len(bits))
    padded = np.concatenate((bits, np.zeros(words * timing.BITS_PER_WORD - len(bits), dtype=np.uint8)))
    change = timing.CLOCK_START + timing.DATA_CHANGE + timing.WORD_PERIOD * np.arange(words)
    times = np.concatenate(([0.0], change))
    lines = []
    for k in range(timing.BITS_PER_WORD):
        levels = timing.bit_levels(np.concatenate(([0], padded[k::timing.BITS_PER_WORD])), vdd)
        lines.append(f"vd{k} d{k}_s 0 pwl({timing.pwl(times, levels, timing.DATA_EDGE)})")
        lines.append(f"rd{k} d{k}_s d{k} {timing.DATA_R}")
    return "\n".join(lines)


def aggressor_source(name, steps, vdd):
    """One aggressor behind the lane's 40 ohm with its 60 ps edges; a ramp starts at its slot time."""
    times, levels = [0.0], [0.0]
    for slot, kind in steps:
        times.append(SLOT_ZERO + slot * UI)
        levels.append(vdd if kind == "rise" else 0.0)
    return (
        f"v{name} {name}_s 0 pwl({timing.pwl(times, levels, timing.AGGRESSOR_EDGE)})\n"
        f"r{name} {name}_s {name}_pad {timing.AGGRESSOR_R}"
    )


def sources(vdd):
    lines = [data_sources(victim_bits(), vdd)]
    for name, steps in AGGRESSOR_STEPS.items():
        lines.append(aggressor_source(name, steps, vdd))
    return "\n".join(lines)


def stop_time():
    return SLOT_ZERO + LAST_SLOT * UI


def deck(ctx):
    return ngspice.fill(
        ctx.template("steps"),
        includes=ctx.includes("ser8", "tx_dq", "chan_4mm"),
        clock_start=f"{timing.CLOCK_START:.4e}",
        clock_edge=f"{timing.CLOCK_EDGE:.4e}",
        clock_r=timing.CLOCK_R,
        sources=sources(ctx.vdd),
        tstep=f"{STEP_DT:.3e}",
        tstop=f"{stop_time():.4e}",
        tmax=f"{TMAX:.3e}",
        table=TABLE,
    )


def strobe_deck(ctx):
    return ngspice.fill(
        STROBE_DECK,
        includes=ctx.includes("tx_dqs", "chan_4mm"),
        clock_start=f"{timing.CLOCK_START:.4e}",
        clock_edge=f"{timing.CLOCK_EDGE:.4e}",
        clock_r=timing.CLOCK_R,
        code_r=timing.CODE_R,
        tstep=f"{STEP_DT:.3e}",
        tstop=f"{STROBE_STOP:.4e}",
        tmax=f"{STROBE_TMAX:.3e}",
        table=STROBE_TABLE,
    )


# measurements

def level_before(t, v, start, span=UI):
    """Mean of v over the span that ends at start."""
    times = np.linspace(start - span, start, 21)
    return float(np.mean(measure.sample(t, v, times)))


def record(t, v, start, base, dt=STEP_DT, length=RECORD_UI * UI):
    """v from start on, less base, every dt."""
    offsets = np.arange(int(round(length / dt))) * dt
    return measure.sample(t, v, start + offsets) - base


def settle_tail(step, final, tolerance):
    """Bend the second half of a step so that its last sample is exactly final.

    The model holds a step at its last sample for ever, so a rising and a falling step
    that miss each other's settled level by a millivolt would walk a long pattern away
    by a millivolt a transition pair. Returns the step and the miss before the bend; a
    miss above tolerance means the record is too short, and raises."""
    step = np.asarray(step, dtype=float)
    miss = float(step[-1] - final)
    if not np.isfinite(miss) or abs(miss) > tolerance:
        raise ValueError(f"step ends {miss * 1e3:.3g} mV from its settled level, more than {tolerance * 1e3:.3g} mV")
    half = step.size // 2
    weight = np.concatenate((np.zeros(half), np.linspace(0.0, 1.0, step.size - half)))
    return step - miss * weight, miss


def largest_miss(misses):
    """The miss of largest size, with its sign."""
    if len(misses) == 0:
        raise ValueError("no misses to compare")
    return float(max(misses, key=abs))


def first_crossing(step, dt, level):
    """Time at which a step first passes level, towards level's sign."""
    step = np.asarray(step, dtype=float)
    signed = step if level > 0 else -step
    above = np.flatnonzero(signed >= abs(level))
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"step never passes {level:.3g} V")
    k = above[0]
    return dt * (k - 1 + (abs(level) - signed[k - 1]) / (signed[k] - signed[k - 1]))


def fold_to(crossings, period, origin, near):
    """Phase of periodic crossings against origin, put in the period nearest to near."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        raise ValueError("fewer than two strobe crossings")
    angle = 2 * np.pi * (crossings - origin) / period
    mean = np.mean(np.exp(1j * angle))
    if abs(mean) < 0.99:
        raise ValueError("strobe crossings wander by more than a tenth of a period")
    phase = float(np.angle(mean) % (2 * np.pi) / (2 * np.pi) * period)
    return phase + period * round((near - phase) / period)


@dataclass
class Steps:
    step_dt_s: float
    dq_rise_v: np.ndarray
    dq_fall_v: np.ndarray
    dq_low_v: float
    dq_high_v: float
    xt_rise_v: tuple
    xt_fall_v: tuple
    rise_50_s: float
    fall_50_s: float
    worst_miss_v: float


def analyse(table, vdd):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ngspice.SimulationError(f"steps output lacks {missing}")
    t = table["time"]
    v = table["v(dq_rx)"]
    if t[-1] < stop_time() - UI:
        raise ngspice.SimulationError(f"steps output ends at {t[-1]:.4g} s, before {stop_time():.4g} s")

    # settled levels just before each victim transition
    starts = {kind: [SLOT_ZERO + slot * UI for slot, k in VICTIM_STEPS if k == kind] for kind in ("rise", "fall")}
    low = float(np.mean([level_before(t, v, s) for s in starts["rise"]]))
    high = float(np.mean([level_before(t, v, s) for s in starts["fall"]]))
    swing = high - low
    if not swing > 0.5 * vdd:
        raise ValueError(f"far-end swing {swing:.3g} V is under half the supply")
    tolerance = SETTLE_TOLERANCE * swing

    # victim steps, averaged over the even inputs of ser8
    rise = np.mean([record(t, v, s, low) for s in starts["rise"]], axis=0)
    fall = np.mean([record(t, v, s, high) for s in starts["fall"]], axis=0)
    rise, rise_miss = settle_tail(rise, swing, tolerance)
    fall, fall_miss = settle_tail(fall, -swing, tolerance)
    rise_50 = first_crossing(rise, STEP_DT, swing / 2)
    fall_50 = first_crossing(fall, STEP_DT, -swing / 2)
    for name, value in (("rise", rise_50), ("fall", fall_50)):
        if not 0.1 * UI < value < 3 * UI:
            raise ValueError(f"{name} step crosses half swing {value * 1e12:.4g} ps after its slot, outside 50 to 1500 ps")

    # crosstalk of each aggressor at the victim's far end
    xt_rise, xt_fall, misses = [], [], [rise_miss, fall_miss]
    for name, steps in AGGRESSOR_STEPS.items():
        found = {}
        for slot, kind in steps:
            start = SLOT_ZERO + slot * UI
            step, miss = settle_tail(record(t, v, start, level_before(t, v, start)), 0.0, tolerance)
            found[kind] = step
            misses.append(miss)
        xt_rise.append(found["rise"])
        xt_fall.append(found["fall"])

    return Steps(
        step_dt_s=STEP_DT,
        dq_rise_v=rise,
        dq_fall_v=fall,
        dq_low_v=low,
        dq_high_v=high,
        xt_rise_v=tuple(xt_rise),
        xt_fall_v=tuple(xt_fall),
        rise_50_s=rise_50,
        fall_50_s=fall_50,
        worst_miss_v=largest_miss(misses),
    )


def strobe_far(table, rise_50):
    """Far-end differential rising crossing of the strobe against slot time 0.

    The strobe is periodic, so its phase is put in the period of the DQ step's own
    half-swing crossing, the data edge that the same ck1g edge launched."""
    if "vstrobe" not in table or "time" not in table:
        raise ngspice.SimulationError("strobe output lacks time or vstrobe")
    t = table["time"]
    crossings = measure.crossings(t, table["vstrobe"], 0.0, "rise")
    crossings = crossings[crossings > STROBE_STOP - 3 * STROBE_PERIOD]
    return fold_to(crossings, STROBE_PERIOD, SLOT_ZERO, rise_50)


def aggressor_origin(tx_dq_latency_s):
    """Aggressor time 0 against slot time 0, as the lane places its aggressors' edges."""
    return timing.CLOCK_START + timing.CLOCK_EDGE / 2 + tx_dq_latency_s - SLOT_ZERO


# channel pulse against S21

def pulse_check(steps, response):
    """The victim's far-end pulse for one even 1 against the S21 prediction.

    The prediction is the chan_4mm response to a trapezoid behind 40 ohm with an open far
    end, scaled to the measured swing and moved onto the measured rising half-swing
    crossing. It leaves out the driver's own edge and the receiver's load, so the figures
    show how far the transistor pulse is from the bare channel's, and gate nothing."""
    dt = steps.step_dt_s
    shift = int(round(UI / dt))
    pulse = steps.dq_rise_v.copy()
    pulse[shift:] += steps.dq_fall_v[:-shift]
    swing = steps.dq_high_v - steps.dq_low_v

    grid = np.arange(pulse.size) * dt
    predicted = channel.predict_pulse(response, grid) * swing
    offset = first_crossing(predicted, dt, swing / 2) - steps.rise_50_s
    predicted = np.interp(grid + offset, grid, predicted)

    return pulse_figures(grid, pulse, predicted)


def pulse_figures(grid, pulse, predicted):
    """Peak error (relative), half-height width error (s), worst sample error (relative)."""
    peak = float(np.max(pulse))
    if not peak > 0:
        raise ValueError("the pulse has no positive peak")
    widths = []
    for wave in (pulse, predicted):
        above = np.flatnonzero(wave >= peak / 2)
        if above.size == 0 or above[0] == 0 or above[-1] == wave.size - 1:
            raise ValueError("a pulse does not rise and fall through half the peak inside the record")
        widths.append(grid[above[-1]] - grid[above[0]])
    return {
        "peak_error": (float(np.max(predicted)) - peak) / peak,
        "width_error_s": widths[1] - widths[0],
        "worst_error": float(np.max(np.abs(predicted - pulse))) / peak,
    }


def run(ctx):
    """Steps bench; needs tx.run's DQ latency for the aggressors' origin."""
    if "tx_dq_latency_ps" not in ctx.figures:
        raise ngspice.SimulationError("steps needs tx_dq_latency_ps from the transmitter bench, run tx first")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ctx.simulate("steps", deck(ctx))
    steps = analyse(ngspice.read_table(ctx.workdir / "steps" / TABLE), ctx.vdd)
    ctx.simulate("steps_strobe", strobe_deck(ctx))
    dqs_far = strobe_far(ngspice.read_table(ctx.workdir / "steps_strobe" / STROBE_TABLE), steps.rise_50_s)
    origin = aggressor_origin(ctx.figures["tx_dq_latency_ps"] * 1e-12)

    response = channel.ac_response(ctx.workdir / "steps_ac", source_ohms=timing.AGGRESSOR_R, load_ohms=None)
    pulse = pulse_check(steps, response)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    ctx.report("steps_low_v", steps.dq_low_v)
    ctx.report("steps_high_v", steps.dq_high_v)
    ctx.report("steps_rise_50_ps", steps.rise_50_s * 1e12)
    ctx.report("steps_fall_50_ps", steps.fall_50_s * 1e12)
    ctx.report("steps_settle_miss_mv", steps.worst_miss_v * 1e3)
    for k, (up, down) in enumerate(zip(steps.xt_rise_v, steps.xt_fall_v), 1):
        ctx.report(f"steps_xt{k}_rise_peak_mv", 1e3 * up[np.argmax(np.abs(up))])
        ctx.report(f"steps_xt{k}_fall_peak_mv", 1e3 * down[np.argmax(np.abs(down))])
    ctx.report("steps_xt_origin_ps", origin * 1e12)
    ctx.report("steps_dqs_far_ps", dqs_far * 1e12)
    ctx.report("steps_pulse_peak_error_pct", 100 * pulse["peak_error"])
    ctx.report("steps_pulse_width_error_ps", 1e12 * pulse["width_error_s"])
    ctx.report("steps_pulse_worst_error_pct", 100 * pulse["worst_error"])
    ctx.report("steps_cpu_s", cpu)
    return steps, origin, dqs_far
