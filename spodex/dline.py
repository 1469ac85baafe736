"""Strobe delay line: delay against code, each code held in turn in one transient."""

import resource

import numpy as np

from . import measure, ngspice

CODES = 128
FINE_CODES = 4
TAPS = CODES // FINE_CODES
PERIOD = 1e-9
START = 5e-9
CODE_EDGE = 50e-12
CODE_BITS = 7

# Each code is read in the last strobe period of its hold. A change of tap-mux group, every
# 16 codes, leaves the output dead for about 0.5 ns (31 to 32) and early by up to 19 ps
# in the second period at slow-cold, so it and the code after it are held three periods.
# With two, that next code's read still carries up to 0.6 ps of the group change at ss.
# A change of the fine caps alone reads within 0.4 ps of a three-period hold after two
# periods at ss, and a tap change within its group within 0.9 ps, so only the short
# table, good to about 3 ps anyway, holds tap changes for two periods.
FINE_HOLD = 2e-9
TAP_HOLD = 3e-9
GROUP_HOLD = 3e-9
SHORT_TAP_HOLD = 2e-9
GROUP_CODES = 16
TMAX = 20e-12

# the tap whose fine steps stand for every tap's in the short table
FINE_TAP = TAPS // 2

# Bias, receiver and line on their own supplies. The converter's trim sits at mid-rail
# behind the dcc's output resistance, and clk_drv loads the converter.
LINE_DUT = """\
Vdd_bias vdd_bias 0 @VDD@
Vdd_rx vdd_rx 0 @VDD@
Vdd_line vdd_line 0 @VDD@
Vdd_load vdd_load 0 @VDD@
Vtrim trim_src 0 {@VDD@ / 2}
Rtrim trim_src trim 20k
xbias en ibias vdd_bias 0 cml_bias
xrx t c rxp rxn ibias vdd_rx 0 dqs_rx
xdline rxp rxn code6 code5 code4 code3 code2 code1 code0 trim outp outn d2s ibias vdd_line 0 dline_d2s
xload d2s clk_e clk_o vdd_load 0 clk_drv"""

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


def output_vector(output):
    """ngspice line making vout, from a differential pair of nodes or one node."""
    if isinstance(output, str):
        return f"let vout = v({output}) - @VDD@ / 2"
    positive, negative = output
    return f"let vout = v({positive}) - v({negative})"


def saved_vectors(output, supplies):
    """The vectors that the sweep's table is made of: strobe pads, output nodes and supply currents."""
    nodes = [output] if isinstance(output, str) else list(output)
    if not nodes or not all(isinstance(node, str) and node for node in nodes) or len(nodes) > 2:
        raise ValueError(f"output must be one node or a pair of nodes, got {output!r}")
    if not supplies or not all(isinstance(source, str) and source for source in supplies):
        raise ValueError("the sweep needs at least one named supply source")
    return " ".join(["v(t)", "v(c)"] + [f"v({node})" for node in nodes] + [f"i({source})" for source in supplies])


def sweep(ctx, sequence, name, output=("outp", "outn"), dut=LINE_DUT, levels=(), supplies=None,
          tmax=TMAX, **holds):
    """One transient through the code sequence; raw delays modulo a period, and the table."""
    supplies = LINE_SUPPLIES if supplies is None else supplies
    ends = window_ends(sequence, **holds)
    stop = ends[-1]
    table = "sweep.txt"
    vectors = " ".join(f"i({source})" for source in supplies.values())
    deck = ngspice.fill(
        ctx.template("dline_sweep"),
        includes=ctx.includes(*levels),
        dut=dut,
        codes=code_waveforms(ctx.vdd, sequence, ends),
        output=output_vector(output),
        supplies=vectors,
        saves=saved_vectors(output, list(supplies.values())),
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
    time = data["time"]
    in_edges = rising_crossings(time, data["vin"])
    out_edges = rising_crossings(time, data["vout"])
    windows = [(end - PERIOD, end) for end in ends]
    return window_delays(in_edges, out_edges, windows, PERIOD), data, stop


def run(ctx, output=("outp", "outn"), dut=LINE_DUT, levels=(), supplies=None, name="dline"):
    """Sweep every code through dut and report the delay figures of node output."""
    supplies = LINE_SUPPLIES if supplies is None else supplies
    raw, data, stop = sweep(ctx, range(CODES), f"{name}_sweep", output, dut, levels, supplies)
    delays = unwrap_delays(raw, PERIOD) * 1e12
    figures = measure.delay_steps(delays, fine_per_coarse=FINE_CODES)

    for value in delays:
        ctx.report(f"{name}_delay_ps", value)
    for value in figures["steps"]:
        ctx.report(f"{name}_step_ps", value)
    ctx.report(f"{name}_min_step_ps", figures["min_step"])
    ctx.report(f"{name}_max_step_ps", figures["max_step"])
    for value in figures["boundary_steps"].values():
        ctx.report(f"{name}_boundary_step_ps", value)
    for value in figures["group_boundary_steps"].values():
        ctx.report(f"{name}_group_boundary_step_ps", value)
    ctx.report(f"{name}_min_step_code", figures["min_code"])
    ctx.report(f"{name}_max_step_code", figures["max_code"])
    ctx.report(f"{name}_span_ps", figures["span"])
    for figure, source in supplies.items():
        ctx.report(figure, 1e3 * mean_current(data["time"], data[f"i({source})"], START, stop))
    return delays


def run_short(ctx, name="dline_short"):
    """The 32 taps at fine code 0 and the fine steps of one tap; 128 delays in ps for training."""
    raw, _, _ = sweep(ctx, short_sequence(), name, tap_hold=SHORT_TAP_HOLD)
    delays = short_table(raw, PERIOD) * 1e12
    fine = delays[FINE_CODES * FINE_TAP:FINE_CODES * (FINE_TAP + 1)] - delays[FINE_CODES * FINE_TAP]
    for value in fine[1:]:
        ctx.report(f"{name}_fine_ps", value)
    ctx.report(f"{name}_span_ps", delays[-1] - delays[0])
    return delays
