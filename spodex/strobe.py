"""Strobe receive path bench: duty, delay and skew of the sampler clocks with dcc settled.

The bench settles dcc once from a cold start at the first code, then steps the code while the
strobe runs, with dcc held across each step, and reads each code once the loop runs again.
simulate_code is a cold start at one code, which the model and lane benches use for the path
delay at code 0."""

import math
import resource
import sys
from dataclasses import dataclass

import numpy as np

from . import measure, ngspice

CODES = (0, 64, 127)
CODE_BITS = 7
PERIOD = 1e-9
START = 1e-9
# the window opens 13 ns after the strobe starts; dcc's cold start takes up to 10 ns (ss)
STOP = 18e-9
# A cold start for the model and lane benches is read 4 ns later. On the extracted line at ss the
# duty undershoots to 49.89 % near 14 ns and creeps back by 0.26 % over the next 10 ns, so a window
# ending at 18 ns still moved 0.106 %.
COLD_STOP = 22e-9
TMAX = 10e-12
WARM_START = 0.2e-9
HOLD_EDGE_START = 50e-12
WINDOW_PERIODS = 4
SETTLE_TOLERANCE_PCT = 0.5

# sampler clock input where no sampler cell is listed, as the sampler bench measured it at tt
SAMPLER_PIN_CAP = 17e-15
SAMPLERS_PER_PHASE = 9

LEVELS = ("dqs_path",)


def code_sources(code, vdd):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} out of range")
    return "\n".join(
        f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0.0:g}" for bit in reversed(range(CODE_BITS))
    )


def sampler_loads(netlist_text, vdd):
    """Real rx_sampler instances where the netlist holds them, else the pin estimate.

    Nine samplers share each clock with one input, so one instance with m=9 loads it as nine do."""
    if ".subckt rx_sampler " in netlist_text.lower():
        lines = [f"Vload_in load_in 0 {vdd / 2 + 0.02:g}", f"Vload_ref load_ref 0 {vdd / 2:g}"]
        for phase in ("e", "o"):
            lines.append(
                f"xsampler_{phase} load_in load_ref clk_{phase} q_{phase} qb_{phase} vdd_load 0 rx_sampler "
                f"m={SAMPLERS_PER_PHASE}"
            )
        return "\n".join(lines)
    return lumped_loads()


def edges(t, v, level):
    return measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall")


def strobe_delay(in_rises, out_rises, start, window, period):
    """Input crossing to output rise, unwrapped by the first output rise after start.

    The steady delay is taken modulo one period over the window; the first
    output rise, caused by the first input crossing, picks the whole periods."""
    in_rises = np.asarray(in_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    first_in = in_rises[in_rises >= start]
    first_out = out_rises[out_rises >= start]
    if first_in.size == 0 or first_out.size == 0:
        raise ValueError("no input or output rise after the strobe starts")
    coarse = first_out[0] - first_in[0]
    return unwrap(fine_delay(in_rises, out_rises, window, period), coarse, period)


def complement_skew(e_rises, e_falls, o_rises, o_falls, window):
    """Worst time between a clk_e edge and the opposite clk_o edge nearest it, signed."""
    lo, hi = window
    worst = None
    for mine, theirs in ((e_rises, o_falls), (e_falls, o_rises)):
        mine = np.asarray(mine, dtype=float)
        theirs = np.asarray(theirs, dtype=float)
        mine = mine[(mine >= lo) & (mine < hi)]
        if mine.size == 0 or theirs.size == 0:
            raise ValueError("no clock edges in the window")
        for edge in mine:
            skew = edge - theirs[np.argmin(np.abs(theirs - edge))]
            if worst is None or abs(skew) > abs(worst):
                worst = skew
    return float(worst)


def period_duties(rises, falls):
    """(end of period, duty %) for every complete period, rise to rise."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    result = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falls in the period from {begin:.4g} s")
        result.append((end, 100.0 * (inside[0] - begin) / (end - begin)))
    if not result:
        raise ValueError("no complete period")
    return result


def settle_time(rises, falls, start, final, tolerance):
    """Time from start until every later period's duty stays within tolerance of final."""
    duties = period_duties(rises, falls)
    settled_at = start
    for end, duty in duties:
        if abs(duty - final) > tolerance:
            settled_at = end
    if settled_at >= duties[-1][0]:
        raise ValueError("duty never settles within the record")
    return settled_at - start


def figures(table, vdd, start=START, stop=STOP, period=PERIOD, settle=True):
    """Duty, delay, skew, supply and, where settle is set, dcc's settling time over the last periods."""
    table = {name.lower(): values for name, values in table.items()}
    t = table["time"]
    half = vdd / 2
    window = (stop - WINDOW_PERIODS * period, stop)
    in_rises = measure.crossings(t, table["vin"], 0.0, "rise")
    e_rises, e_falls = edges(t, table["v(clk_e)"], half)
    o_rises, o_falls = edges(t, table["v(clk_o)"], half)

    steady = t >= window[0]
    duty = measure.duty_cycle(t[steady], table["v(clk_e)"][steady], half).mean
    trend = duty_trend(e_rises, e_falls, window)
    if abs(trend) > SETTLED_PCT:
        raise ValueError(f"duty moves {trend:+.3f} % over the read window: dcc has not settled")
    first_in = in_rises[in_rises >= start]
    if first_in.size == 0:
        raise ValueError("the strobe never starts")
    result = {
        "duty_pct": duty,
        "strobe_delay_ps": 1e12 * strobe_delay(in_rises, e_rises, start, window, period),
        "clk_skew_ps": 1e12 * complement_skew(e_rises, e_falls, o_rises, o_falls, window),
        "supply_ma": -1e3 * float(np.mean(table["i(vdd_path)"][steady])),
    }
    if settle:
        result["dcc_settle_ns"] = 1e9 * settle_time(e_rises, e_falls, first_in[0], duty, SETTLE_TOLERANCE_PCT)
    return result


def cold_start(ctx, name, code, loads, stop, tmax, start=START, hold="Vhold hold 0 0", initial=""):
    """One transient of dqs_path at one code from a resting strobe; its table.

    hold and initial replace the grounded hold and the empty set of .ic lines of a cold start."""
    table = f"{name}.txt"
    deck = ngspice.fill(
        ctx.template("strobe_path"),
        includes=ctx.includes(*LEVELS),
        vdd=f"{ctx.vdd:g}",
        start=f"{start:g}",
        stop=f"{stop:g}",
        tmax=f"{tmax:g}",
        codes=code_sources(code, ctx.vdd),
        hold=hold,
        initial=initial,
        loads=loads,
        table=table,
    )
    ctx.simulate(name, deck)
    return ngspice.read_table(ctx.workdir / name / table)


def simulate_code(ctx, code, loads, stop=COLD_STOP, tmax=TMAX):
    """One cold-start transient of dqs_path at one code, read over the periods before stop."""
    data = cold_start(ctx, f"strobe_code{code}", code, loads, stop, tmax)
    try:
        return figures(data, ctx.vdd, stop=stop)
    except ValueError as exc:
        raise ngspice.SimulationError(f"code {code}: {exc}") from exc


# loop state

LOOP_NODES = ("xpath.trim", "xpath.xdcc.e1", "xpath.xdcc.ve", "xpath.xdcc.o1", "xpath.xdcc.vo")


def loop_state(table, vdd, nodes=LOOP_NODES):
    """Mean of every loop node over the last complete clk_e period of a run."""
    table = {name.lower(): values for name, values in table.items()}
    t = np.asarray(table["time"], dtype=float)
    rises = measure.crossings(t, table["v(clk_e)"], vdd / 2, "rise")
    if len(rises) < 2:
        raise ValueError("no complete clk_e period to read the loop state over")
    begin, end = rises[-2], rises[-1]
    span = (t >= begin) & (t <= end)
    if np.count_nonzero(span) < 2:
        raise ValueError(f"no samples in the last period from {begin:.4g} s")
    state = {}
    for node in nodes:
        column = f"v({node})"
        if column not in table:
            raise ValueError(f"the table has no {column}")
        values = np.asarray(table[column], dtype=float)[span]
        state[node] = float(np.trapezoid(values, t[span]) / (t[span][-1] - t[span][0]))
    return state


def initial_conditions(state, vdd, nodes=LOOP_NODES):
    """.ic line that sets every loop node; a missing node or a value off the rails fails."""
    values = []
    for node in nodes:
        if node not in state:
            raise ValueError(f"no loop state for {node}")
        value = state[node]
        if not math.isfinite(value) or not -0.1 <= value <= vdd + 0.1:
            raise ValueError(f"loop state {value!r} V at {node} is off the rails")
        values.append(f"v({node})={value:.6g}")
    return ".ic " + " ".join(values)


def held_start(release, vdd, edge=HOLD_EDGE_START):
    """dcc's hold behind 1 kohm, high from the operating point until release."""
    if release <= 0:
        raise ValueError(f"hold released at {release:.4g} s")
    return (f"Vhold hold_src 0 pwl(0 {vdd:g} {release:.6g} {vdd:g} {release + edge:.6g} 0)\n"
            "Rhold hold_src hold 1k")


def warm_start(ctx, code, loads, state, stop, tmax, release, start=WARM_START):
    """One transient of dqs_path at one code, dcc started from a stored loop state.

    Hold keeps trim at its stored value until the clocks run and the averaging nodes, which
    collapse to the rails while the strobe crosses the line, have followed them again."""
    data = cold_start(ctx, f"strobe_code{code}", code, loads, stop, tmax, start=start,
                      hold=held_start(release, ctx.vdd), initial=initial_conditions(state, ctx.vdd))
    try:
        return figures(data, ctx.vdd, start=start, stop=stop, settle=False)
    except ValueError as exc:
        raise ngspice.SimulationError(f"code {code} from the loop state: {exc}") from exc


def lumped_loads(pin_cap=SAMPLER_PIN_CAP):
    cap = SAMPLERS_PER_PHASE * pin_cap
    return f"Cload_e clk_e 0 {cap:g}\nCload_o clk_o 0 {cap:g}"



# stepped run: the strobe starts at once, and every code is read over the last periods of its hold
RUN_START = 0.2e-9
STROBE_EDGE = 80e-12
STROBE_HIGH = 420e-12
CODE_EDGE = 50e-12
HOLD_EDGE = 50e-12
# code steps land a quarter period after a strobe rise, with the strobe pad high
STEP_PHASE = 0.25
FIRST_HOLD = 16e-9
# hold rises as the read window closes, a quarter period before the step, and falls once the
# step's cut pulse has left the filters
HOLD_LEAD = 0.25e-9
STEP_PASS = 1.5e-9
# After release the loop overshoots by about twice the error that hold froze in (trim 20 to 45 mV
# under its running mean). The step from 64 to 127, which switches in every fine cap, leaves the
# largest error: at ss the duty swings out to 54.4 % and still rings by 0.3 % 10 ns after release,
# so the loop gets 16 ns.
RESETTLE = 16e-9
# The step from 0 to 64 needs less. At ss its duty came within 0.002 % of the 16 ns read and its
# trend under 0.004 % 11 ns after release, and at tt and ff 8 ns after it.
CODE_RESETTLE = (11e-9, RESETTLE)
# one strobe pulse is left out this long after a step, so the whole periods of the delay show;
# hold stays up until it has crossed the slowest path and the filters
MARKER_AFTER = 0.5e-9
MARKER_PASS = 4e-9
STEP_TMAX = 20e-12
SETTLED_PCT = 0.1
RECOVER_TOLERANCE = 0.01

DR10_STEPS = ((31, 32), (63, 64), (127, 0))
# code 31 at ss undershoots to 49.3 % and still moves 0.35 % over a window that ends at 16 ns
DR10_FIRST_HOLD = 24e-9
DR10_CODES = (31, 32, 63, 64, 127, 0)
# the logic raises hold one word clock before a code change and drops it four word clocks after
LOGIC_HOLD_LEAD = 8e-9
LOGIC_HOLD_LAG = 32e-9


@dataclass(frozen=True)
class Hold:
    """One code from begin (its step) to end (the end of its read window).

    hold is high from begin - lead until release; marker is the strobe rise left out."""

    code: int
    begin: float
    end: float
    release: float | None = None
    marker: float | None = None
    lead: float = HOLD_LEAD


def step_point(time, start=RUN_START, period=PERIOD):
    """The first STEP_PHASE point of a strobe period at or after time."""
    return start + period * (math.ceil((time - start) / period - STEP_PHASE - 1e-9) + STEP_PHASE)


def strobe_rise_after(time, start=RUN_START, period=PERIOD):
    return start + period * math.ceil((time - start) / period - 1e-9)


def schedule(codes, first_hold=FIRST_HOLD, markers=False, timing=None, start=RUN_START, period=PERIOD,
             resettle=None):
    """Holds for codes in turn, the first one a cold start; every read window ends at a strobe rise.

    timing gives each step's (lead, lag): hold rises lead before the step and falls lag after it, or
    where lag is None once the step (and a marker, where markers is set) has passed, in either case
    after a whole number of periods. The loop then resettles for RESETTLE, or for resettle's time
    for that step, and the code is read."""
    steps = len(codes) - 1
    timing = [(HOLD_LEAD, None)] * steps if timing is None else list(timing)
    if len(timing) != steps:
        raise ValueError(f"{len(timing)} step timings for {steps} steps")
    resettle = [RESETTLE] * steps if resettle is None else list(resettle)
    if len(resettle) != steps:
        raise ValueError(f"{len(resettle)} resettle times for {steps} steps")
    holds = [Hold(codes[0], 0.0, strobe_rise_after(start + first_hold, start, period))]
    for code, (lead, lag), wait in zip(codes[1:], timing, resettle):
        begin = step_point(holds[-1].end + lead, start, period)
        marker = strobe_rise_after(begin + MARKER_AFTER, start, period) if markers else None
        if lag is not None:
            earliest = begin + lag
        elif marker is not None:
            earliest = marker + period + MARKER_PASS
        else:
            earliest = begin + STEP_PASS
        # whole periods of hold, as the logic's word clock gives, so trim resumes at the
        # ripple phase where it stopped
        rise = begin - lead
        release = rise + period * math.ceil((earliest - rise) / period - 1e-9)
        end = strobe_rise_after(release + wait + WINDOW_PERIODS * period, start, period)
        holds.append(Hold(code, begin, end, release, marker, lead))
    return holds


def pwl_points(events, high, low, edge=CODE_EDGE, per_line=6):
    """PWL continuation lines for a signal that starts at the level before its first event."""
    level = {1: high, 0: low}
    value = level[1 - events[0][1]] if events else low
    points = [(0.0, value)]
    for time, state in events:
        if time <= points[-1][0]:
            raise ValueError(f"event at {time:.4g} s overlaps the edge before it")
        points += [(time, value), (time + edge, level[state])]
        value = level[state]
    pairs = [f"{t:.6g} {v:.6g}" for t, v in points]
    return "\n".join("+ " + " ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line))


def stepped_code_sources(holds, vdd, edge=CODE_EDGE):
    """One source behind 1 kohm for every code bit, stepping at each hold's begin."""
    for hold in holds:
        if not 0 <= hold.code < 2 ** CODE_BITS:
            raise ValueError(f"code {hold.code} out of range")
    lines = []
    for bit in reversed(range(CODE_BITS)):
        events = []
        state = holds[0].code >> bit & 1
        for hold in holds[1:]:
            new = hold.code >> bit & 1
            if new != state:
                events.append((hold.begin, new))
                state = new
        if events:
            lines.append(f"Vcode{bit} code{bit}_src 0 pwl(\n{pwl_points(events, vdd, 0.0, edge=edge)}\n+ )")
        else:
            lines.append(f"Vcode{bit} code{bit}_src 0 {vdd if state else 0.0:g}")
        lines.append(f"Rcode{bit} code{bit}_src code{bit} 1k")
    return "\n".join(lines)


def hold_source(holds, vdd, edge=HOLD_EDGE):
    """dcc's hold behind 1 kohm: high from each step's lead until its release."""
    events = []
    for hold in holds[1:]:
        if hold.release is None or hold.release <= hold.begin:
            raise ValueError(f"hold for code {hold.code} is released before its step")
        events += [(hold.begin - hold.lead, 1), (hold.release, 0)]
    if events:
        line = f"Vhold hold_src 0 pwl(\n{pwl_points(events, vdd, 0.0, edge=edge)}\n+ )"
    else:
        line = "Vhold hold_src 0 0"
    return line + "\nRhold hold_src hold 1k"


def strobe_sources(stop, vdd, missing=(), start=RUN_START, period=PERIOD):
    """PWL pads t and c, rail to rail from start, with the pulses that rise at the missing times left out."""
    missing = sorted(missing)
    count = math.ceil((stop - start) / period)
    left_out = set()
    for time in missing:
        index = round((time - start) / period)
        if index < 0 or index >= count or abs(start + index * period - time) > 1e-13:
            raise ValueError(f"no strobe rise at {time:.4g} s to leave out")
        left_out.add(index)
    points = {"t": [(0.0, 0.0)], "c": [(0.0, vdd)]}
    for index in range(count):
        if index in left_out:
            continue
        rise = start + index * period
        for pad, low, high in (("t", 0.0, vdd), ("c", vdd, 0.0)):
            points[pad] += [(rise, low), (rise + STROBE_EDGE, high),
                            (rise + STROBE_EDGE + STROBE_HIGH, high), (rise + 2 * STROBE_EDGE + STROBE_HIGH, low)]
    lines = []
    for pad in ("t", "c"):
        pairs = [f"{t:.6g} {v:.6g}" for t, v in points[pad]]
        body = "\n".join("+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
        lines.append(f"Vstrobe_{pad} {pad}src 0 pwl(\n{body}\n+ )")
    return "\n".join(lines)


def marker_delay(in_rises, out_rises, marker, release, period=PERIOD):
    """Delay, whole periods included, from the strobe rise after the marker to the clk_e rise that ends its gap.

    The marker shows at clk_e as the last period longer than 1.5 periods that starts before release.
    The code step just before it can swallow the pulse ahead of that gap and lengthen it at its
    start, so the delay is read at the gap's end."""
    in_rises = np.asarray(in_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    before = in_rises[(in_rises < marker - period / 2)]
    after = in_rises[in_rises > marker - period / 2]
    if before.size == 0 or after.size == 0 or after[0] - before[-1] < 1.5 * period:
        raise ValueError(f"the strobe has no gap at {marker:.4g} s")
    starts = np.flatnonzero((out_rises[1:] > after[0]) & (out_rises[:-1] < release)
                            & (np.diff(out_rises) > 1.5 * period))
    if starts.size == 0:
        raise ValueError(f"the gap at {marker:.4g} s never reaches clk_e before hold falls")
    return float(out_rises[starts[-1] + 1] - after[0])


def first_edge_delay(table, vdd, start):
    """First clk_e rise after the strobe's first rise, both after start."""
    table = {name.lower(): values for name, values in table.items()}
    t = table["time"]
    in_rises = measure.crossings(t, table["vin"], 0.0, "rise")
    out_rises = measure.crossings(t, table["v(clk_e)"], vdd / 2, "rise")
    first_in = in_rises[in_rises >= start]
    if first_in.size == 0:
        raise ValueError("the strobe never starts")
    first_out = out_rises[out_rises >= first_in[0]]
    if first_out.size == 0:
        raise ValueError("clk_e never rises after the strobe starts")
    return float(first_out[0] - first_in[0])


def fine_delay(in_rises, out_rises, window, period=PERIOD):
    """Mean time from each output rise in the window back to the input rise before it."""
    in_rises = np.asarray(in_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    lo, hi = window
    steady = []
    for out_time in out_rises[(out_rises >= lo) & (out_rises < hi)]:
        before = in_rises[in_rises <= out_time]
        if before.size == 0 or out_time - before[-1] > 1.01 * period:
            raise ValueError(f"no input rise within a period before {out_time:.4g} s")
        steady.append(out_time - before[-1])
    if len(steady) < 2:
        raise ValueError("fewer than two output rises in the window")
    return float(np.mean(steady))


def unwrap(fine, coarse, period=PERIOD):
    """The delay within a period (fine) plus the whole periods that coarse shows."""
    return fine + period * round((coarse - fine) / period)


def trim_drift(t, trim, rises, window):
    """Change of trim's mean from the first period in the window to the last."""
    t = np.asarray(t, dtype=float)
    trim = np.asarray(trim, dtype=float)
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    if inside.size < 3:
        raise ValueError("fewer than two periods in the window")

    def mean(begin, end):
        span = (t >= begin) & (t <= end)
        if np.count_nonzero(span) < 2:
            raise ValueError(f"no trim samples from {begin:.4g} s")
        return float(np.trapezoid(trim[span], t[span]) / (t[span][-1] - t[span][0]))

    return mean(inside[-2], inside[-1]) - mean(inside[0], inside[1])


def duty_trend(rises, falls, window):
    """Least-squares change of the period duty (%) across the window."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    if inside.size < 4:
        raise ValueError("fewer than three periods in the window")
    ends, duties = zip(*period_duties(inside, falls))
    slope = np.polyfit(ends, duties, 1)[0]
    return float(slope * (ends[-1] - ends[0]))


def hold_figures(table, vdd, hold, coarse=None, period=PERIOD):
    """Duty, skew, trim drift and supply over the read window at the end of one hold.

    The delay is given where coarse, a delay good to half a period, is."""
    table = {name.lower(): values for name, values in table.items()}
    t = table["time"]
    half = vdd / 2
    window = (hold.end - WINDOW_PERIODS * period, hold.end)
    in_rises = measure.crossings(t, table["vin"], 0.0, "rise")
    e_rises, e_falls = edges(t, table["v(clk_e)"], half)
    o_rises, o_falls = edges(t, table["v(clk_o)"], half)

    steady = (t >= window[0]) & (t <= window[1])
    duty = measure.duty_cycle(t[steady], table["v(clk_e)"][steady], half).mean
    trend = duty_trend(e_rises, e_falls, window)
    if abs(trend) > SETTLED_PCT:
        raise ValueError(f"duty moves {trend:+.3f} % over the read window at code {hold.code}: dcc has not settled")

    result = {
        "duty_pct": duty,
        "duty_trend_pct": trend,
        "clk_skew_ps": 1e12 * complement_skew(e_rises, e_falls, o_rises, o_falls, window),
        "trim_drift_mv": 1e3 * trim_drift(t, table["v(xpath.trim)"], e_rises, window),
        "supply_ma": -1e3 * float(np.mean(table["i(vdd_path)"][steady])),
    }
    if coarse is not None:
        result["strobe_delay_ps"] = 1e12 * unwrap(fine_delay(in_rises, e_rises, window, period), coarse, period)
    return result


def cold_settle(table, vdd, hold, duty, start=RUN_START):
    """Time from the strobe's first edge until the first code's duty stays within tolerance."""
    table = {name.lower(): values for name, values in table.items()}
    t = table["time"]
    in_rises = measure.crossings(t, table["vin"], 0.0, "rise")
    e_rises, e_falls = edges(t, table["v(clk_e)"], vdd / 2)
    first_in = in_rises[in_rises >= start]
    if first_in.size == 0:
        raise ValueError("the strobe never starts")
    inside = e_rises[e_rises <= hold.end]
    return settle_time(inside, e_falls, first_in[0], duty, SETTLE_TOLERANCE_PCT)


def simulate_steps(ctx, name, holds, loads, tmax=STEP_TMAX):
    """One transient of dqs_path through the holds; its table."""
    stop = holds[-1].end
    table = f"{name}.txt"
    deck = ngspice.fill(
        ctx.template("strobe_steps"),
        includes=ctx.includes(*LEVELS),
        vdd=f"{ctx.vdd:g}",
        strobe=strobe_sources(stop, ctx.vdd, [hold.marker for hold in holds if hold.marker is not None]),
        codes=stepped_code_sources(holds, ctx.vdd),
        hold=hold_source(holds, ctx.vdd),
        loads=loads,
        stop=f"{stop:g}",
        tmax=f"{tmax:g}",
        table=table,
    )
    ctx.simulate(name, deck)
    return ngspice.read_table(ctx.workdir / name / table)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def mismatch_sample(header_text):
    """True where the corner header loads the kit's mismatch sections."""
    return any(line.lower().startswith(".lib") and line.lower().endswith("_mismatch")
               for line in (raw.strip() for raw in header_text.splitlines()))


def stepped_figures(data, vdd, holds):
    """Figures of every hold, the delay where the cold start or a marker gives its whole periods."""
    table = {name.lower(): values for name, values in data.items()}
    in_rises = measure.crossings(table["time"], table["vin"], 0.0, "rise")
    e_rises = measure.crossings(table["time"], table["v(clk_e)"], vdd / 2, "rise")
    coarse = [first_edge_delay(data, vdd, RUN_START)]
    for hold in holds[1:]:
        coarse.append(None if hold.marker is None else marker_delay(in_rises, e_rises, hold.marker, hold.release))
    results = [hold_figures(data, vdd, hold, guess) for hold, guess in zip(holds, coarse)]
    settle = cold_settle(data, vdd, holds[0], results[0]["duty_pct"])
    return results, settle


# A mismatch sample starts cold at the longest path, which settles last, and reads it over the
# four periods ending 21 ns after the strobe starts. Code 0 then starts from code 127's loop state.
# Under mismatch trim still sits up to 0.22 V apart at the two codes (tt sample 11), so the second
# run must resettle too, but its path fills in 0.8 ns and it passes the settling test 16 ns in.
SAMPLE_START = WARM_START
SAMPLE_COLD = (CODES[-1], 21.2e-9)
SAMPLE_WARM = (CODES[0], 16e-9)
SAMPLE_RELEASE = 2.2e-9
# A 20 ps step limit moved the duty of tt sample 11 at code 127 by 0.022 % against 10 ps (50.462
# against 50.484 %) and its delay by 6 ps, and cut its run by a fifth. The samples judge duty.
SAMPLE_TMAX = 20e-12


def run_sample(ctx):
    """Duty, delay, skew and supply of a mismatch sample, a cold start and a start from its loop state.

    The samplers load the clocks as their pin capacitance here. Their own mismatch does not reach
    the clock, and dcc senses the loaded clocks, so on tt sample 11 at code 127 the duty read
    50.420 % against 50.462 % with the 18 instances, both at the 20 ps step limit, for a fifth
    less time."""
    before = cpu_seconds()
    loads = lumped_loads()
    (cold_code, cold_stop), (warm_code, warm_stop) = SAMPLE_COLD, SAMPLE_WARM
    data = cold_start(ctx, f"strobe_code{cold_code}", cold_code, loads, cold_stop, SAMPLE_TMAX, start=SAMPLE_START)
    try:
        cold = figures(data, ctx.vdd, start=SAMPLE_START, stop=cold_stop)
        state = loop_state(data, ctx.vdd)
    except ValueError as exc:
        raise ngspice.SimulationError(f"code {cold_code}: {exc}") from exc
    warm = warm_start(ctx, warm_code, loads, state, warm_stop, SAMPLE_TMAX, SAMPLE_RELEASE, SAMPLE_START)

    results = sorted([(cold_code, cold), (warm_code, warm)], key=lambda item: item[0])
    for name in ("duty_pct", "strobe_delay_ps", "strobe_supply_ma"):
        for _, result in results:
            ctx.report(name, result["supply_ma" if name == "strobe_supply_ma" else name])
    ctx.report("clk_skew_ps", abs(max((result["clk_skew_ps"] for _, result in results), key=abs)))
    # settling means something only from the cold start
    ctx.report("dcc_settle_ns", cold["dcc_settle_ns"])
    ctx.report("cpu_s", cpu_seconds() - before)


def run(ctx):
    """Duty, delay, skew and trim drift at every code, dcc settled, in one transient."""
    if mismatch_sample(ctx.header.read_text()):
        run_sample(ctx)
        return
    loads = sampler_loads(ctx.netlist.read_text(), ctx.vdd)
    before = cpu_seconds()
    holds = schedule(CODES, markers=True, resettle=CODE_RESETTLE)
    data = simulate_steps(ctx, "strobe_steps", holds, loads)
    try:
        results, settle = stepped_figures(data, ctx.vdd, holds)
    except ValueError as exc:
        raise ngspice.SimulationError(f"strobe bench: {exc}") from exc

    for result in results:
        ctx.report("duty_pct", result["duty_pct"])
    for result in results:
        if "strobe_delay_ps" in result:
            ctx.report("strobe_delay_ps", result["strobe_delay_ps"])
    for result in results:
        ctx.report("dcc_trim_drift_mv", result["trim_drift_mv"])
    for result in results:
        ctx.report("strobe_supply_ma", result["supply_ma"])
    worst = max((result["clk_skew_ps"] for result in results), key=abs)
    ctx.report("clk_skew_ps", abs(worst))
    ctx.report("dcc_settle_ns", 1e9 * settle)
    ctx.report("cpu_s", cpu_seconds() - before)


# code changes while the strobe runs (DR10)

def pulses(rises, falls):
    """(start, width, level) of every pulse between neighbouring crossings, level 1 for high."""
    crossings = sorted([(float(x), 1) for x in rises] + [(float(x), 0) for x in falls])
    result = []
    for (time, level), (after, next_level) in zip(crossings, crossings[1:]):
        if level == next_level:
            raise ValueError(f"two {'rises' if level else 'falls'} in a row at {time:.4g} s")
        result.append((time, after - time, level))
    return result


def narrowest_pulse(rises, falls, window):
    """Width and level of the narrowest pulse that starts within the window."""
    inside = [pulse for pulse in pulses(rises, falls) if window[0] <= pulse[0] < window[1]]
    if not inside:
        raise ValueError("no pulse in the window")
    start, width, level = min(inside, key=lambda pulse: pulse[1])
    return width, level


def longest_period(rises, window):
    """Longest time between neighbouring rises that start within the window; a swallowed pulse shows here."""
    rises = np.asarray(rises, dtype=float)
    starts = np.flatnonzero((rises[:-1] >= window[0]) & (rises[:-1] < window[1]))
    if starts.size == 0:
        raise ValueError("no period in the window")
    return float(np.max(rises[starts + 1] - rises[starts]))


def settled_clock(rises, falls, window):
    """Mean duty (%) and period over the complete periods in the window."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    if inside.size < 3:
        raise ValueError("fewer than two periods in the window")
    duties = [duty for _, duty in period_duties(inside, falls)]
    return float(np.mean(duties)), float(np.mean(np.diff(inside)))


def periods_to_recover(rises, falls, step, until, duty, period, tolerance=RECOVER_TOLERANCE):
    """Strobe periods after step until every later period up to until is within tolerance of duty and period.

    Periods count rise to rise from the first one that ends after step; zero means no period moved."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises <= until]
    later = np.flatnonzero(rises > step)
    if later.size < 2:
        raise ValueError(f"no complete period after {step:.4g} s")
    if later[0] > 0:
        rises = rises[later[0] - 1:]
    else:
        rises = rises[later[0]:]
    recovered = 0
    periods = period_duties(rises, falls)
    for index, (end, value) in enumerate(periods):
        length = end - rises[index]
        if abs(value - duty) > tolerance * duty or abs(length - period) > tolerance * period:
            recovered = index + 1
    if recovered == len(periods):
        raise ValueError(f"the clock never recovers after the step at {step:.4g} s")
    return recovered


def dr10_schedule():
    """The DR10 steps with hold as the logic drives it; the steps between them as the bench's own."""
    timing = []
    for old, new in zip(DR10_CODES, DR10_CODES[1:]):
        logic = (old, new) in DR10_STEPS
        timing.append((LOGIC_HOLD_LEAD, LOGIC_HOLD_LAG) if logic else (HOLD_LEAD, None))
    return schedule(DR10_CODES, DR10_FIRST_HOLD, timing=timing)


def dr10(ctx):
    """Code steps across the delay line's group boundaries while the strobe runs, dcc held across each."""
    before = cpu_seconds()
    holds = dr10_schedule()
    data = simulate_steps(ctx, "strobe_dr10", holds, sampler_loads(ctx.netlist.read_text(), ctx.vdd))
    table = {name.lower(): values for name, values in data.items()}
    e_rises, e_falls = edges(table["time"], table["v(clk_e)"], ctx.vdd / 2)
    figures = []
    try:
        for old, new in zip(holds, holds[1:]):
            if (old.code, new.code) not in DR10_STEPS:
                continue
            window = (new.end - WINDOW_PERIODS * PERIOD, new.end)

            # both codes settled, so the count holds the step's own disturbance alone
            hold_figures(data, ctx.vdd, old)
            settled = hold_figures(data, ctx.vdd, new)
            duty, period = settled_clock(e_rises, e_falls, window)
            width, level = narrowest_pulse(e_rises, e_falls, (new.begin, window[0]))
            longest = longest_period(e_rises, (new.begin, window[0]))
            count = periods_to_recover(e_rises, e_falls, new.begin, new.end, duty, period)
            release = periods_to_recover(e_rises, e_falls, new.release, new.end, duty, period)
            figures.append((old.code, new.code, width, level, longest, count, release, settled))
    except ValueError as exc:
        raise ngspice.SimulationError(f"code steps: {exc}") from exc

    for old, new, width, level, longest, count, release, settled in figures:
        print(f"code {old} to {new}: narrowest {'high' if level else 'low'} pulse", flush=True)
        ctx.report("dr10_narrowest_pulse_ps", 1e12 * width)
        ctx.report("dr10_longest_period_ps", 1e12 * longest)
        ctx.report("dr10_recover_periods", count)
        ctx.report("dr10_release_periods", release)
        ctx.report("dr10_duty_pct", settled["duty_pct"])
        ctx.report("dr10_trim_drift_mv", settled["trim_drift_mv"])
    ctx.report("cpu_s", cpu_seconds() - before)


def main(argv=None):
    from .bench import Context

    argv = sys.argv[1:] if argv is None else argv
    if argv != ["dr10"]:
        raise SystemExit("usage: python3 -m spodex.strobe dr10")
    dr10(Context.from_env())
    return 0


if __name__ == "__main__":
    sys.exit(main())
