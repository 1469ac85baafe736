"""Strobe delay line: delay against code at the sampler clocks, each code held in turn in one transient."""

import resource

import numpy as np

from . import measure, ngspice, strobe

CODES = 128
FINE_CODES = 4
TAPS = CODES // FINE_CODES
PERIOD = 1e-9
START = 5e-9
CODE_EDGE = 50e-12
CODE_BITS = 7

# Each code is read in the last strobe period of its hold. At the sampler clock the first edge
# after a fine-code change is off by up to 7 ps at ss, and the second one reads within 1 ps of a
# code held 5 ns. The first edge came up to 1.32 ns after the change, so the last period of a
# 2.5-period hold starts past it.
# A change of tap-mux group leaves the sampler clock dead for two periods at ss, so it and
# the code after it are held four.
FINE_HOLD = 2.5e-9
TAP_HOLD = 3e-9
GROUP_HOLD = 4e-9
SHORT_TAP_HOLD = 2.5e-9
GROUP_CODES = 16
TMAX = 20e-12

# the tap whose fine steps stand for every tap's in the short table
FINE_TAP = TAPS // 2

# Bias, receiver and line on their own supplies. The converter's trim sits at mid-rail
# behind the dcc's output resistance, and clk_drv drives the byte's samplers.
LINE_DUT = f"""\
Vdd_bias vdd_bias 0 @VDD@
Vdd_rx vdd_rx 0 @VDD@
Vdd_line vdd_line 0 @VDD@
Vdd_load vdd_load 0 @VDD@
Vtrim trim_src 0 {{@VDD@ / 2}}
Rtrim trim_src trim 20k
xbias en ibias vdd_bias 0 cml_bias
xrx t c rxp rxn ibias vdd_rx 0 dqs_rx
xdline rxp rxn code6 code5 code4 code3 code2 code1 code0 trim outp outn d2s ibias vdd_line 0 dline_d2s
xdrv d2s clk_e clk_o vdd_load 0 clk_drv
{strobe.lumped_loads()}"""

# The even samplers take clk_e's rising edge, one strobe rise later, and the odd ones clk_o's,
# one strobe fall later. Each is a CMOS node read at mid-rail.
CLOCKS = {"clk_e": "rise", "clk_o": "fall"}

LINE_SUPPLIES = {
    "dline_supply_ma": "vdd_line",
    "dline_bias_supply_ma": "vdd_bias",
    "dline_rx_supply_ma": "vdd_rx",
}


def hold_for(old, new, fine_hold=FINE_HOLD, tap_hold=TAP_HOLD, group_hold=GROUP_HOLD):
    """Hold of a code reached from old, by the highest part of the code that changes."""
    if old // GROUP_CODES != new // GROUP_CODES:
        return group_hold
    if old // FINE_CODES != new // FINE_CODES:
        return tap_hold
    return fine_hold


def window_ends(sequence, start=START, fine_hold=FINE_HOLD, tap_hold=TAP_HOLD, group_hold=GROUP_HOLD):
    """End of each code's hold; the first code runs from time 0 to start."""
    sequence = [int(code) for code in sequence]
    if not sequence or min(sequence) < 0 or max(sequence) >= CODES:
        raise ValueError(f"codes must lie in 0..{CODES - 1}")
    ends = [start]
    after_group = False
    for old, new in zip(sequence[:-1], sequence[1:]):
        hold = hold_for(old, new, fine_hold, tap_hold, group_hold)
        if after_group:
            hold = max(hold, group_hold)
        ends.append(ends[-1] + hold)
        after_group = old // GROUP_CODES != new // GROUP_CODES
    return ends


def code_waveforms(vdd, sequence, ends, edge=CODE_EDGE):
    """PWL sources for code6..code0 stepping through sequence, each code starting where the last one's hold ends."""
    sequence = [int(code) for code in sequence]
    if not sequence or min(sequence) < 0 or max(sequence) >= CODES:
        raise ValueError(f"codes must lie in 0..{CODES - 1}")
    if len(ends) != len(sequence) or np.any(np.diff(ends) <= edge):
        raise ValueError("need one end time a code, each later than the last by more than a code edge")
    lines = []
    for bit in reversed(range(CODE_BITS)):
        points = [(0.0, vdd * (sequence[0] >> bit & 1))]
        for index in range(1, len(sequence)):
            old, new = sequence[index - 1] >> bit & 1, sequence[index] >> bit & 1
            if old != new:
                at = ends[index - 1]
                points += [(at, vdd * old), (at + edge, vdd * new)]
        pwl = " ".join(f"{t * 1e9:.4f}n {v:.4g}" for t, v in points)
        lines.append(f"Vcode{bit} code{bit} 0 pwl({pwl})")
    return "\n".join(lines)


def short_sequence(fine_tap=FINE_TAP):
    """Every tap at fine code 0, then the other fine codes of one tap."""
    return [FINE_CODES * tap for tap in range(TAPS)] + [FINE_CODES * fine_tap + f for f in range(1, FINE_CODES)]


def short_table(raw, period, fine_tap=FINE_TAP):
    """128 delays from a short sweep's raw delays (modulo one period, in short_sequence's order).

    Each code's delay is its tap's at fine code 0 plus the fine increment measured
    at fine_tap. The increments are taken modulo a period about zero, so they
    can't be unwrapped wrongly after the jump back from the last tap."""
    raw = np.asarray(raw, dtype=float)
    if raw.shape != (TAPS + FINE_CODES - 1,):
        raise ValueError(f"need {TAPS + FINE_CODES - 1} raw delays, got {raw.shape}")
    taps = unwrap_delays(raw[:TAPS], period)
    increments = raw[TAPS:] - raw[fine_tap]
    increments = increments - period * np.round(increments / period)
    fine = np.concatenate(([0.0], increments))
    return (taps[:, None] + fine[None, :]).reshape(CODES)


def rising_crossings(time, signal):
    """Times where signal rises through zero, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError("time and signal must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    k = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[k] / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


# An output edge that sits on a window's start can drift just out of it while the next
# one lands just past its stop, so an edge this close before the start still counts.
EDGE_SLACK = 0.005


def window_delays(in_edges, out_edges, windows, period):
    """Delay modulo one period for each (start, stop) window.

    Takes the last output edge in the window and the last input edge before it."""
    in_edges = np.asarray(in_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    raw = []
    for start, stop in windows:
        inside = out_edges[(out_edges >= start) & (out_edges < stop)]
        if len(inside) == 0:
            inside = out_edges[(out_edges >= start - EDGE_SLACK * period) & (out_edges < stop)]
        if len(inside) == 0:
            raise ValueError(f"no output edge between {start:.4g} and {stop:.4g} s")
        out_time = inside[-1]
        before = in_edges[in_edges <= out_time]
        if len(before) == 0 or out_time - before[-1] >= period * 1.01:
            raise ValueError(f"no input edge within one period before {out_time:.4g} s")
        raw.append(out_time - before[-1])
    return np.array(raw)


def unwrap_delays(raw, period):
    """Unwrap delays taken modulo one strobe period.

    The strobe is periodic, so a crossing gives the delay only modulo one period.
    We take code 0 as under one period and unwrap from there; a step too near half
    a period can't be told from its wrapped twin, so it raises."""
    raw = np.asarray(raw, dtype=float)
    if raw.ndim != 1 or len(raw) < 2 or not np.all(np.isfinite(raw)):
        raise ValueError("raw delays must be a finite 1-D array of two or more")
    if np.any(raw < 0) or np.any(raw >= period):
        raise ValueError("raw delays must lie in [0, period)")
    steps = np.diff(raw)
    steps = steps - period * np.round(steps / period)
    if np.any(np.abs(steps) > 0.45 * period):
        raise ValueError("a step is too close to half a period to unwrap")
    return np.concatenate(([raw[0]], raw[0] + np.cumsum(steps)))


def mean_current(time, current, start, stop):
    """Time average of a supply current over [start, stop], positive into the circuit."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise ValueError("no samples in the averaging window")
    return -float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def clock_vectors(clocks):
    """ngspice lines making out_NODE, each clock node about mid-rail."""
    _check_clocks(clocks)
    return "\n".join(f"let out_{node} = v({node}) - @VDD@ / 2" for node in clocks)


def _check_clocks(clocks):
    if not clocks or not all(isinstance(node, str) and node and node.isidentifier() for node in clocks):
        raise ValueError(f"clocks must name one node or more, got {clocks!r}")
    if not all(clocks[node] in ("rise", "fall") for node in clocks):
        raise ValueError("each clock follows the strobe's rise or its fall")


def saved_vectors(clocks, supplies):
    """The vectors that the sweep's table is made of: strobe pads, clock nodes and supply currents."""
    _check_clocks(clocks)
    if not supplies or not all(isinstance(source, str) and source for source in supplies):
        raise ValueError("the sweep needs at least one named supply source")
    return " ".join(["v(t)", "v(c)"] + [f"v({node})" for node in clocks] + [f"i({source})" for source in supplies])


def clock_delays(data, clocks, windows, period=PERIOD):
    """Raw delay modulo one period for each window, at every clock rising, from the strobe edge it follows."""
    _check_clocks(clocks)
    strobe_edges = {"rise": rising_crossings(data["time"], data["vin"]),
                    "fall": rising_crossings(data["time"], -np.asarray(data["vin"], dtype=float))}
    raw = {}
    for node, edge in clocks.items():
        clock_edges = rising_crossings(data["time"], data[f"out_{node}"])
        raw[node] = window_delays(strobe_edges[edge], clock_edges, windows, period)
    return raw


def worst_steps(figures):
    """The smallest and largest step and the shortest span over the clocks' delay_steps figures."""
    if not figures:
        raise ValueError("no clock's figures")
    low = min(figures, key=lambda node: figures[node]["min_step"])
    high = max(figures, key=lambda node: figures[node]["max_step"])
    short = min(figures, key=lambda node: figures[node]["span"])
    return {
        "min_step": figures[low]["min_step"], "min_clock": low, "min_code": figures[low]["min_code"],
        "max_step": figures[high]["max_step"], "max_clock": high, "max_code": figures[high]["max_code"],
        "span": figures[short]["span"], "span_clock": short,
    }


def sweep(ctx, sequence, name, clocks=CLOCKS, dut=LINE_DUT, levels=(), supplies=None,
          tmax=TMAX, **holds):
    """One transient through the code sequence; raw delays modulo a period at each clock, and the table."""
    supplies = LINE_SUPPLIES if supplies is None else supplies
    ends = window_ends(sequence, **holds)
    stop = ends[-1]
    table = "sweep.txt"
    vectors = " ".join(f"out_{node}" for node in clocks)
    currents = " ".join(f"i({source})" for source in supplies.values())
    deck = ngspice.fill(
        ctx.template("dline_sweep"),
        includes=ctx.includes(*levels),
        dut=dut,
        codes=code_waveforms(ctx.vdd, sequence, ends),
        output=clock_vectors(clocks),
        outputs=vectors,
        supplies=currents,
        saves=saved_vectors(clocks, list(supplies.values())),
        table=table,
        stop=f"{stop:.6g}",
        tmax=f"{tmax:.3g}",
        vdd=f"{ctx.vdd:g}",
    )
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ctx.simulate(name, deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    ctx.report(f"{name}_cpu_s", cpu)

    data = ngspice.read_table(ctx.workdir / name / table)
    windows = [(end - PERIOD, end) for end in ends]
    return clock_delays(data, clocks, windows), data, stop


def run(ctx, clocks=CLOCKS, dut=LINE_DUT, levels=(), supplies=None, name="dline"):
    """Sweep every code through dut and report the delay figures at each clock; clk_e's delays in ps."""
    supplies = LINE_SUPPLIES if supplies is None else supplies
    raw, data, stop = sweep(ctx, range(CODES), f"{name}_sweep", clocks, dut, levels, supplies)
    tables = {node: unwrap_delays(raw[node], PERIOD) * 1e12 for node in clocks}
    figures = {node: measure.delay_steps(delays, fine_per_coarse=FINE_CODES) for node, delays in tables.items()}

    for node, delays in tables.items():
        each = figures[node]
        for value in delays:
            ctx.report(f"{name}_{node}_delay_ps", value)
        for value in each["steps"]:
            ctx.report(f"{name}_{node}_step_ps", value)
        for value in each["boundary_steps"].values():
            ctx.report(f"{name}_{node}_boundary_step_ps", value)
        for value in each["group_boundary_steps"].values():
            ctx.report(f"{name}_{node}_group_boundary_step_ps", value)
        ctx.report(f"{name}_{node}_min_step_ps", each["min_step"])
        ctx.report(f"{name}_{node}_min_step_code", each["min_code"])
        ctx.report(f"{name}_{node}_max_step_ps", each["max_step"])
        ctx.report(f"{name}_{node}_max_step_code", each["max_code"])
        ctx.report(f"{name}_{node}_span_ps", each["span"])

    # the rows take the worse clock
    worst = worst_steps(figures)
    ctx.report(f"{name}_min_step_ps", worst["min_step"])
    ctx.report(f"{name}_max_step_ps", worst["max_step"])
    ctx.report(f"{name}_span_ps", worst["span"])
    for figure, source in supplies.items():
        ctx.report(figure, 1e3 * mean_current(data["time"], data[f"i({source})"], START, stop))
    return tables["clk_e"]


def run_short(ctx, name="dline_short"):
    """The 32 taps at fine code 0 and the fine steps of one tap at clk_e; 128 delays in ps for training."""
    raw, _, _ = sweep(ctx, short_sequence(), name, {"clk_e": CLOCKS["clk_e"]}, tap_hold=SHORT_TAP_HOLD)
    delays = short_table(raw["clk_e"], PERIOD) * 1e12
    fine = delays[FINE_CODES * FINE_TAP:FINE_CODES * (FINE_TAP + 1)] - delays[FINE_CODES * FINE_TAP]
    for value in fine[1:]:
        ctx.report(f"{name}_fine_ps", value)
    ctx.report(f"{name}_span_ps", delays[-1] - delays[0])
    return delays
