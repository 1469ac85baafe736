"""The lane: PRBS7 through the DQ transmitter, the interposer and the receiver, on codes from a file."""

import os
import resource
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .prbs import prbs7

UI = 500e-12
STROBE_PERIOD = 1e-9
WORD_PERIOD = 4e-9
BITS_PER_WORD = 8
VREF_CODES = 64
DLY_CODES = 128
PINS = 9

CLOCK_START = 0.2e-9
CLOCK_EDGE = 40e-12
# parallel words change this long after each ck250 rising edge, inside ser8's window
DATA_CHANGE = 0.3e-9
CLOCK_R = 50
DATA_EDGE = 50e-12
DATA_R = 100
AGGRESSOR_EDGE = 60e-12
AGGRESSOR_R = 40
CODE_R = 1000

# dcc settles within 23 ns of the strobe starting at every corner; bits before this are not compared
SETTLE_TIME = 25e-9
COMPARED_BITS = 140
READ_BEFORE_NEXT = 50e-12

TRANSISTOR_LEVELS = ("ser8", "tx_dq", "tx_dqs", "rx_dq", "dqs_dline", "dqs_path", "chan_4mm")


@dataclass
class Codes:
    dly_code: int
    vref_code: int
    source: str

    def check(self):
        if not 0 <= self.dly_code < DLY_CODES:
            raise ValueError(f"dly_code {self.dly_code} outside 0..{DLY_CODES - 1}")
        if not 0 <= self.vref_code < VREF_CODES:
            raise ValueError(f"vref_code {self.vref_code} outside 0..{VREF_CODES - 1}")
        return self


def read_codes(path):
    """Codes file: 'dly_code = N', 'vref_code = N' and 'source = words' lines."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"codes file {path} is missing")
    fields = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ValueError(f"{path}:{number}: unparsed line")
        key, value = (part.strip() for part in line.split("=", 1))
        fields[key] = value
    try:
        codes = Codes(int(fields["dly_code"]), int(fields["vref_code"]), fields.get("source", str(path)))
    except KeyError as exc:
        raise ValueError(f"{path}: no {exc.args[0]}") from exc
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc
    return codes.check()


def write_codes(path, codes):
    Path(path).write_text(
        f"dly_code = {codes.dly_code}\nvref_code = {codes.vref_code}\nsource = {codes.source}\n"
    )


def wrap_ui(x):
    """Fold a time into (-UI/2, UI/2]."""
    return x - UI * np.ceil(x / UI - 0.5)


def provisional_codes(path_delays, launch_skew, vref_low, vref_high, vdd):
    """Codes until the logic trains them.

    The strobe leaves the transmitter edge-aligned with data, so the DQ eye centre at the
    receiver sits half a UI after a strobe crossing plus the launch skew (DQ later than DQS
    is positive). We take the delay code whose strobe-path delay (pad crossing to clk_e)
    lands closest to that point, modulo a UI because every eye serves, and the Vref code
    nearest mid-rail on the measured DAC line."""
    delays = np.asarray(path_delays, dtype=float)
    if delays.shape != (DLY_CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"need {DLY_CODES} finite strobe-path delays")
    if not np.isfinite(launch_skew):
        raise ValueError("launch skew is not finite")
    error = np.abs(wrap_ui(delays - launch_skew - UI / 2))
    dly_code = int(np.argmin(error))

    if not (np.isfinite(vref_low) and np.isfinite(vref_high)) or vref_high <= vref_low:
        raise ValueError("Vref DAC end points are garbled")
    step = (vref_high - vref_low) / (VREF_CODES - 1)
    vref_code = int(np.clip(round((vdd / 2 - vref_low) / step), 0, VREF_CODES - 1))
    return Codes(dly_code, vref_code, "provisional: strobe-path delay at half a UI past the launch skew, Vref at mid-rail")


def pwl(times, levels, edge):
    """PWL points for a level sequence switching at the given times with linear edges."""
    points = [(0.0, levels[0])]
    for t, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points.append((t, before))
            points.append((t + edge, after))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def bit_levels(bits, vdd):
    return [vdd if b else 0.0 for b in bits]


def sources(sent, codes, vdd, aggressor_origin, words):
    """PWL sources for d7..d0, both aggressors and the static code inputs."""
    lines = []

    # parallel words, as the 250 MHz flops would launch them
    change = CLOCK_START + DATA_CHANGE + WORD_PERIOD * np.arange(words)
    times = np.concatenate(([0.0], change))
    for k in range(BITS_PER_WORD):
        levels = bit_levels(np.concatenate(([0], sent[k:words * BITS_PER_WORD:BITS_PER_WORD])), vdd)
        lines.append(f"vd{k} d{k}_s 0 pwl({pwl(times, levels, DATA_EDGE)})")
        lines.append(f"rd{k} d{k}_s d{k} {DATA_R}")

    # aggressors at the data's edges, from other starts of the same PRBS7
    count = words * BITS_PER_WORD + 64
    edges = aggressor_origin + UI * np.arange(count)
    for name, seed in (("agg1", 0x35), ("agg2", 0x4B)):
        bits = prbs7(count, seed=seed)
        times = np.concatenate(([0.0], edges))
        levels = bit_levels(np.concatenate(([0], bits)), vdd)
        lines.append(f"v{name} {name}_s 0 pwl({pwl(times, levels, AGGRESSOR_EDGE)})")
        lines.append(f"r{name} {name}_s {name}_pad {AGGRESSOR_R}")

    # static codes and enable
    for k in range(7):
        level = vdd if (codes.dly_code >> k) & 1 else 0.0
        lines.append(f"vdly{k} dly{k}_s 0 {level:.4g}")
        lines.append(f"rdly{k} dly{k}_s dly{k} {CODE_R}")
    for k in range(6):
        level = vdd if (codes.vref_code >> k) & 1 else 0.0
        lines.append(f"vvref{k} vref{k}_s 0 {level:.4g}")
        lines.append(f"rvref{k} vref{k}_s vref{k} {CODE_R}")
    lines.append(f"ven en_s 0 {vdd:.4g}")
    lines.append(f"ren en_s en {CODE_R}")
    return "\n".join(lines)


def other_samplers():
    """Eight more pins' even and odd samplers on the uncounted supply."""
    lines = []
    for pin in range(PINS - 1):
        for phase in ("e", "o"):
            lines.append(
                f"xs{pin}{phase} other_in other_ref clk_{phase} oq{pin}{phase} oqb{pin}{phase} vdd_load 0 rx_sampler"
            )
    return "\n".join(lines)


def lane_deck(template, includes, sent, codes, vdd, words, aggressor_origin, stop, samplers=True,
              tstep=5e-12, tmax=5e-12, reltol=1e-3, params=""):
    return ngspice.fill(
        template,
        includes=includes + ("\n" + params if params else ""),
        clock_start=f"{CLOCK_START:.4e}",
        clock_edge=f"{CLOCK_EDGE:.4e}",
        clock_r=CLOCK_R,
        sources=sources(sent, codes, vdd, aggressor_origin, words),
        other_samplers=other_samplers() if samplers else "* none in this run",
        reltol=reltol,
        tstep=f"{tstep:.3e}",
        tstop=f"{stop:.4e}",
        tmax=f"{tmax:.3e}",
    )


@dataclass
class LaneResult:
    bit_errors: int
    bits_compared: int
    lag: int
    second_best_errors: int
    eye_height_mv: float
    eye_width_ui: float
    sample_offset_ui: float
    eye_centre_ui: float
    energy_pj_per_bit: float
    shares: dict
    vref_v: float


def analyse(table, sent, vdd, settle=SETTLE_TIME):
    """Compare the sampler outputs with the bits sent, and measure eye and energy."""
    t = table["time"]
    half = vdd / 2
    rises = measure.crossings(t, table["v(clk_e)"], half, "rise")
    falls = measure.crossings(t, table["v(clk_e)"], half, "fall")

    # an instant's decision is read just before that sampler's next clock edge
    instants, outputs = [], []
    for edges, q in ((rises, "v(q_e)"), (falls, "v(q_o)")):
        edges = edges[(edges > settle) & (edges + STROBE_PERIOD < t[-1])]
        values = measure.sample(t, table[q], edges + STROBE_PERIOD - READ_BEFORE_NEXT)
        instants.append(edges)
        outputs.append(values > half)
    order = np.argsort(np.concatenate(instants))
    instants = np.concatenate(instants)[order]
    received = np.concatenate(outputs)[order].astype(np.uint8)
    if len(received) < 127:
        raise ngspice.SimulationError(f"only {len(received)} sampling instants after settling")

    # the sent index of the first compared instant, roughly, and a PRBS period around it
    first = int(round((instants[0] - CLOCK_START) / UI))
    lags = range(max(0, first - 100), first + 27)
    errors, compared, lag, second = measure.compare_bits(sent, received, lags, return_second=True)

    vref = float(np.mean(measure.sample(t, table["v(xrx.vref)"], instants)))
    bits = sent[lag:lag + len(received)]
    eye = measure.eye(t, table["v(dq_rx)"], instants, bits, UI, vref)
    shift = 0.0
    if eye.clipped and eye.open_centre is not None:
        # the open run ran past half a UI, so fold again about its centre
        shift = eye.open_centre
        eye = measure.eye(t, table["v(dq_rx)"], instants + shift * UI, bits, UI, vref)

    t0, t1 = instants[0], instants[-1]
    count = (t1 - t0) / UI
    parts = {}
    for name, source, weight in (
        ("dq_tx", "i(vtxdq)", 1.0),
        ("dq_rx", "i(vrxdq)", 1.0),
        ("dqs_tx", "i(vtxdqs)", 1.0 / PINS),
        ("dqs_rx", "i(vrxdqs)", 1.0 / PINS),
    ):
        parts[name] = (measure.energy(t, -table[source], np.full_like(t, vdd), t0, t1), weight)
    total, shares = measure.energy_per_bit(parts, count)

    return LaneResult(
        bit_errors=errors,
        bits_compared=compared,
        lag=lag,
        second_best_errors=second,
        eye_height_mv=eye.height * 1e3,
        eye_width_ui=eye.width,
        sample_offset_ui=shift + eye.best_offset,
        eye_centre_ui=None if eye.open_centre is None else shift + eye.open_centre,
        energy_pj_per_bit=total,
        shares=shares,
        vref_v=vref,
    )


def simulate_lane(ctx, codes, includes, samplers=True, params="", tag="lane", tmax=5e-12):
    """Write the lane deck for these codes, run it and analyse it."""
    words = int(np.ceil((SETTLE_TIME + (COMPARED_BITS + 40) * UI) / WORD_PERIOD)) + 2
    sent = prbs7(words * BITS_PER_WORD + 64, seed=0x7F)
    stop = SETTLE_TIME + COMPARED_BITS * UI + 2 * STROBE_PERIOD
    origin = CLOCK_START + CLOCK_EDGE / 2 + ctx.figures.get("tx_dq_latency_ps", 0.0) * 1e-12
    deck = lane_deck(ctx.template("lane"), includes, sent, codes, ctx.vdd, words, origin, stop,
                     samplers=samplers, params=params, tmax=tmax)
    workdir = ctx.workdir / tag
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(deck, workdir, name=tag)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    table = ngspice.read_table(workdir / "lane.dat")
    return analyse(table, sent, ctx.vdd), cpu, stop


def report(ctx, result, codes, cpu, stop):
    ctx.report("bit_errors", result.bit_errors)
    ctx.report("bits_compared", result.bits_compared)
    ctx.report("second_lag_errors", result.second_best_errors)
    ctx.report("eye_height_mv", result.eye_height_mv)
    ctx.report("eye_width_ui", result.eye_width_ui)
    ctx.report("sample_offset_ui", result.sample_offset_ui)
    ctx.report("energy_pj_per_bit", result.energy_pj_per_bit)
    for name, share in result.shares.items():
        ctx.report(f"energy_{name}_pj_per_bit", share)
    ctx.report("vref_v", result.vref_v)
    ctx.report("dly_code", codes.dly_code)
    ctx.report("vref_code", codes.vref_code)
    ctx.report("codes_provisional", 1 if codes.source.startswith("provisional") else 0)
    ctx.report("lane_cpu_s", cpu)
    ctx.report("lane_cpu_s_per_bit", cpu / (stop / UI))


def run(ctx):
    """Block benches that set the codes, then the transistor lane."""
    from . import dline, sampler, strobe, tx

    tx.run(ctx)
    sampler.run(ctx)

    # strobe-path delay against code: the line's sweep, placed by the whole path at code 0
    line = np.asarray(dline.run(ctx))
    start = strobe.simulate_code(ctx, 0, strobe.lumped_loads())
    ctx.report("strobe_delay_code0_ps", start["strobe_delay_ps"])
    path = line - line[0] + start["strobe_delay_ps"]

    given = os.environ.get("SPODEX_CODES")
    if given:
        path_file = Path(given)
    else:
        path_file = ctx.workdir / "codes.txt"
        write_codes(path_file, provisional_codes(
            path * 1e-12,
            (ctx.figures["tx_dq_latency_ps"] - ctx.figures["tx_dqs_latency_ps"]) * 1e-12,
            ctx.figures["vref_min_v"],
            ctx.figures["vref_max_v"],
            ctx.vdd,
        ))
    codes = read_codes(path_file)
    print(f"codes: {codes.source}", flush=True)
    ctx.report("strobe_path_delay_ps", path[codes.dly_code])

    result, cpu, stop = simulate_lane(ctx, codes, ctx.includes(*TRANSISTOR_LEVELS), tmax=10e-12)
    report(ctx, result, codes, cpu, stop)
