"""Sampler bench: decision time, the Vref DAC, the pin receiver's offset, aperture and noise,
hysteresis and the 1 mV decision, and the offsets of mismatch samples.

The lone sampler's ref steps through REFS behind a bench resistor with its
input 20 mV above and below ref on alternate periods, so every measured
decision flips both outputs. The energy per bit is one decision at mid-range
plus the ladder's share of a UI."""

import re
import resource
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .measure import rss
from .timing import PINS

REFS = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90)
OVERDRIVE = 0.02
PERIOD = 1e-9
UI = PERIOD / 2
EDGE = 40e-12
CLK_DELAY = 0.5e-9
PERIODS_PER_REF = 3
LOAD = "5f"
STEP = "2p"
TMAX = "10p"
ENERGY_REF = 0.60

# the first period after a ref step lets ref settle behind its 100 ohm and 2 pF
MEASURED = (1, 2)

# After the ref sweep the lone sampler sees rail-to-rail data at HOLD_REF: the input is
# HOLD_SWING above or below ref at each clock edge and swings to the other side a quarter period
# later, while the clock is still high, as lane data does. Each decision is read just before
# the next edge and must still be the one taken at the edge.
HOLD_PERIODS = 8
HOLD_REF = 0.60
HOLD_SWING = 0.5

CODES = 64
ENERGY_CODE = 32
PIN_CODE = 32

# Pin receiver schedule, in clk_e periods. Each period holds one offset for both
# samplers, alternating in sign so that every decision differs from the last.
# The offset is found to half the gap between neighbouring steps, so 0.25 mV
# near zero.
WARMUP_PERIODS = 2
OFFSETS = (-16e-3, 16e-3, -8e-3, 8e-3, -4e-3, 4e-3, -2e-3, 2e-3, -1e-3, 1e-3, -0.5e-3, 0.5e-3, -0.25e-3, 0.25e-3)

# Then each sampler sees the pin low until a step, at TIMINGS after its own
# clock edge, that lasts until a quarter period after the edge, as data would.
APERTURE_STEP = 0.05
TIMINGS = tuple(k * 10e-12 for k in range(-3, 13))

# decisions are read just before the sampler's next clock edge
READ_BEFORE_NEXT = 50e-12

# the search decks run this far past their read time, so that the read time lies inside the waveform
READ_MARGIN = 10e-12

# .noise: input pairs held at mid-rail, and the low end of the band
NOISE_START = 1e6
NOISE_STOP = 1e12
NOISE_POINTS_PER_DECADE = 20

# Latch and reset noise. Every node that a reset or load device holds at vdd keeps kT/C when the
# clock releases it, and the latch devices add up to LATCH_EXCESS times that while they regenerate.
# Each pair's differential is referred to the input by the threshold shift that LATCH_CHARGE, moved
# from one node of the pair to the other by an ideal current pulse, gives at the most sensitive
# of LATCH_DELAYS after the clock edge ends, which must not be the last one. The common nodes tp
# and tn are left out.
LATCH_PAIRS = (("pa", "pb"), ("oa", "ob"))
LATCH_CHARGE = 0.2e-15
LATCH_PULSE_EDGE = 1e-12
LATCH_PULSE_FLAT = 4e-12
LATCH_DELAYS = (0.0, 20e-12, 40e-12)
LATCH_RANGE = 128e-3
LATCH_STEPS = 10
LATCH_REFERENCE = "none"

# a 1 ns high phase, as the mismatch deck has, found the same thresholds at tt for a third more CPU
LATCH_HIGH = 0.5e-9

# The kit's lv NMOS at the latch's size and mid-rail bias has a channel noise factor of about 0.85 at
# tt, ss and ff. We allow 2 so that the always-on loads and the sinks, which add noise but no
# regenerative gain, are covered as well.
LATCH_EXCESS = 2.0

# node capacitance from the reactive current, far below the nodes' own poles
CAP_FREQUENCY = 1e8
CAP_TABLE = "latch_cap.txt"
BOLTZMANN = 1.380649e-23

# Hysteresis: at each of HYSTERESIS_REFS one instance sees HISTORY above ref and one HISTORY
# below it for a period, and then a trial input. A bisection on the trial input finds the
# threshold after a previous 1 and after a previous 0, each bracketed to SEARCH_RANGE / 2**SEARCH_STEPS.
# The hysteresis is the first less the second. Then each instance sees its own threshold
# less (after a 1) or plus (after a 0) TEST_INPUT, and we time its outputs to a valid level.
HYSTERESIS_REFS = (0.30, 0.60, 0.90)
HISTORY = 0.02
SEARCH_RANGE = 32e-3
SEARCH_STEPS = 10
TEST_INPUT = 1e-3

# The rail deck repeats that search with the previous input at the rail, as the lane's data swings
# rail to rail at the sampler input: 0 V before a previous 0 and vdd before a previous 1. The input
# leaves its rail as trained lane data does, on a linear edge that would take RAIL_EDGE from rail to
# rail, and reaches ref plus the trial RAIL_LEAD before the deciding clock edge. The trial source
# stays in series, so the rail carries the trial's few millivolts. The range is wider than the
# small history's, and the bracket stays at 62.5 uV.
RAIL_SEARCH_RANGE = 64e-3
RAIL_SEARCH_STEPS = 11
RAIL_LEAD = UI / 2

# The edge has the 20-80 % time of the fastest far-end data edge of the steps bench over tt, ss and
# ff (34 ps at ff). We take the fastest at every corner because a faster edge holds the rail longer,
# which gives the larger hysteresis, and the bench cannot read the steps bench's edge of its corner.
RAIL_EDGE_20_80 = 34e-12
RAIL_EDGE = RAIL_EDGE_20_80 / 0.6

# a valid level is above VALID_HIGH or below VALID_LOW of vdd, and stays so until the decision is read
VALID_HIGH = 0.8
VALID_LOW = 0.2

# Mismatch: MISMATCH_PAIRS even and odd samplers drawn from the kit's mismatch models with a
# fixed seed, each bisected for its threshold at the DAC codes nearest MISMATCH_VOLTS. Every
# trial starts from an operating point in the reset phase, and its latch outputs oa and ob are
# compared MISMATCH_HIGH - READ_BEFORE_NEXT after the clock rises.
#
# The 96 searches are most of the sampler bench, so the deck is cut to what the figures need.
# One deck holds the 32 samplers and steps their ref through the three codes, because the kit's
# mismatch expansion costs about 3 s a deck. The clock rises 100 ps after the operating point,
# which gives the same thresholds as 500 ps. The high phase of 600 ps reads oa and ob 550 ps
# after the edge, past the slowest decision 1 mV from threshold at any corner (481 ps to a valid
# q at ss), and oa and ob part well before q does. The range of 256 mV is over 4 sigma at
# slow-cold (about 62 mV at 0.6 V), where a draw reached 185 mV, and 9 steps bracket each
# threshold to 1 mV: a maximum step of 40 ps instead of 10 ps moved three of 32 thresholds by
# 0.8 mV, so a finer bracket would be finer than the simulation. There are no runs at the
# range's ends. A bracket that ends on either end fails the bench instead.
MISMATCH_PAIRS = 16
MISMATCH_SEED = 1
MISMATCH_VOLTS = (0.30, 0.60, 0.90)
MISMATCH_RANGE = 256e-3
MISMATCH_STEPS = 9
MISMATCH_DELAY = 0.1e-9
MISMATCH_HIGH = 0.6e-9

TABLE = "sampler.txt"
PIN_TABLE = "pin.txt"
SEARCH_TABLE = "search.txt"
VALID_TABLE = "valid.txt"
NOISE_TABLE = "noise.txt"
VREF_TABLE = "vref.txt"
FAILED_OP = re.compile(r"aborted|no convergence|iteration limit", re.I)

# One dc sweep of a count source through every code. Each point starts from the last one's
# solution, where a separate op at each code needed gmin stepping. At the default reltol the
# sweep stops up to 0.4 mV short at odd codes, so it runs at 1e-5, which lands within 1 uV
# of separate operating points.
VREF_DECK = """\
rx_vref at every code
@INCLUDES@
Vdd_vref vdd_vref 0 @VDD@
Vcount count 0 0
@CODE_SOURCES@
xvref code5 code4 code3 code2 code1 code0 vref vdd_vref 0 rx_vref
.control
set num_threads=1
option reltol=1e-5
dc Vcount 0 @LAST@ 1
echo "code vref current" > @TABLE@
let code = 0
while code < @CODES@
  let volts = v(vref)[code]
  let amps = i(vdd_vref)[code]
  echo "$&code $&volts $&amps" >> @TABLE@
  let code = code + 1
end
.endc
.end
"""

# The clock is held high, so the input pairs and sinks conduct as in evaluation, and the
# pair drains and latch outputs are held at mid-rail by sources. The latch devices are then
# off, and the current through the drain sources is what both pairs and the sinks pass into
# the latch while they integrate.
NOISE_DECK = """\
rx_sampler input pairs at their sampling bias
@INCLUDES@
Vdd_sampler vdd_sampler 0 @VDD@
Vin in 0 dc @REF@ ac 1
Vref ref 0 @REF@
Vclk clk 0 @VDD@
xsampler in ref clk q qb vdd_sampler 0 rx_sampler
Vpa xsampler.pa 0 @HOLD@
Vpb xsampler.pb 0 @HOLD@
Voa xsampler.oa 0 @HOLD@
Vob xsampler.ob 0 @HOLD@
Hpa drain_a 0 Vpa 1
Hpb drain_b 0 Vpb 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
noise v(drain_a, drain_b) Vin dec @POINTS@ @START@ @STOP@
setplot previous
wrdata @NOISE_TABLE@ inoise_spectrum onoise_spectrum
.endc
.end
"""


# The clock is held high with every latch node at vdd, as they are just after the reset devices
# let go. With the reset devices off, each node had less capacitance at tt than in the reset
# phase, and so the larger kT/C.
LATCH_CAP_DECK = """\
rx_sampler latch node capacitance at the reset release
@INCLUDES@
Vdd_sampler vdd_sampler 0 @VDD@
Vin in 0 @REF@
Vref ref 0 @REF@
Vclk clk 0 @VDD@
xsampler in ref clk q qb vdd_sampler 0 rx_sampler
@HOLDS@
.control
set num_threads=1
option numdgt=7
op
echo "node capacitance" > @TABLE@
@STEPS@
.endc
.end
"""

# Bisection decks: each instance has its own trial source, which the control loop alters
# between runs. Every figure is written by ngspice into its own tables.
SEARCH_DECK = """\
@TITLE@
@INCLUDES@
Vdd_sampler vdd_sampler 0 @VDD@
Vclk clk_src 0 pulse(0 @VDD@ @CLK_DELAY@ @EDGE@ @EDGE@ @CLK_HIGH@ @PERIOD@)
@INSTANCES@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
@SEARCH@
.endc
.end
"""


def pin_periods():
    return WARMUP_PERIODS + len(OFFSETS) + len(TIMINGS)


def stop_time():
    return max(len(REFS) * PERIODS_PER_REF + HOLD_PERIODS, pin_periods() + 1) * PERIOD + PERIOD


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def steps(levels, interval, edge):
    """PWL points holding levels[k] from k*interval, with a ramp of edge at each change."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = k * interval
            points += [(at, levels[k - 1]), (at + edge, levels[k])]
    return points


def sampler_levels():
    """ref, in and the expected decision for every strobe period; in is above ref on even periods."""
    ref = [r for r in REFS for _ in range(PERIODS_PER_REF)]
    sign = [1 if j % 2 == 0 else -1 for j in range(len(ref))]
    data = [r + s * OVERDRIVE for r, s in zip(ref, sign)]
    return ref, data, [1 if s > 0 else 0 for s in sign]


def hold_start():
    return len(REFS) * PERIODS_PER_REF


def hold_points(sweep_end_level):
    """PWL points of the lone sampler's input over the hold periods, and each period's expected decision."""
    points, expected = [], []
    level = sweep_end_level
    for k in range(HOLD_PERIODS):
        edge = CLK_DELAY + EDGE / 2 + (hold_start() + k) * PERIOD
        sign = 1 if k % 2 == 0 else -1
        if k == 0:
            at = edge - UI / 2
            points += [(at - EDGE / 2, level), (at + EDGE / 2, HOLD_REF + sign * HOLD_SWING)]
        at = edge + UI / 2
        points += [(at - EDGE / 2, HOLD_REF + sign * HOLD_SWING), (at + EDGE / 2, HOLD_REF - sign * HOLD_SWING)]
        expected.append(1 if sign > 0 else 0)
    return points, expected


def hold_errors(t, clk, q, vdd, start, expected):
    """Decisions of the periods from start on that q no longer holds just before the next edge.

    Each period must hold exactly one rising clock edge; a decision counts as held when q is on
    the expected side of mid-swing READ_BEFORE_NEXT before the following edge."""
    half = vdd / 2
    errors = 0
    for k, wanted in enumerate(expected):
        begin, end = (start + k) * PERIOD, (start + k + 1) * PERIOD
        edges = measure.crossings(t, clk, half, "rise")
        edges = edges[(edges >= begin) & (edges < end)]
        if len(edges) != 1:
            raise ValueError(f"{len(edges)} rising clock edges between {begin:.4g} and {end:.4g} s, one expected")
        if wanted not in (0, 1):
            raise ValueError(f"expected decisions must be 0 or 1, got {wanted!r}")
        held = measure.sample(t, q, edges[0] + PERIOD - READ_BEFORE_NEXT) > half
        errors += int(held != bool(wanted))
    return errors


def clock_edge(t, clk, half, start, stop):
    """The one rising mid-swing crossing of clk in [start, stop)."""
    edges = measure.crossings(t, clk, half, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) != 1:
        raise ValueError(f"{len(edges)} rising clock edges between {start:.4g} and {stop:.4g} s, one expected")
    return float(edges[0])


def decision_time(t, clk, q, qb, vdd, start, stop, expected):
    """Seconds from the clock's rising mid-swing crossing in [start, stop) until
    both q and qb have crossed mid-swing toward the expected decision.

    The previous decision must be the opposite one, so that both outputs move.
    A clock edge missing or doubled, an output that does not cross within the
    period, or outputs that end in the wrong state raise ValueError."""
    half = vdd / 2
    tc = clock_edge(t, clk, half, start, stop)
    q_edge, qb_edge = ("rise", "fall") if expected else ("fall", "rise")
    if (measure.sample(t, q, tc) > half) == bool(expected):
        raise ValueError(f"q already holds {expected} at the edge at {tc:.4g} s")

    limit = tc + 0.9 * PERIOD
    times = []
    for name, wave, edge in (("q", q, q_edge), ("qb", qb, qb_edge)):
        found = measure.crossings(t, wave, half, edge)
        found = found[(found > tc) & (found < limit)]
        if len(found) == 0:
            raise ValueError(f"{name} does not resolve to {expected} after the edge at {tc:.4g} s")
        times.append(found[0])
    if (measure.sample(t, q, limit) > half) != bool(expected) or (measure.sample(t, qb, limit) > half) == bool(expected):
        raise ValueError(f"outputs end in the wrong state after the edge at {tc:.4g} s")
    return max(times) - tc


def worst_by_ref(times, refs):
    """Worst decision time for each distinct ref, in the order refs first appear."""
    times = np.asarray(times, dtype=float)
    refs = np.asarray(refs, dtype=float)
    if times.shape != refs.shape or times.ndim != 1 or times.size == 0:
        raise ValueError("times and refs must be equal non-empty 1-D arrays")
    if not np.all(np.isfinite(times)):
        raise ValueError("a decision time is not finite")
    order = list(dict.fromkeys(refs.tolist()))
    return order, [float(times[refs == r].max()) for r in order]


def read_vref_table(path, codes=CODES):
    """Vref and supply current at each code from the table the deck writes.

    The first line names the columns; every code must appear exactly once,
    and every value must parse."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"missing Vref table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["code", "vref", "current"]:
        raise ValueError(f"{path}: no 'code vref current' header")
    found = {}
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            code, volts, amps = (float(x) for x in fields)
        except ValueError as exc:
            raise ValueError(f"{path}: unparsed line {line!r}") from exc
        if code != int(code) or not 0 <= code < codes:
            raise ValueError(f"code {code} outside 0..{codes - 1}")
        if int(code) in found:
            raise ValueError(f"code {int(code)} appears twice")
        if not (np.isfinite(volts) and np.isfinite(amps)):
            raise ValueError(f"non-finite value in {line!r}")
        found[int(code)] = (volts, amps)
    missing = sorted(set(range(codes)) - set(found))
    if missing:
        raise ValueError(f"no result for codes {missing[:8]}{'...' if len(missing) > 8 else ''}")
    volts = np.array([found[k][0] for k in range(codes)])
    amps = np.array([found[k][1] for k in range(codes)])
    return volts, amps


def check_vref_log(log):
    """An operating point that failed inside the deck's loop leaves no error line."""
    for line in log.splitlines():
        if FAILED_OP.search(line):
            raise ValueError(f"an operating point failed: {line.strip()!r}")


def vref_figures(volts, amps):
    """Mean step (mV), code 0 and top code (V), and the largest supply current (uA).

    amps is as ngspice reports it through the supply source (negative when drawn)."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or volts.shape != amps.shape:
        raise ValueError("volts and amps must be equal 1-D arrays of two codes or more")
    drawn = -amps
    if np.any(drawn <= 0):
        raise ValueError("the ladder supply current is not drawn at every code; check the source sign")
    return {
        "vref_lsb_mv": 1e3 * (volts[-1] - volts[0]) / (volts.size - 1),
        "vref_min_v": float(volts[0]),
        "vref_max_v": float(volts[-1]),
        "vref_current_ua": 1e6 * float(drawn.max()),
    }


def pin_edges():
    """Nominal 50 % clock edges of the even and odd samplers in every pin period."""
    first = CLK_DELAY + EDGE / 2
    return [(first + p * PERIOD, first + p * PERIOD + UI) for p in range(pin_periods())]


def pin_changes(vref):
    """(time, level) of every change of the pin source, the time at mid-ramp."""
    edges = pin_edges()
    changes = [(0.0, vref + OFFSETS[0])]
    for j, offset in enumerate(OFFSETS):
        changes.append((edges[WARMUP_PERIODS + j][0] - UI / 2, vref + offset))
    for k, timing in enumerate(TIMINGS):
        for edge in edges[WARMUP_PERIODS + len(OFFSETS) + k]:
            changes.append((edge - UI / 2, vref - APERTURE_STEP))
            changes.append((edge + timing, vref + APERTURE_STEP))
    changes.append((edges[-1][1] + UI / 2, vref - APERTURE_STEP))
    return changes


def changes_pwl(changes, edge=EDGE):
    points = [(0.0, changes[0][1])]
    for (_, before), (at, after) in zip(changes[:-1], changes[1:]):
        if at - edge / 2 <= points[-1][0]:
            raise ValueError(f"pin changes overlap at {at:.4g} s")
        points += [(at - edge / 2, before), (at + edge / 2, after)]
    return pwl(points)


def threshold(values, decisions, rising=True):
    """The value at which a decision flips, midway between the two nearest values.

    decisions must go from 0 to 1 as values grow (from 1 to 0 if not rising),
    with one flip and a value on each side of it."""
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.ndim != 1 or values.shape != decisions.shape or values.size < 2:
        raise ValueError("values and decisions must be equal 1-D arrays of two or more")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(values, kind="stable")
    values, decisions = values[order], decisions[order].astype(int)
    if not rising:
        decisions = 1 - decisions
    flips = np.flatnonzero(np.diff(decisions) != 0)
    if len(flips) == 0:
        raise ValueError(f"the decision never flips over {values[0]:.4g}..{values[-1]:.4g}")
    if len(flips) > 1 or decisions[0] != 0:
        raise ValueError("the decision flips the wrong way or more than once")
    k = flips[0]
    return float((values[k] + values[k + 1]) / 2)


def nearest(times, near):
    """The element of times nearest each of near; one more than half a UI away raises."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no edges found")
    result = []
    for t in np.atleast_1d(near):
        k = int(np.argmin(np.abs(times - t)))
        if abs(times[k] - t) > UI / 2:
            raise ValueError(f"no edge within half a UI of {t:.4g} s")
        result.append(times[k])
    return np.array(result)


def half_swing_delays(t, wave, edge, starts, limit, least=0.05):
    """From each start, the time until wave has moved half way to its furthest level within limit.

    The first-stage nodes of a pair that is nearly off at the bench's Vref (the PMOS pair
    at slow-cold) never reach mid-rail, so the level is each period's own half swing."""
    delays = []
    for start in starts:
        begin = measure.sample(t, wave, np.array([start]))[0]
        inside = wave[(t > start) & (t < start + limit)]
        if inside.size == 0:
            raise ValueError(f"no samples within {limit:.3g} s of {start:.4g} s")
        end = inside.max() if edge == "rise" else inside.min()
        swing = end - begin if edge == "rise" else begin - end
        if not swing > least:
            raise ValueError(f"the node moves {swing:.3g} V the wrong way or too little after {start:.4g} s")
        found = measure.crossings(t, wave, (begin + end) / 2, edge)
        after = found[(found > start) & (found < start + limit)]
        if after.size == 0:
            raise ValueError(f"no {edge} crossing within {limit:.3g} s of {start:.4g} s")
        delays.append(after[0] - start)
    return np.array(delays)


def pin_figures(table, vref, vdd):
    """Offsets and apertures of the even and odd samplers, and the input pairs' integration time.

    The pairs integrate into the latch's source nodes pa and pb until those have fallen half
    way, when the latch takes over.

    vref is the DAC's DC output at the bench's code; offsets count from it."""
    t = table["time"]
    half = vdd / 2
    nominal = np.array(pin_edges())
    offset_periods = slice(WARMUP_PERIODS, WARMUP_PERIODS + len(OFFSETS))
    timing_periods = slice(WARMUP_PERIODS + len(OFFSETS), None)
    pin_rises = measure.crossings(t, table["v(pin)"], vref, "rise")
    figures = {}
    for index, (name, clock, q) in enumerate((("even", "v(clk_e)", "v(q_e)"), ("odd", "v(clk_o)", "v(q_o)"))):
        edges = nearest(measure.crossings(t, table[clock], half, "rise"), nominal[:, index])
        decisions = (measure.sample(t, table[q], edges + PERIOD - READ_BEFORE_NEXT) > half).astype(int)

        seen = measure.sample(t, table["v(pin)"], edges[offset_periods] - EDGE) - vref
        figures[f"offset_{name}_v"] = threshold(seen, decisions[offset_periods], rising=True)

        steps = nearest(pin_rises, edges[timing_periods] + np.array(TIMINGS)) - edges[timing_periods]
        figures[f"aperture_{name}_s"] = threshold(steps, decisions[timing_periods], rising=False)

        if name == "even":
            drains = (table["v(xrx.xeven.pa)"] + table["v(xrx.xeven.pb)"]) / 2
            figures["window_s"] = float(np.mean(half_swing_delays(t, drains, "fall", edges[offset_periods], UI)))
    return figures


def noise_rms(freq, density, window, low=NOISE_START, points=200000):
    """Rms input noise of a pair that integrates for window seconds, from low upward.

    Integrating over a window weights the density by sinc^2(f * window), an
    equivalent bandwidth of 1 / (2 * window). Drift below low is slower than a
    training run and acts as offset, so it is left out. Above the last
    frequency the density is taken as flat, and its tail is added in closed form."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("freq and density must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("a frequency or density is not finite")
    if np.any(np.diff(freq) <= 0) or np.any(density <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must rise from above zero and densities be positive")
    if not window > 0:
        raise ValueError("the integration window must be positive")
    if freq[0] > low:
        raise ValueError(f"the noise run starts at {freq[0]:.3g} Hz, above {low:.3g} Hz")
    if freq[-1] * window < 4:
        raise ValueError("the noise run stops below four times the inverse window")
    grid = np.geomspace(low, freq[-1], points)
    level = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))
    power = np.trapezoid(level ** 2 * np.sinc(grid * window) ** 2, grid)
    tail = density[-1] ** 2 / (2 * np.pi ** 2 * window ** 2 * freq[-1])
    return float(np.sqrt(power + tail))


def input_charge(t, current, start, stop):
    """Charge (C) into a clock pin between start and stop; current as ngspice reports it through the source."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("t and current must be equal finite 1-D arrays")
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise ValueError("no samples in the charge window")
    return -float(np.trapezoid(current[keep], t[keep]))


def code_sources(code, vdd):
    if not 0 <= code < CODES:
        raise ValueError(f"Vref code {code} outside 0..{CODES - 1}")
    return "\n".join(f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0.0:g}" for bit in range(5, -1, -1))


def sampler_deck(ctx, vref):
    ref, data, _ = sampler_levels()
    held, _ = hold_points(data[-1])
    return ngspice.fill(
        ctx.template("sampler_time"),
        includes=ctx.includes("rx_dq"),
        vdd=f"{ctx.vdd:g}",
        ref_pwl=pwl(steps(ref + [HOLD_REF] * HOLD_PERIODS, PERIOD, EDGE)),
        in_pwl=pwl(steps(data, PERIOD, EDGE) + held),
        code_sources=code_sources(PIN_CODE, ctx.vdd),
        pin_pwl=changes_pwl(pin_changes(vref)),
        clk_delay=f"{CLK_DELAY:g}",
        edge=f"{EDGE:g}",
        clk_high=f"{PERIOD / 2 - EDGE:g}",
        period=f"{PERIOD:g}",
        load=LOAD,
        step=STEP,
        tmax=TMAX,
        stop=f"{stop_time():g}",
        table=TABLE,
        pin_table=PIN_TABLE,
    )


def vref_deck(ctx):
    return ngspice.fill(
        VREF_DECK,
        includes=ctx.includes(),
        vdd=f"{ctx.vdd:g}",
        code_sources="\n".join(code_bit_source(bit, ctx.vdd) for bit in range(5, -1, -1)),
        last=CODES - 1,
        codes=CODES,
        table=VREF_TABLE,
    )


def code_bit_source(bit, vdd):
    """A code input at vdd where bit `bit` of the count source's integer value is set.

    The half added to the count keeps floor() off its steps at whole codes."""
    if not (isinstance(bit, int) and 2 ** bit < CODES and bit >= 0):
        raise ValueError(f"the DAC has no code bit {bit!r}")
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} is not positive")
    count = "(v(count) + 0.5)"
    return f"Bcode{bit} code{bit} 0 v = {vdd:g} * (floor({count} / {2 ** bit}) - 2 * floor({count} / {2 ** (bit + 1)}))"


def noise_deck(ctx, ref):
    return ngspice.fill(
        NOISE_DECK,
        includes=ctx.includes(),
        vdd=f"{ctx.vdd:g}",
        ref=f"{ref:.6g}",
        hold=f"{ctx.vdd / 2:g}",
        points=NOISE_POINTS_PER_DECADE,
        start=f"{NOISE_START:g}",
        stop=f"{NOISE_STOP:g}",
        noise_table=NOISE_TABLE,
    )


def latch_nodes():
    return [node for pair in LATCH_PAIRS for node in pair]


def latch_cap_deck(ctx, ref):
    holds, steps = [], []
    for node in latch_nodes():
        holds.append(f"Vhold_{node} xsampler.{node} 0 dc {ctx.vdd:g} ac 0")
        steps += [f"alter @vhold_{node}[acmag] = 1",
                  f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"let c_{node} = -imag(i(vhold_{node})) / (2 * pi * {CAP_FREQUENCY:g})",
                  f'echo "{node} $&c_{node}" >> {CAP_TABLE}',
                  f"alter @vhold_{node}[acmag] = 0"]
    return ngspice.fill(
        LATCH_CAP_DECK,
        includes=ctx.includes(),
        vdd=f"{ctx.vdd:g}",
        ref=f"{ref:.6g}",
        holds="\n".join(holds),
        table=CAP_TABLE,
        steps="\n".join(steps),
    )


def read_cap_table(path, nodes):
    """Capacitance (F) of each named node from the table the capacitance deck writes."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"missing capacitance table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["node", "capacitance"]:
        raise ValueError(f"{path}: no 'node capacitance' header")
    found = {}
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            node, farads = fields[0], float(fields[1])
        except ValueError as exc:
            raise ValueError(f"{path}: unparsed line {line!r}") from exc
        if node not in nodes:
            raise ValueError(f"{path}: unknown node {node}")
        if node in found:
            raise ValueError(f"{path}: {node} appears twice")
        if not (np.isfinite(farads) and farads > 0):
            raise ValueError(f"{path}: {node} has capacitance {farads!r}, not a positive number")
        found[node] = farads
    missing = [node for node in nodes if node not in found]
    if missing:
        raise ValueError(f"{path}: no result for {missing}")
    return found


def latch_names():
    """(name, node pair, delay) of each instance of the sensitivity deck; the reference has no pulse."""
    names = [(LATCH_REFERENCE, None, None)]
    for pair in LATCH_PAIRS:
        names += [(f"{pair[0]}{k}", pair, delay) for k, delay in enumerate(LATCH_DELAYS)]
    return names


def charge_pulse(name, pair, delay):
    """An ideal current pulse that moves LATCH_CHARGE from the pair's second node to its first,
    starting delay after the clock source's edge has ended."""
    plus, minus = pair
    amps = LATCH_CHARGE / (LATCH_PULSE_FLAT + LATCH_PULSE_EDGE)
    start = CLK_DELAY + EDGE + delay
    return (f"Iq_{name} xs_{name}.{minus} xs_{name}.{plus} "
            f"pulse(0 {amps:.6g} {start:.6g} {LATCH_PULSE_EDGE:g} {LATCH_PULSE_EDGE:g} {LATCH_PULSE_FLAT:g} 1)")


def latch_deck(ctx, ref):
    """Thresholds of one plain sampler and of one with a charge pulse on each pair at each delay."""
    instances = []
    for name, pair, delay in latch_names():
        instances.append(search_instance(name, ref))
        if pair:
            instances.append(charge_pulse(name, pair, delay))
    names = [name for name, _, _ in latch_names()]
    stop = CLK_DELAY + EDGE / 2 + LATCH_HIGH - READ_BEFORE_NEXT
    tran = f"tran {STEP} {stop + READ_MARGIN:.6g} 0 {TMAX}"
    decision = lambda n: f"{last(f'v(xs_{n}.ob)')} gt {last(f'v(xs_{n}.oa)')}"
    return ngspice.fill(
        SEARCH_DECK,
        title="rx_sampler threshold shifts from charge on the latch nodes at the reset release",
        includes=ctx.includes(),
        vdd=f"{ctx.vdd:g}",
        clk_delay=f"{CLK_DELAY:g}",
        edge=f"{EDGE:g}",
        clk_high=f"{LATCH_HIGH:g}",
        period=f"{2 * LATCH_HIGH + 2 * EDGE:g}",
        instances="\n".join(instances),
        search=search_script(names, decision, LATCH_RANGE, LATCH_STEPS, tran),
    )


def latch_sensitivities(thresholds, charge=LATCH_CHARGE):
    """Threshold shift (V) per coulomb moved across each node pair, the largest over the delays."""
    if not charge > 0:
        raise ValueError(f"the charge must be positive, got {charge!r}")
    base = thresholds[LATCH_REFERENCE]
    result = {}
    for pair in LATCH_PAIRS:
        shifts = [abs(thresholds[name] - base) for name, found, _ in latch_names() if found == pair]
        if len(shifts) > 1 and np.argmax(shifts) == len(shifts) - 1:
            raise ValueError(f"the threshold moves most at the last delay on {pair[0]} and {pair[1]}, "
                             "so the most sensitive instant may lie later")
        result[pair] = max(shifts) / charge
    return result


def kt_over_c(temp_c, farads):
    """Rms voltage (V) that a capacitance holds from a resistor at temp_c degrees Celsius."""
    kelvin = temp_c + 273.15
    if not (np.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"temperature {temp_c!r} C is not above absolute zero")
    if not (np.isfinite(farads) and farads > 0):
        raise ValueError(f"capacitance {farads!r} F is not positive")
    return float(np.sqrt(BOLTZMANN * kelvin / farads))


def pair_noise(sensitivity, cap_a, cap_b, temp_c, excess=LATCH_EXCESS):
    """Input-referred rms noise (V) of one node pair.

    Each node holds kT/C at the release and up to excess times that again from the latch, so the
    pair's differential has a variance of (1 + excess) * (kT/C_a + kT/C_b). A charge q moved across
    the pair sets up a differential of q * (1/C_a + 1/C_b), which moves the threshold by
    sensitivity * q; the input sees the ratio of the two times the differential's rms."""
    if not (np.isfinite(sensitivity) and sensitivity >= 0):
        raise ValueError(f"sensitivity {sensitivity!r} V/C is not a non-negative number")
    if not (np.isfinite(excess) and excess >= 0):
        raise ValueError(f"excess factor {excess!r} is not a non-negative number")
    differential = np.sqrt((1 + excess) * (kt_over_c(temp_c, cap_a) ** 2 + kt_over_c(temp_c, cap_b) ** 2))
    gain = sensitivity / (1 / cap_a + 1 / cap_b)
    return float(gain * differential)


def latch_noise(ctx, ref):
    """Input-referred rms noise (V) of the latch and reset devices, with its parts reported."""
    nodes = latch_nodes()
    ctx.simulate("latch_cap", latch_cap_deck(ctx, ref))
    names = [name for name, _, _ in latch_names()]
    ctx.simulate("latch", latch_deck(ctx, ref))
    try:
        caps = read_cap_table(ctx.workdir / "latch_cap" / CAP_TABLE, nodes)
        thresholds = read_search_table(ctx.workdir / "latch" / SEARCH_TABLE, names, LATCH_RANGE, LATCH_STEPS)
        sensitivities = latch_sensitivities(thresholds)
        parts = [pair_noise(sensitivities[pair], caps[pair[0]], caps[pair[1]], ctx.temp) for pair in LATCH_PAIRS]
        total = rss(parts)
    except ValueError as exc:
        raise ngspice.SimulationError(f"sampler latch noise: {exc}") from exc
    for node in nodes:
        ctx.report(f"sampler_cap_{node}_ff", caps[node] * 1e15)
    for pair, part in zip(LATCH_PAIRS, parts):
        ctx.report(f"sampler_latch_sens_{pair[0]}_{pair[1]}_mv_per_fc", sensitivities[pair] * 1e3 * 1e-15)
        ctx.report(f"sampler_latch_noise_{pair[0]}_{pair[1]}_mv_rms", part * 1e3)
    ctx.report("sampler_latch_noise_mv_rms", total * 1e3)
    return total


def valid_time(t, clk, q, qb, vdd, start, stop, expected):
    """Seconds from the clock's rising mid-swing crossing in [start, stop) until q and qb are
    both valid for the expected decision and stay valid until stop.

    Valid means above VALID_HIGH * vdd for the output that rises and below VALID_LOW * vdd for
    the one that falls. The previous decision must be the opposite one, so that both outputs
    move. A missing or doubled clock edge, an output that never becomes valid, or outputs that
    are not valid at stop raise ValueError."""
    half = vdd / 2
    tc = clock_edge(t, clk, half, start, stop)
    if (measure.sample(t, q, tc) > half) == bool(expected):
        raise ValueError(f"q already holds {expected} at the edge at {tc:.4g} s")

    high, low = VALID_HIGH * vdd, VALID_LOW * vdd
    rising, falling = (("q", q), ("qb", qb)) if expected else (("qb", qb), ("q", q))
    times = []
    for (name, wave), level, edge in ((rising, high, "rise"), (falling, low, "fall")):
        found = measure.crossings(t, wave, level, edge)
        found = found[(found > tc) & (found < stop)]
        if len(found) == 0:
            raise ValueError(f"{name} never reaches {level:.3g} V after the edge at {tc:.4g} s")
        times.append(found[-1])
    if measure.sample(t, rising[1], stop) < high or measure.sample(t, falling[1], stop) > low:
        raise ValueError(f"q and qb are not valid at {stop:.4g} s after the edge at {tc:.4g} s")
    return max(times) - tc


def read_search_table(path, names, limit, steps, bounds=True):
    """Threshold (V, from ref) of each named instance from the bisection table ngspice writes.

    With bounds, each line gives the decision at -limit and at +limit, which must be 0 and 1.
    Without, a final bracket that ends on either end of the range raises, since the threshold
    may lie beyond it. The final bracket must be 2 * limit / 2**steps wide to the 1 % that
    ngspice's printed digits allow. The threshold is the bracket's middle."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"missing search table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = ["name", "below", "above", "low", "high"] if bounds else ["name", "low", "high"]
    if not lines or lines[0].split() != header:
        raise ValueError(f"{path}: no '{' '.join(header)}' header")
    width = 2 * limit / 2 ** steps
    found = {}
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != len(header):
                raise ValueError
            name = fields[0]
            numbers = [float(x) for x in fields[1:]]
        except ValueError as exc:
            raise ValueError(f"{path}: unparsed line {line!r}") from exc
        if name not in names:
            raise ValueError(f"{path}: unknown instance {name}")
        if name in found:
            raise ValueError(f"{path}: {name} appears twice")
        if not all(np.isfinite(numbers)):
            raise ValueError(f"{path}: non-finite value in {line!r}")
        low, high = numbers[-2:]
        if bounds:
            below, above = numbers[:2]
            if below != 0 or above != 1:
                raise ValueError(f"{name}: decisions {below:g} and {above:g} at -{limit * 1e3:g} and +{limit * 1e3:g} mV, "
                                 "so the threshold lies outside the search")
        elif np.isclose(low, -limit, rtol=1e-6) or np.isclose(high, limit, rtol=1e-6):
            raise ValueError(f"{name}: bracket {low:.6g}..{high:.6g} V ends on the search's range of "
                             f"+-{limit * 1e3:g} mV, so the threshold may lie outside it")
        if not -limit <= low < high <= limit or not np.isclose(high - low, width, rtol=1e-2):
            raise ValueError(f"{name}: bracket {low:.6g}..{high:.6g} V is not one of width {width:.4g} V")
        found[name] = (low + high) / 2
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no result for {missing}")
    return found


def hysteresis(after_one, after_zero):
    """Input-referred hysteresis: the threshold after a previous 1 less the threshold after a previous 0."""
    after_one = float(after_one)
    after_zero = float(after_zero)
    if not (np.isfinite(after_one) and np.isfinite(after_zero)):
        raise ValueError("thresholds must be finite")
    return after_one - after_zero


def offset_spread(offsets):
    """Mean and sample standard deviation of the offsets, and each even less odd difference.

    offsets alternate even and odd samplers, so their count is even, at least four."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 4 or offsets.size % 2:
        raise ValueError("offsets must be an even count of four or more, alternating even and odd")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is not finite")
    return float(offsets.mean()), float(offsets.std(ddof=1)), offsets[0::2] - offsets[1::2]


MODEL_SECTION = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?[ \t]*$",
                           re.I | re.M)
SEED_OPTION = re.compile(r"^(\.option\b.*?\bseed\s*=\s*)\d+", re.I | re.M)


def mismatch_header(text, seed):
    """The corner's header with every model section swapped for its _mismatch twin and a fixed seed.

    The twins hold the same corner parameters and add the kit's agauss draws, which follow
    .option seed, so a fixed seed draws the same samples on every run of the corner. A header
    already on the twins keeps them. A header with no MOSlv section or no seed option raises."""
    if not re.search(r"^\.lib\s+\S*cornerMOSlv\.lib\s+\w+", text, re.I | re.M):
        raise ValueError("the header loads no cornerMOSlv.lib section")
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, got {seed!r}")
    text = MODEL_SECTION.sub(lambda m: f"{m.group(1)}{m.group(2)}_mismatch", text)
    text, count = SEED_OPTION.subn(lambda m: f"{m.group(1)}{seed}", text)
    if count != 1:
        raise ValueError(f"the header sets the seed {count} times, once expected")
    return text


def search_instance(name, ref, history=None):
    """One sampler on its own clock resistor, with ref behind 100 ohm and 2 pF and its input
    behind 50 ohm as in the timing deck; the input is ref plus the history's PWL points (V from
    ref) plus the trial source Vtry_NAME."""
    hist = f"pwl({pwl(history)})" if history else "dc 0"
    return "\n".join([
        f"Rclk_{name} clk_src clk_{name} 100",
        f"Vref_{name} ref_src_{name} 0 dc {ref:.6g}",
        f"Rref_{name} ref_src_{name} ref_{name} 100",
        f"Cref_{name} ref_{name} 0 2p",
        f"Vhist_{name} hist_{name} ref_src_{name} {hist}",
        f"Vtry_{name} try_{name} hist_{name} dc 0",
        f"Rin_{name} try_{name} in_{name} 50",
        f"xs_{name} in_{name} ref_{name} clk_{name} q_{name} qb_{name} vdd_sampler 0 rx_sampler",
        f"Cq_{name} q_{name} 0 {LOAD}",
        f"Cqb_{name} qb_{name} 0 {LOAD}",
    ])


def search_script(names, decision, limit, steps, tran, bounds=True, table=SEARCH_TABLE):
    """Control lines of a bisection on each instance's trial source.

    decision(name) is an ngspice expression that is 1 where that instance decided 1 at the
    end of the run. With bounds, two runs at -limit and +limit check that the range holds the
    threshold. Then each run halves every bracket. The table gets one line an instance, with
    the decisions at the bounds where they were run."""
    lines = []
    for n in names:
        lines += [f"set lo_{n} = {-limit:.6g}", f"set hi_{n} = {limit:.6g}"]
    if bounds:
        for bound, value in (("below", -limit), ("above", limit)):
            lines += [f"alter vtry_{n} dc = {value:.6g}" for n in names]
            lines.append(tran)
            for n in names:
                lines += [f"let d_{n} = {decision(n)}", f'set {bound}_{n} = "$&d_{n}"']
            lines.append("destroy all")
    lines.append(f"repeat {steps}")
    for n in names:
        lines += [f"  let m_{n} = ($lo_{n} + $hi_{n}) / 2", f'  set x_{n} = "$&m_{n}"', f"  alter vtry_{n} dc = $x_{n}"]
    lines.append(f"  {tran}")
    for n in names:
        lines += [f"  let d_{n} = {decision(n)}", f"  if d_{n}", f'    set hi_{n} = "$x_{n}"', "  else",
                  f'    set lo_{n} = "$x_{n}"', "  end"]
    lines += ["  destroy all", "end"]
    if bounds:
        lines.append(f'echo "name below above low high" > {table}')
        lines += [f'echo "{n} $below_{n} $above_{n} $lo_{n} $hi_{n}" >> {table}' for n in names]
    else:
        lines.append(f'echo "name low high" > {table}')
        lines += [f'echo "{n} $lo_{n} $hi_{n}" >> {table}' for n in names]
    return "\n".join(lines)


def last(vector):
    return f"{vector}[length({vector}) - 1]"


def hysteresis_names(prefix="h"):
    """(name, ref, previous decision) of each hysteresis instance."""
    return [(f"{prefix}{k}{previous}", ref, previous) for k, ref in enumerate(HYSTERESIS_REFS) for previous in (1, 0)]


def rail_names():
    return hysteresis_names("r")


def rail_history(ref, previous, vdd):
    """The previous input at the rail, counted from ref as search_instance takes it."""
    if previous not in (0, 1):
        raise ValueError(f"previous decision must be 0 or 1, got {previous!r}")
    if not 0 < ref < vdd:
        raise ValueError(f"ref {ref!r} V lies outside the rails 0 to {vdd!r} V")
    return (vdd if previous else 0.0) - ref


def hysteresis_stop():
    """The second period's decision is read just before the third clock edge."""
    return CLK_DELAY + EDGE / 2 + 2 * PERIOD - READ_BEFORE_NEXT


def history_end():
    """The previous input gives way to the trial input when the first clock edge's high phase ends."""
    return CLK_DELAY + EDGE / 2 + PERIOD / 2


def small_history(history):
    """PWL points of a history that holds until history_end and then ramps over EDGE."""
    return [(0.0, history), (history_end() - EDGE / 2, history), (history_end() + EDGE / 2, 0.0)]


def rail_arrival():
    """The rail history reaches the trial input RAIL_LEAD before the deciding edge."""
    return CLK_DELAY + EDGE / 2 + PERIOD - RAIL_LEAD


def rail_departure(ref, previous, vdd):
    """The rail history leaves its rail this long before rail_arrival, on the lane's slope."""
    return abs(rail_history(ref, previous, vdd)) / vdd * RAIL_EDGE


def rail_points(ref, previous, vdd):
    history = rail_history(ref, previous, vdd)
    arrival = rail_arrival()
    return [(0.0, history), (arrival - rail_departure(ref, previous, vdd), history), (arrival, 0.0)]


def threshold_deck(ctx, title, instances, histories, limit, steps):
    """Bisection for each instance's threshold after its history, then a run with each input
    TEST_INPUT from its own threshold toward the other decision, its waveforms in VALID_TABLE."""
    names = [name for name, _, _ in instances]
    half = ctx.vdd / 2
    tran = f"tran {STEP} {hysteresis_stop() + READ_MARGIN:.6g} 0 {TMAX}"
    search = search_script(names, lambda n: f"{last(f'v(q_{n})')} gt {half:g}", limit, steps, tran)

    lines = [search]
    for name, _, previous in instances:
        sign = "-" if previous else "+"
        lines += [f"let v_{name} = ($lo_{name} + $hi_{name}) / 2 {sign} {TEST_INPUT:g}",
                  f'set x_{name} = "$&v_{name}"', f"alter vtry_{name} dc = $x_{name}"]
    lines.append(tran)
    vectors = " ".join(f"v(clk_{n}) v(q_{n}) v(qb_{n}) v(try_{n}) v(ref_src_{n})" for n in names)
    lines.append(f"wrdata {VALID_TABLE} {vectors}")
    return ngspice.fill(
        SEARCH_DECK,
        title=title,
        includes=ctx.includes(),
        vdd=f"{ctx.vdd:g}",
        clk_delay=f"{CLK_DELAY:g}",
        edge=f"{EDGE:g}",
        clk_high=f"{PERIOD / 2 - EDGE:g}",
        period=f"{PERIOD:g}",
        instances="\n".join(search_instance(name, ref, history) for (name, ref, _), history in zip(instances, histories)),
        search="\n".join(lines),
    )


def hysteresis_deck(ctx):
    instances = hysteresis_names()
    return threshold_deck(ctx, "rx_sampler thresholds after each previous decision, and the 1 mV decision", instances,
                          [small_history(HISTORY if previous else -HISTORY) for _, _, previous in instances],
                          SEARCH_RANGE, SEARCH_STEPS)


def rail_deck(ctx):
    instances = rail_names()
    return threshold_deck(ctx, "rx_sampler thresholds after a previous input at either rail, and the 1 mV decision",
                          instances, [rail_points(ref, previous, ctx.vdd) for _, ref, previous in instances],
                          RAIL_SEARCH_RANGE, RAIL_SEARCH_STEPS)


def hysteresis_figures(thresholds, table, vdd, prefix="h"):
    """Hysteresis (V) at each ref, and the slower of the two 1 mV decisions (s) at each ref."""
    t = table["time"]
    start = CLK_DELAY + PERIOD
    stop = hysteresis_stop()
    results = []
    for k, ref in enumerate(HYSTERESIS_REFS):
        after_one, after_zero = thresholds[f"{prefix}{k}1"], thresholds[f"{prefix}{k}0"]
        times = []
        for previous, threshold_v in ((1, after_one), (0, after_zero)):
            name = f"{prefix}{k}{previous}"
            wanted = threshold_v + (-TEST_INPUT if previous else TEST_INPUT)
            applied = measure.sample(t, table[f"v(try_{name})"] - table[f"v(ref_src_{name})"], start)
            if abs(applied - wanted) > 1e-3 * TEST_INPUT:
                raise ValueError(f"{name}: the input sat {applied * 1e3:.3f} mV from ref, not {wanted * 1e3:.3f}")
            times.append(valid_time(t, table[f"v(clk_{name})"], table[f"v(q_{name})"], table[f"v(qb_{name})"], vdd,
                                    start, stop, 1 - previous))
        results.append((ref, hysteresis(after_one, after_zero), max(times)))
    return results


def rail_figures(thresholds, table, vdd):
    """hysteresis_figures of the rail deck, once each previous input is found at its rail at the
    first edge and its edge half way to the trial input and at the trial input on time.

    The first decision itself is checked by valid_time, which needs the second edge to find q
    on the previous side."""
    t = table["time"]
    first = CLK_DELAY + EDGE / 2
    start = CLK_DELAY + PERIOD
    arrival = rail_arrival()
    for name, ref, previous in rail_names():
        wave = table[f"v(try_{name})"]
        final = measure.sample(t, wave, start)
        seen = measure.sample(t, wave, first) - final
        wanted = rail_history(ref, previous, vdd)
        if abs(seen - wanted) > 1e-3:
            raise ValueError(f"{name}: the previous input sat {seen * 1e3:.1f} mV from the trial, "
                             f"not {wanted * 1e3:.1f} mV at the rail")

        # half way on the lane's slope, and settled from the arrival on
        middle = arrival - rail_departure(ref, previous, vdd) / 2
        found = measure.crossings(t, wave, final + wanted / 2, "fall" if previous else "rise")
        found = found[(found > first) & (found < start)]
        if len(found) != 1 or abs(found[0] - middle) > 2e-12:
            raise ValueError(f"{name}: the previous input passed half way at {found * 1e12} ps, "
                             f"not once at {middle * 1e12:.1f} ps")
        late = measure.sample(t, wave, arrival) - final
        if abs(late) > 1e-3:
            raise ValueError(f"{name}: the previous input was still {late * 1e3:.1f} mV from the trial "
                             f"{RAIL_LEAD * 1e12:.0f} ps before the edge")
    return hysteresis_figures(thresholds, table, vdd, prefix="r")


def worst_hysteresis(values):
    """The hysteresis of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("hysteresis values must be a non-empty 1-D array of finite numbers")
    return float(values[np.argmax(np.abs(values))])


def mismatch_names():
    return [f"m{k}{side}" for k in range(MISMATCH_PAIRS) for side in ("e", "o")]


def mismatch_table(code):
    return f"search_code{code}.txt"


def mismatch_deck(ctx, header_path, codes, volts):
    """One bisection of every mismatch sample at each code in turn, its ref sources altered between."""
    names = mismatch_names()
    stop = MISMATCH_DELAY + EDGE / 2 + MISMATCH_HIGH - READ_BEFORE_NEXT
    tran = f"tran {STEP} {stop + READ_MARGIN:.6g} 0 {TMAX}"
    decision = lambda n: f"{last(f'v(xs_{n}.ob)')} gt {last(f'v(xs_{n}.oa)')}"
    search = []
    for code in codes:
        search += [f"alter vref_{n} dc = {volts[code]:.6g}" for n in names]
        search.append(search_script(names, decision, MISMATCH_RANGE, MISMATCH_STEPS, tran, bounds=False,
                                    table=mismatch_table(code)))
    return ngspice.fill(
        SEARCH_DECK,
        title=f"rx_sampler offsets of {len(names)} mismatch samples at Vref codes {codes}, seed {MISMATCH_SEED}",
        includes=f".include {header_path}\n.include {ctx.netlist}",
        vdd=f"{ctx.vdd:g}",
        clk_delay=f"{MISMATCH_DELAY:g}",
        edge=f"{EDGE:g}",
        clk_high=f"{MISMATCH_HIGH:g}",
        period=f"{2 * MISMATCH_HIGH + 2 * EDGE:g}",
        instances="\n".join(search_instance(name, volts[codes[0]]) for name in names),
        search="\n".join(search),
    )


def decision_times(ctx, data):
    """Worst decision time at each ref, clock pin capacitance, decision energy and hold errors."""
    t = data["time"]
    ref, _, expected = sampler_levels()
    times, refs, charges, joules = [], [], [], []
    for j in range(len(ref)):
        if j % PERIODS_PER_REF not in MEASURED:
            continue
        start, stop = j * PERIOD, (j + 1) * PERIOD
        try:
            times.append(decision_time(t, data["v(clk)"], data["v(q)"], data["v(qb)"], ctx.vdd, start, stop, expected[j]))
        except ValueError as exc:
            raise ngspice.SimulationError(f"sampler at ref {ref[j]:.2f} V: {exc}") from exc
        refs.append(ref[j])
        edge = CLK_DELAY + j * PERIOD
        charges.append(input_charge(t, data["i(vclk)"], edge - EDGE, edge + PERIOD / 2))
        if ref[j] == ENERGY_REF:
            joules.append(measure.energy(t, -data["i(vdd_sampler)"], ctx.vdd, start, stop))
    if not joules:
        raise ngspice.SimulationError(f"no measured period at ref {ENERGY_REF} V for the energy")
    _, worst = worst_by_ref(times, refs)
    _, expected = hold_points(0.0)
    try:
        held = hold_errors(t, data["v(clk)"], data["v(q)"], ctx.vdd, hold_start(), expected)
    except ValueError as exc:
        raise ngspice.SimulationError(f"sampler hold periods: {exc}") from exc
    return worst, float(np.mean(charges)), float(np.mean(joules)), held


def history_search(ctx, name, deck, names, span, steps, figures, what):
    """Run one threshold-search deck and turn its tables into figures; a bad table fails the bench."""
    ctx.simulate(name, deck)
    try:
        thresholds = read_search_table(ctx.workdir / name / SEARCH_TABLE, names, span, steps)
        return figures(thresholds, ngspice.read_table(ctx.workdir / name / VALID_TABLE), ctx.vdd)
    except ValueError as exc:
        raise ngspice.SimulationError(f"{what}: {exc}") from exc


def run(ctx):
    """Report the sampler's figures; return the DAC line and the model's sampler parameters."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = ctx.simulate("vref", vref_deck(ctx))
    try:
        check_vref_log(log)
        volts, amps = read_vref_table(ctx.workdir / "vref" / VREF_TABLE)
    except ValueError as exc:
        raise ngspice.SimulationError(f"Vref sweep: {exc}") from exc
    for name, value in vref_figures(volts, amps).items():
        ctx.report(name, value)

    ctx.simulate("sampler", sampler_deck(ctx, volts[PIN_CODE]))
    worst, charge, decision, held = decision_times(ctx, ngspice.read_table(ctx.workdir / "sampler" / TABLE))
    for value in worst:
        ctx.report("sampler_tdec_ps", value * 1e12)
    ctx.report("sampler_tdec_max_ps", max(worst) * 1e12)
    ctx.report("sampler_clk_cap_ff", 1e15 * charge / ctx.vdd)
    ctx.report("sampler_hold_errors", held)
    ladder = -amps[ENERGY_CODE] * ctx.vdd * UI
    ctx.report("sampler_energy_fj", decision * 1e15)
    ctx.report("rx_energy_pj_per_bit", (decision + ladder) * 1e12)

    try:
        pin = pin_figures(ngspice.read_table(ctx.workdir / "sampler" / PIN_TABLE), volts[PIN_CODE], ctx.vdd)
    except ValueError as exc:
        raise ngspice.SimulationError(f"pin receiver: {exc}") from exc
    ctx.report("sampler_offset_even_mv", pin["offset_even_v"] * 1e3)
    ctx.report("sampler_offset_odd_mv", pin["offset_odd_v"] * 1e3)
    ctx.report("sampler_aperture_even_ps", pin["aperture_even_s"] * 1e12)
    ctx.report("sampler_aperture_odd_ps", pin["aperture_odd_s"] * 1e12)
    aperture = (pin["aperture_even_s"] + pin["aperture_odd_s"]) / 2
    ctx.report("sampler_aperture_ps", aperture * 1e12)

    ctx.simulate("noise", noise_deck(ctx, volts[PIN_CODE]))
    spectrum = ngspice.read_table(ctx.workdir / "noise" / NOISE_TABLE)
    ctx.report("sampler_window_ps", pin["window_s"] * 1e12)
    try:
        noise = noise_rms(spectrum["frequency"], spectrum["inoise_spectrum"], pin["window_s"])
    except (KeyError, ValueError) as exc:
        raise ngspice.SimulationError(f"sampler noise: {exc}") from exc
    ctx.report("sampler_noise_mv_rms", noise * 1e3)

    part = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    latch = latch_noise(ctx, volts[PIN_CODE])
    ctx.report("sampler_latch_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - part)
    # input pairs and latch in quadrature
    try:
        noise = rss([noise, latch])
    except ValueError as exc:
        raise ngspice.SimulationError(f"sampler noise: {exc}") from exc
    ctx.report("sampler_noise_total_mv_rms", noise * 1e3)

    part = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    found = history_search(ctx, "hysteresis", hysteresis_deck(ctx), [n for n, _, _ in hysteresis_names()],
                           SEARCH_RANGE, SEARCH_STEPS, hysteresis_figures, "sampler hysteresis")
    for _, value, _ in found:
        ctx.report("sampler_hysteresis_mv", value * 1e3)
    for _, _, seconds in found:
        ctx.report("sampler_valid_1mv_ps", seconds * 1e12)
    ctx.report("sampler_hysteresis_max_mv", max(abs(value) for _, value, _ in found) * 1e3)
    ctx.report("sampler_valid_1mv_max_ps", max(seconds for _, _, seconds in found) * 1e12)
    ctx.report("sampler_hysteresis_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - part)

    part = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    rail = history_search(ctx, "rail", rail_deck(ctx), [n for n, _, _ in rail_names()],
                          RAIL_SEARCH_RANGE, RAIL_SEARCH_STEPS, rail_figures, "sampler hysteresis after the rail")
    for _, value, _ in rail:
        ctx.report("sampler_hysteresis_rail_mv", value * 1e3)
    for _, _, seconds in rail:
        ctx.report("sampler_valid_1mv_rail_ps", seconds * 1e12)
    rail_worst = worst_hysteresis([value for _, value, _ in rail])
    ctx.report("sampler_hysteresis_rail_max_mv", abs(rail_worst) * 1e3)
    ctx.report("sampler_valid_1mv_rail_max_ps", max(seconds for _, _, seconds in rail) * 1e12)
    ctx.report("sampler_rail_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - part)

    part = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    codes = mismatch_codes(volts)
    offsets = mismatch_offsets(ctx, codes, volts)
    ctx.report("sampler_mm_samples", offsets.shape[1])
    for code, row in zip(codes, offsets):
        mean, sigma, differences = offset_spread(row)
        ctx.report(f"sampler_mm_code{code}_vref_v", volts[code])
        for value in row:
            ctx.report(f"sampler_mm_code{code}_offset_mv", value * 1e3)
        ctx.report(f"sampler_mm_code{code}_mean_mv", mean * 1e3)
        ctx.report(f"sampler_mm_code{code}_sigma_mv", sigma * 1e3)
        ctx.report(f"sampler_mm_code{code}_even_odd_sigma_mv", float(np.std(differences, ddof=1)) * 1e3)
    ctx.report("sampler_mm_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - part)
    ctx.report("sampler_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)

    even, odd = pin_offsets(offsets)
    return {
        "vref_v": volts,
        "offset_vref_v": volts[codes],
        "offset_even_v": even,
        "offset_odd_v": odd,
        "aperture_s": aperture,
        "noise_v_rms": noise,
        "hysteresis_vref_v": np.array(HYSTERESIS_REFS),
        "hysteresis_v": np.array([value for _, value, _ in rail]),
    }


def mismatch_codes(volts, targets=MISMATCH_VOLTS):
    """The DAC codes whose voltages in volts lie nearest each target, rising and all different."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < len(targets) or not np.all(np.isfinite(volts)):
        raise ValueError("the Vref table must be a 1-D array of finite voltages, one a code")
    codes = [int(np.argmin(np.abs(volts - target))) for target in targets]
    if any(np.diff(volts[codes]) <= 0):
        raise ValueError(f"codes {codes} nearest {targets} V do not rise in voltage")
    return codes


def pin_offsets(offsets, pins=PINS):
    """Each pin's even and odd offsets, (pins, points) each, from the draws at every point.

    offsets is (points, draws) with even and odd draws alternating, and pin p takes draw 2p as
    its even sampler and draw 2p + 1 as its odd one."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] < 2 * pins:
        raise ValueError(f"offsets must be (points, draws) with at least {2 * pins} draws")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is not finite")
    return offsets[:, 0:2 * pins:2].T.copy(), offsets[:, 1:2 * pins:2].T.copy()


def mismatch_offsets(ctx, codes, volts):
    """Offsets (V, from ref) of the mismatch samples at each code, (codes, draws), even and odd
    alternating along a row.

    signoff's header loads the corner's plain model sections. We write a copy beside the deck
    with their _mismatch twins and our own fixed seed, so every corner draws the same samples and
    the run does not depend on signoff's sample numbering. The same instances serve every code."""
    folder = ctx.workdir / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = mismatch_header(Path(ctx.header).read_text(), MISMATCH_SEED)
    except (OSError, ValueError) as exc:
        raise ngspice.SimulationError(f"sampler mismatch header: {exc}") from exc
    header_path = folder / "header_mismatch.spice"
    header_path.write_text(header)
    ctx.simulate("mismatch", mismatch_deck(ctx, header_path, codes, volts))
    names = mismatch_names()
    rows = []
    for code in codes:
        try:
            found = read_search_table(folder / mismatch_table(code), names, MISMATCH_RANGE, MISMATCH_STEPS,
                                      bounds=False)
        except ValueError as exc:
            raise ngspice.SimulationError(f"sampler mismatch at code {code}: {exc}") from exc
        rows.append([found[name] for name in names])
    return np.array(rows)
