"""Sampler bench: decision time against Vref, and the Vref DAC at every code.

A transient runs rx_sampler alone with ref stepped through REFS behind a bench
resistor and its input 20 mV above and below ref on alternate strobe periods,
so every measured decision flips both outputs. Operating points then step
rx_vref through its 64 codes. The receiver's energy per bit is one sampler
decision at mid-range plus the ladder's share of a UI."""

import re

import numpy as np

from . import measure, ngspice

REFS = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90)
OVERDRIVE = 0.02
PERIOD = 1e-9
UI = PERIOD / 2
EDGE = 40e-12
CLK_DELAY = 0.5e-9
PERIODS_PER_REF = 3
LOAD = "5f"
STEP = "2p"
ENERGY_REF = 0.60

# the first period after a ref step lets ref settle behind its 100 ohm and 2 pF
MEASURED = (1, 2)

CODES = 64
ENERGY_CODE = 32

TABLE = "sampler.txt"
CODE_LINE = re.compile(r"^vref_code\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FAILED_OP = re.compile(r"aborted|no convergence|iteration limit", re.I)

VREF_DECK = """\
rx_vref at every code
@INCLUDES@
Vdd_vref vdd_vref 0 @VDD@
@CODE_SOURCES@
xvref code5 code4 code3 code2 code1 code0 vref vdd_vref 0 rx_vref
.control
set num_threads=1
let code = 0
while code < @CODES@
@ALTERS@
  op
  echo "vref_code $&code $&v(vref) $&i(vdd_vref)"
  let code = code + 1
end
.endc
.end
"""


def stop_time():
    return len(REFS) * PERIODS_PER_REF * PERIOD + PERIOD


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


def decision_time(t, clk, q, qb, vdd, start, stop, expected):
    """Seconds from the clock's rising mid-swing crossing in [start, stop) until
    both q and qb have crossed mid-swing toward the expected decision.

    The previous decision must be the opposite one, so that both outputs move.
    A clock edge missing or doubled, an output that does not cross within the
    period, or outputs that end in the wrong state raise ValueError."""
    half = vdd / 2
    edges = measure.crossings(t, clk, half, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) != 1:
        raise ValueError(f"{len(edges)} rising clock edges between {start:.4g} and {stop:.4g} s, one expected")
    tc = float(edges[0])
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


def vref_codes(log, codes=CODES):
    """Vref and supply current at each code from the deck's 'vref_code' lines.

    Every code must appear exactly once, and every value must parse."""
    found = {}
    for line in log.splitlines():
        if FAILED_OP.search(line):
            raise ValueError(f"an operating point failed: {line.strip()!r}")
        if not line.startswith("vref_code"):
            continue
        match = CODE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        try:
            code, volts, amps = (float(x) for x in match.groups())
        except ValueError as exc:
            raise ValueError(f"unparsed line: {line!r}") from exc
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


def sampler_deck(ctx):
    ref, data, _ = sampler_levels()
    return ngspice.fill(
        ctx.template("sampler_time"),
        includes=ctx.includes(),
        vdd=f"{ctx.vdd:g}",
        ref_pwl=pwl(steps(ref, PERIOD, EDGE)),
        in_pwl=pwl(steps(data, PERIOD, EDGE)),
        clk_delay=f"{CLK_DELAY:g}",
        edge=f"{EDGE:g}",
        clk_high=f"{PERIOD / 2 - EDGE:g}",
        period=f"{PERIOD:g}",
        load=LOAD,
        step=STEP,
        stop=f"{stop_time():g}",
        table=TABLE,
    )


def vref_deck(ctx):
    bits = range(5, -1, -1)
    return ngspice.fill(
        VREF_DECK,
        includes=ctx.includes(),
        vdd=f"{ctx.vdd:g}",
        code_sources="\n".join(f"Vcode{bit} code{bit} 0 0" for bit in bits),
        codes=CODES,
        alters="\n".join(f"  alter Vcode{bit} dc = {ctx.vdd:g} * (floor(code / {2 ** bit}) % 2)" for bit in bits),
    )


def run(ctx):
    log = ctx.simulate("vref", vref_deck(ctx))
    volts, amps = vref_codes(log)
    for name, value in vref_figures(volts, amps).items():
        ctx.report(name, value)

    ctx.simulate("sampler", sampler_deck(ctx))
    data = ngspice.read_table(ctx.workdir / "sampler" / TABLE)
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
    _, worst = worst_by_ref(times, refs)
    for value in worst:
        ctx.report("sampler_tdec_ps", value * 1e12)
    ctx.report("sampler_tdec_max_ps", max(worst) * 1e12)
    ctx.report("sampler_clk_cap_ff", 1e15 * float(np.mean(charges)) / ctx.vdd)

    if not joules:
        raise ngspice.SimulationError(f"no measured period at ref {ENERGY_REF} V for the energy")
    decision = float(np.mean(joules))
    ladder = -amps[ENERGY_CODE] * ctx.vdd * UI
    ctx.report("sampler_energy_fj", decision * 1e15)
    ctx.report("rx_energy_pj_per_bit", (decision + ladder) * 1e12)
