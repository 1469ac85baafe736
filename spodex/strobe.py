"""Strobe receive path bench: duty, delay and skew of the sampler clocks.

Each code gets its own transient from a cold start, so the duty loop is seen
settling from the strobe's first edge. The figures come from the last periods,
after dcc has settled, and the delay is unwrapped with the first clock edge,
which follows the strobe's first edge."""

import numpy as np

from . import measure, ngspice

CODES = (0, 64, 127)
CODE_BITS = 7
PERIOD = 1e-9
START = 1e-9
# the window opens 30 ns after the strobe starts, the most dcc may take to settle
STOP = 37e-9
TMAX = 10e-12
WINDOW_PERIODS = 6
SETTLE_TOLERANCE_PCT = 0.5

# sampler clock input where no sampler cell is listed, as the sampler bench measured it at tt
SAMPLER_PIN_CAP = 17e-15
SAMPLERS_PER_PHASE = 9

LEVELS = ("dqs_dline", "dqs_path")


def code_sources(code, vdd):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} out of range")
    return "\n".join(
        f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0.0:g}" for bit in reversed(range(CODE_BITS))
    )


def sampler_loads(netlist_text, vdd):
    """Real rx_sampler instances where the netlist holds them, else the pin estimate."""
    if ".subckt rx_sampler " in netlist_text.lower():
        lines = [f"Vload_in load_in 0 {vdd / 2 + 0.02:g}", f"Vload_ref load_ref 0 {vdd / 2:g}"]
        for phase in ("e", "o"):
            for pin in range(SAMPLERS_PER_PHASE):
                lines.append(
                    f"xsampler_{phase}{pin} load_in load_ref clk_{phase} q_{phase}{pin} qb_{phase}{pin} "
                    f"vdd_load 0 rx_sampler"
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

    lo, hi = window
    steady = []
    for out_time in out_rises[(out_rises >= lo) & (out_rises < hi)]:
        before = in_rises[in_rises <= out_time]
        if before.size == 0 or out_time - before[-1] > 1.01 * period:
            raise ValueError(f"no input rise within a period before {out_time:.4g} s")
        steady.append(out_time - before[-1])
    if len(steady) < 2:
        raise ValueError("fewer than two output rises in the window")
    fine = float(np.mean(steady))
    return fine + period * round((coarse - fine) / period)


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


def figures(table, vdd, start=START, stop=STOP, period=PERIOD):
    table = {name.lower(): values for name, values in table.items()}
    t = table["time"]
    half = vdd / 2
    window = (stop - WINDOW_PERIODS * period, stop)
    in_rises = measure.crossings(t, table["vin"], 0.0, "rise")
    e_rises, e_falls = edges(t, table["v(clk_e)"], half)
    o_rises, o_falls = edges(t, table["v(clk_o)"], half)

    steady = t >= window[0]
    duty = measure.duty_cycle(t[steady], table["v(clk_e)"][steady], half).mean
    first_in = in_rises[in_rises >= start]
    if first_in.size == 0:
        raise ValueError("the strobe never starts")
    return {
        "duty_pct": duty,
        "strobe_delay_ps": 1e12 * strobe_delay(in_rises, e_rises, start, window, period),
        "clk_skew_ps": 1e12 * complement_skew(e_rises, e_falls, o_rises, o_falls, window),
        "dcc_settle_ns": 1e9 * settle_time(e_rises, e_falls, first_in[0], duty, SETTLE_TOLERANCE_PCT),
        "supply_ma": -1e3 * float(np.mean(table["i(vdd_path)"][steady])),
    }


def simulate_code(ctx, code, loads):
    """One cold-start transient of dqs_path at one code; its figures."""
    name = f"strobe_code{code}"
    table = f"{name}.txt"
    deck = ngspice.fill(
        ctx.template("strobe_path"),
        includes=ctx.includes(*LEVELS),
        vdd=f"{ctx.vdd:g}",
        start=f"{START:g}",
        stop=f"{STOP:g}",
        tmax=f"{TMAX:g}",
        codes=code_sources(code, ctx.vdd),
        loads=loads,
        table=table,
    )
    ctx.simulate(name, deck)
    data = ngspice.read_table(ctx.workdir / name / table)
    try:
        return figures(data, ctx.vdd)
    except ValueError as exc:
        raise ngspice.SimulationError(f"code {code}: {exc}") from exc


def lumped_loads(pin_cap=SAMPLER_PIN_CAP):
    cap = SAMPLERS_PER_PHASE * pin_cap
    return f"Cload_e clk_e 0 {cap:g}\nCload_o clk_o 0 {cap:g}"


def run(ctx):
    loads = sampler_loads(ctx.netlist.read_text(), ctx.vdd)
    worst_skew = None
    settle = []
    for code in CODES:
        result = simulate_code(ctx, code, loads)
        ctx.report("duty_pct", result["duty_pct"])
        ctx.report("strobe_delay_ps", result["strobe_delay_ps"])
        ctx.report("strobe_supply_ma", result["supply_ma"])
        settle.append(result["dcc_settle_ns"])
        if worst_skew is None or abs(result["clk_skew_ps"]) > abs(worst_skew):
            worst_skew = result["clk_skew_ps"]
    ctx.report("clk_skew_ps", abs(worst_skew))
    ctx.report("dcc_settle_ns", max(settle))
