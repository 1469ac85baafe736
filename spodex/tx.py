"""Transmitter block bench: DQ and DQS launch skew, latency, edges and ser8 bit widths."""

import resource

import numpy as np

from . import ngspice, timing
from .prbs import prbs7

UI = timing.UI
WORD = 4e-9
FIRST_EDGE = 0.5e-9
CLOCK_EDGE = 40e-12
DATA_DELAY = 300e-12
DATA_EDGE = 50e-12
# Eight words of PRBS7 from an offset where the 64 bits, sent over and over,
# change on exactly half of the bit boundaries as the whole sequence does, so
# the energy per bit is PRBS7's. The segment holds at least three isolated
# ones and zeros of each parity for the bit widths.
WORDS = 8
PATTERN_OFFSET = 92
SER8_LATENCY_SLOTS = timing.SER8_LATENCY_SLOTS
STEP = 5e-12
TMAX = 10e-12


def pattern(words=WORDS, offset=PATTERN_OFFSET):
    return [int(bit) for bit in prbs7(offset + 8 * words)[offset:]]


def data_sources(bits, vdd):
    """PWL words d7..d0 from bits (d0 first), changing DATA_DELAY after each ck250 edge."""
    words = [bits[8 * w:8 * w + 8] for w in range(WORDS)]
    lines = []
    for k in range(8):
        points = [(0.0, words[-1][k])]
        for w, word in enumerate(words):
            change = FIRST_EDGE + w * WORD + DATA_DELAY
            points.append((change, points[-1][1]))
            points.append((change + DATA_EDGE, word[k]))
        pwl = " ".join(f"{t:.4e} {v * vdd:.3f}" for t, v in points)
        lines.append(f"vd{k} d{k}_src 0 pwl({pwl})")
        lines.append(f"rd{k} d{k}_src d{k} 200")
    return "\n".join(lines)


def crossings(time, wave, level):
    """Times where wave crosses level, linearly interpolated, and their signs (+1 rising)."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        return np.array([]), np.array([])
    w0, w1 = wave[index], wave[index + 1]
    t = time[index] + (level - w0) / (w1 - w0) * (time[index + 1] - time[index])
    return t, np.where(w1 > w0, 1, -1)


def sample_bits(time, wave, level, times):
    return [int(np.interp(t, time, wave) > level) for t in times]


def nearest_offsets(edges, references):
    """For each edge, its time minus the nearest reference edge."""
    if len(edges) == 0 or len(references) == 0:
        raise ngspice.SimulationError("no edges to compare")
    references = np.sort(references)
    index = np.clip(np.searchsorted(references, edges), 1, len(references) - 1)
    before, after = references[index - 1], references[index]
    return np.where(edges - before <= after - edges, edges - before, edges - after)


def worst_absolute(values):
    values = np.asarray(values)
    if len(values) == 0:
        raise ngspice.SimulationError("nothing to take a worst of")
    return float(values[np.argmax(np.abs(values))])


def edge_times(time, wave, low, high, centres, span):
    """20-80% time of each edge around the given 50% crossings; an edge that misses a level raises."""
    result = []
    for centre in centres:
        window = (time > centre - span) & (time < centre + span)
        t, w = time[window], wave[window]
        rising = np.interp(centre, t, w) < np.interp(centre + span / 2, t, w)
        first, second = (low, high) if rising else (high, low)
        before, _ = crossings(t, w, first)
        after, _ = crossings(t, w, second)
        before = before[before <= centre]
        after = after[after >= centre]
        if len(before) == 0 or len(after) == 0:
            raise ngspice.SimulationError(f"edge at {centre:.4e} s never reaches 20% and 80%")
        result.append(after[0] - before[-1])
    return np.array(result)


def bit_widths(edges, signs, slot_starts, parity):
    """Width of isolated bits of one parity from consecutive 50% crossings.

    Isolated ones and isolated zeros are averaged apart and then together, so the
    rise-fall difference of the stage drops out and only the duty error stays."""
    widths = {1: [], -1: []}
    for k, start in enumerate(slot_starts):
        if k % 2 != parity:
            continue
        begin = np.nonzero(np.abs(edges - start) < UI / 2)[0]
        end = np.nonzero(np.abs(edges - start - UI) < UI / 2)[0]
        if len(begin) == 1 and len(end) == 1:
            widths[int(signs[begin[0]])].append(edges[end[0]] - edges[begin[0]])
    if min(len(widths[1]), len(widths[-1])) < 3:
        raise ngspice.SimulationError(f"too few isolated bits of parity {parity}")
    return float((np.mean(widths[1]) + np.mean(widths[-1])) / 2)


def lag_fraction(edges, launches):
    """Circular mean of each edge's time past its latest launch, in [0, UI)."""
    if len(edges) == 0:
        raise ngspice.SimulationError("no edges to time")
    phase = np.exp(2j * np.pi * (edges - launches[0]) / UI)
    return float(np.angle(np.mean(phase)) % (2 * np.pi) / (2 * np.pi) * UI)


def lock_latency(time, wave, level, launches, bits, fraction, most=4):
    """Whole UIs of latency past the launch at which the wave repeats the sent bits."""
    for whole in range(most):
        got = sample_bits(time, wave, level, launches + whole * UI + fraction + UI / 2)
        if got == list(bits):
            return whole * UI + fraction
    raise ngspice.SimulationError("bits differ from PRBS7 at every latency tried")


def edge_latencies(edges, launches, latency):
    """Each edge's time past the launch it belongs to, near the locked latency."""
    offsets = nearest_offsets(edges - latency, launches)
    return latency + offsets


COLUMNS = ("time", "v(ck250)", "v(ck1g)", "v(xdq.serial)", "v(dq)", "v(dq_far)", "v(t)", "v(c)", "i(vdd_dq)")


def analyse(table, vdd, bits):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ngspice.SimulationError(f"simulation output lacks {missing}")
    time = table["time"]
    half = vdd / 2
    figures = {}

    # launch edges of ck1g, one a bit, d0 of word 0 first
    ck1g, _ = crossings(time, table["v(ck1g)"], half)
    ck250, ck250_sign = crossings(time, table["v(ck250)"], half)
    ck250_rise = ck250[ck250_sign > 0]
    if len(ck250_rise) < WORDS or len(ck1g) < 8 * WORDS:
        raise ngspice.SimulationError("bench clocks missing edges")
    ideal = ck250_rise[0] + (SER8_LATENCY_SLOTS + np.arange(len(bits))) * UI
    launches = np.array([ck1g[np.argmin(np.abs(ck1g - t))] for t in ideal])

    # bit order at the serializer output and at the pad
    serial = table["v(xdq.serial)"]
    pad = table["v(dq)"]
    last = launches[-1] + 4 * UI
    q_edges, q_signs = crossings(time, serial, half)
    pad_edges, _ = crossings(time, pad, half)
    inside = (q_edges > launches[0]) & (q_edges < last)
    q_edges, q_signs = q_edges[inside], q_signs[inside]
    pad_edges = pad_edges[(pad_edges > launches[0]) & (pad_edges < last)]
    q_latency = lock_latency(time, serial, half, launches, bits, lag_fraction(q_edges, launches))
    pad_latency = lock_latency(time, pad, half, launches, bits, lag_fraction(pad_edges, launches))

    # launch skew at the pads
    dq_edges = pad_edges[pad_edges < launches[-1] + pad_latency + UI / 2]
    strobe_edges, _ = crossings(time, table["v(t)"] - table["v(c)"], 0.0)
    skew = nearest_offsets(dq_edges, strobe_edges)
    figures["tx_skew_ps"] = abs(worst_absolute(skew)) * 1e12

    # latencies from ck1g and ck250
    dq_latency = edge_latencies(dq_edges, launches, pad_latency)
    figures["tx_dq_latency_ps"] = np.mean(dq_latency) * 1e12
    figures["tx_dqs_latency_ps"] = (np.mean(dq_latency) - np.mean(skew)) * 1e12
    figures["ser8_latency_ps"] = (launches[0] + q_latency - ck250_rise[0]) * 1e12

    # far-end edge
    far = table["v(dq_far)"]
    far_edges, _ = crossings(time, far, half)
    far_edges = far_edges[(far_edges > launches[0] + pad_latency) & (far_edges < launches[-1] + pad_latency + UI)]
    edges = edge_times(time, far, 0.2 * vdd, 0.8 * vdd, far_edges, UI)
    figures["tx_edge_ps"] = float(np.max(edges)) * 1e12

    # even and odd bits out of ser8
    slots = launches + q_latency
    figures["ser8_even_ui_ps"] = bit_widths(q_edges, q_signs, slots, 0) * 1e12
    figures["ser8_odd_ui_ps"] = bit_widths(q_edges, q_signs, slots, 1) * 1e12

    # DQ supply energy over the compared bits
    span = (time >= launches[0]) & (time <= launches[0] + len(bits) * UI)
    energy = -vdd * np.trapezoid(table["i(vdd_dq)"][span], time[span])
    figures["tx_dq_energy_pj"] = energy / len(bits) * 1e12
    return figures


def run(ctx):
    vdd = ctx.vdd
    bits = pattern()
    sent = bits
    stop = FIRST_EDGE + WORDS * WORD + 3.5e-9 + 1.5e-9
    deck = ngspice.fill(
        ctx.template("tx_skew"),
        includes=ctx.includes("ser8", "tx_dq", "tx_dqs", "chan_4mm"),
        vdd=vdd,
        ck_delay=f"{FIRST_EDGE - CLOCK_EDGE / 2:.4e}",
        ck_edge=f"{CLOCK_EDGE:.4e}",
        ck250_high=f"{2e-9 - CLOCK_EDGE:.4e}",
        ck500_high=f"{1e-9 - CLOCK_EDGE:.4e}",
        ck1g_high=f"{0.5e-9 - CLOCK_EDGE:.4e}",
        data_sources=data_sources(sent, vdd),
        step=f"{STEP:.3e}",
        tmax=f"{TMAX:.3e}",
        stop=f"{stop:.4e}",
        output="tx_skew.txt",
    )
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ctx.simulate("tx_skew", deck)
    ctx.report("tx_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)
    table = ngspice.read_table(ctx.workdir / "tx_skew" / "tx_skew.txt")
    for name, value in analyse(table, vdd, bits).items():
        ctx.report(name, value)
