"""The lane: PRBS7 through the DQ transmitter, the interposer and the receiver, on codes from a file."""

import importlib
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .prbs import prbs7
from .timing import (AGGRESSOR_EDGE, AGGRESSOR_R, AGGRESSORS, BITS_PER_WORD, CLOCK_EDGE, CLOCK_R, CLOCK_START,
                     CODE_R, COMPARED_BITS, DATA_CHANGE, DATA_EDGE, DATA_R, DLY_CODES, FIRST_COMPARED, PINS,
                     READ_BEFORE_NEXT, SETTLE_TIME, STROBE_PERIOD, UI, VICTIM_SEED, VREF_CODES, WORD_PERIOD,
                     bit_levels, pwl)

TMAX = 10e-12

# The trim has settled once every later period's mean stays this close to the
# last periods' mean. At tt 10 mV of trim moves clk_e's duty by 0.16 %.
TRIM_TOLERANCE = 5e-3
TRIM_TAIL_PERIODS = 8

TRANSISTOR_LEVELS = ("ser8", "tx_dq", "tx_dqs", "rx_dq", "dqs_path", "chan_4mm")


@dataclass
class Codes:
    dly_code: int
    vref_code: int
    source: str
    pin_vref_codes: tuple = ()
    train_time_us: float = None
    status: str = None

    def check(self):
        if not 0 <= self.dly_code < DLY_CODES:
            raise ValueError(f"dly_code {self.dly_code} outside 0..{DLY_CODES - 1}")
        for code in (self.vref_code, *self.pin_vref_codes):
            if not 0 <= code < VREF_CODES:
                raise ValueError(f"Vref code {code} outside 0..{VREF_CODES - 1}")
        if self.pin_vref_codes and len(self.pin_vref_codes) != PINS:
            raise ValueError(f"{len(self.pin_vref_codes)} pin Vref codes, {PINS} expected")
        if self.pin_vref_codes and self.pin_vref_codes[0] != self.vref_code:
            raise ValueError(f"vref_code {self.vref_code} differs from pin 0's {self.pin_vref_codes[0]}")
        if self.status not in (None, "done", "timeout"):
            raise ValueError(f"status {self.status!r} is neither done nor timeout")
        if self.train_time_us is not None and not (np.isfinite(self.train_time_us) and self.train_time_us >= 0):
            raise ValueError(f"train_time_us {self.train_time_us} is not a time")
        return self


CODE_KEYS = {"dly_code", "vref_code", "source", "train_time_us", "status"} | {f"vref_code_{pin}" for pin in range(PINS)}


def read_codes(path):
    """A codes file: 'key = value' lines, '#' comments.

    dly_code is needed, and the lane's Vref code as vref_code, vref_code_0 or
    both. The pin codes, if any, come all nine together."""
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
        if key not in CODE_KEYS:
            raise ValueError(f"{path}:{number}: unknown key {key!r}")
        if key in fields:
            raise ValueError(f"{path}:{number}: {key} given twice")
        fields[key] = value
    try:
        pins = [fields[f"vref_code_{pin}"] for pin in range(PINS) if f"vref_code_{pin}" in fields]
        if pins and len(pins) != PINS:
            raise ValueError(f"{len(pins)} of the {PINS} pin Vref codes")
        pin_codes = tuple(int(code) for code in pins)
        lane_code = int(fields["vref_code"]) if "vref_code" in fields else pin_codes[0] if pin_codes else None
        if lane_code is None:
            raise KeyError("vref_code")
        train = float(fields["train_time_us"]) if "train_time_us" in fields else None
        codes = Codes(int(fields["dly_code"]), lane_code, fields.get("source", str(path)), pin_codes, train,
                      fields.get("status"))
    except KeyError as exc:
        raise ValueError(f"{path}: no {exc.args[0]}") from exc
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc
    return codes.check()


def write_codes(path, codes):
    lines = [f"dly_code = {codes.dly_code}", f"vref_code = {codes.vref_code}"]
    lines += [f"vref_code_{pin} = {code}" for pin, code in enumerate(codes.pin_vref_codes)]
    if codes.train_time_us is not None:
        lines.append(f"train_time_us = {codes.train_time_us:g}")
    if codes.status is not None:
        lines.append(f"status = {codes.status}")
    lines.append(f"source = {codes.source}")
    Path(path).write_text("\n".join(lines) + "\n")


def model_error(model_value, transistor_value):
    """The model's error against the transistors, in percent of the transistor figure."""
    model_value = float(model_value)
    transistor_value = float(transistor_value)
    if not (np.isfinite(model_value) and np.isfinite(transistor_value)):
        raise ValueError("model and transistor figures must be finite")
    if transistor_value == 0:
        raise ValueError("the transistor figure is zero, so no error in percent can be given")
    return 100.0 * abs(model_value - transistor_value) / abs(transistor_value)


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


def sources(sent, codes, vdd, aggressor_origin, words, quiet=False):
    """PWL sources for d7..d0, both aggressors and the static code inputs.

    quiet holds both aggressors low at their transmitters instead."""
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
    for name, seed in AGGRESSORS:
        bits = np.zeros(count, dtype=np.uint8) if quiet else prbs7(count, seed=seed)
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


def other_samplers(count=PINS - 1):
    """The other pins' even and odd samplers on the uncounted supply, one instance a phase.

    m multiplies every device in the cell, so one instance loads its clock as count do."""
    return "\n".join(
        f"xs_other_{phase} other_in other_ref clk_{phase} oq_{phase} oqb_{phase} vdd_load 0 rx_sampler m={count}"
        for phase in ("e", "o")
    )


def separate_samplers(count=PINS - 1):
    """The same loads as sixteen separate instances, to check other_samplers against."""
    lines = []
    for pin in range(count):
        for phase in ("e", "o"):
            lines.append(
                f"xs{pin}{phase} other_in other_ref clk_{phase} oq{pin}{phase} oqb{pin}{phase} vdd_load 0 rx_sampler"
            )
    return "\n".join(lines)


def loads(samplers):
    """Sampler loads on clk_e and clk_o: True for the m instances, False for none, or given lines."""
    if isinstance(samplers, str):
        return samplers
    return other_samplers() if samplers else "* none in this run"


def lane_deck(template, includes, sent, codes, vdd, words, aggressor_origin, stop, samplers=True,
              tstep=5e-12, tmax=5e-12, reltol=1e-3, params="", trim=True, quiet=False):
    return ngspice.fill(
        template,
        includes=includes + ("\n" + params if params else ""),
        clock_start=f"{CLOCK_START:.4e}",
        clock_edge=f"{CLOCK_EDGE:.4e}",
        clock_r=CLOCK_R,
        sources=sources(sent, codes, vdd, aggressor_origin, words, quiet),
        other_samplers=loads(samplers),
        reltol=reltol,
        tstep=f"{tstep:.3e}",
        tstop=f"{stop:.4e}",
        tmax=f"{tmax:.3e}",
        trim_probe="v(xpath.trim)" if trim else "",
    )


@dataclass
class LaneResult:
    trim_settled_ns: float
    trim_drift_mv: float
    first_compared_ns: float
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


def period_means(t, wave, rises):
    """(end of period, mean of wave) for each clock period, rise to rise."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if t.ndim != 1 or t.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise ValueError("t and wave must be equal finite 1-D arrays")
    if rises.size < 2:
        raise ValueError("fewer than two clock rises")
    means = []
    for begin, end in zip(rises[:-1], rises[1:]):
        grid = np.concatenate(([begin], t[(t > begin) & (t < end)], [end]))
        means.append(np.trapezoid(np.interp(grid, t, wave), grid) / (end - begin))
    return rises[1:], np.array(means)


def trim_settling(ends, means, tolerance=TRIM_TOLERANCE, tail=TRIM_TAIL_PERIODS):
    """Time after which every period mean of the trim stays within tolerance of the last ones' mean."""
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    if ends.shape != means.shape or ends.ndim != 1 or ends.size <= tail:
        raise ValueError(f"need more than {tail} trim periods")
    final = means[-tail:].mean()
    if np.ptp(means[-tail:]) > tolerance:
        raise ValueError("the trim is still moving at the end of the record")
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    return float(ends[outside[-1]]) if outside.size else float(ends[0])


def trim_drift(ends, means, start, stop):
    """Largest minus smallest period mean of the trim over the periods ending in [start, stop]."""
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    inside = means[(ends >= start) & (ends <= stop)]
    if inside.size == 0:
        raise ValueError("no trim period in the compared window")
    return float(inside.max() - inside.min())


def analyse(table, sent, vdd, settle=None):
    """Compare the sampler outputs with the bits sent, and measure eye and energy.

    Bits are compared from settle, or where that is None, from the end of dcc's
    settling found in the trim (and never before FIRST_COMPARED)."""
    t = table["time"]
    half = vdd / 2
    rises = measure.crossings(t, table["v(clk_e)"], half, "rise")
    falls = measure.crossings(t, table["v(clk_e)"], half, "fall")
    trim = "v(xpath.trim)" in table
    if trim:
        ends, means = period_means(t, table["v(xpath.trim)"], rises)
        trim_settled = trim_settling(ends, means)
    if settle is None:
        if not trim:
            raise ngspice.SimulationError("no trim in the lane's output to find dcc's settling")
        settle = max(FIRST_COMPARED, trim_settled)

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
        trim_settled_ns=trim_settled * 1e9 if trim else None,
        trim_drift_mv=trim_drift(ends, means, instants[0], instants[-1]) * 1e3 if trim else None,
        first_compared_ns=instants[0] * 1e9,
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


def simulate_lane(ctx, codes, includes, samplers=True, params="", tag="lane", tmax=5e-12, trim=False,
                  settle=SETTLE_TIME, quiet=False, seed=VICTIM_SEED, compared_bits=COMPARED_BITS):
    """Write the lane deck for these codes, run it and analyse it.

    settle is the time the run allows for dcc before its compared bits; with
    trim, bits are compared from where the trim is found settled. seed starts
    the victim's PRBS7."""
    words = int(np.ceil((settle + (compared_bits + 40) * UI) / WORD_PERIOD)) + 2
    sent = prbs7(words * BITS_PER_WORD + 64, seed=seed)
    stop = settle + compared_bits * UI + 2 * STROBE_PERIOD
    origin = CLOCK_START + CLOCK_EDGE / 2 + ctx.figures.get("tx_dq_latency_ps", 0.0) * 1e-12
    deck = lane_deck(ctx.template("lane"), includes, sent, codes, ctx.vdd, words, origin, stop,
                     samplers=samplers, params=params, tmax=tmax, trim=trim, quiet=quiet)
    workdir = ctx.workdir / tag
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(deck, workdir, name=tag)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    table = ngspice.read_table(workdir / "lane.dat")
    return analyse(table, sent, ctx.vdd, settle=None if trim else settle), cpu, stop


def report(ctx, result, codes, cpu, stop):
    if result.trim_settled_ns is not None:
        ctx.report("trim_settled_ns", result.trim_settled_ns)
        ctx.report("trim_drift_mv", result.trim_drift_mv)
    ctx.report("first_compared_ns", result.first_compared_ns)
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


def model_prepare(ctx):
    """The model's training for this corner (codes_path and params), or None where no model is built."""
    try:
        model = importlib.import_module(f"{__package__}.model")
    except ModuleNotFoundError as exc:
        if exc.name != f"{__package__}.model":
            raise
        return None
    return model.prepare(ctx, full_sweep=False)


def provisional(ctx):
    """Block benches and the provisional code rule; the codes file's path and the path delays (ps)."""
    from . import dline, sampler, strobe, tx

    tx.run(ctx)
    dac = sampler.run(ctx)["vref_v"]

    # strobe-path delay against code: the short table, placed by the whole path at code 0
    line = np.asarray(dline.run_short(ctx))
    start = strobe.simulate_code(ctx, 0, strobe.lumped_loads())
    ctx.report("strobe_delay_code0_ps", start["strobe_delay_ps"])
    path = line - line[0] + start["strobe_delay_ps"]

    codes_path = ctx.workdir / "codes.txt"
    write_codes(codes_path, provisional_codes(
        path * 1e-12,
        (ctx.figures["tx_dq_latency_ps"] - ctx.figures["tx_dqs_latency_ps"]) * 1e-12,
        dac[0],
        dac[-1],
        ctx.vdd,
    ))
    return codes_path, path


def run(ctx, quiet=False):
    """Codes from the model's training where the model is built, else from the
    provisional rule (or SPODEX_CODES), then the transistor lane.

    quiet holds both aggressors low in the lane and in the model's eye beside it."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    given = os.environ.get("SPODEX_CODES")

    # training on the model
    prepared = model_prepare(ctx)
    path = None
    if prepared is not None:
        codes_path = Path(prepared.codes_path)
    else:
        codes_path, path = provisional(ctx)
    if given:
        codes_path = Path(given)

    codes = read_codes(codes_path)
    print(f"codes: {codes.source}", flush=True)
    if codes.status not in (None, "done"):
        raise ngspice.SimulationError(f"training ended in {codes.status}, so the lane has no trained codes")
    if path is not None:
        ctx.report("strobe_path_delay_ps", path[codes.dly_code])

    result, cpu, stop = simulate_lane(ctx, codes, ctx.includes(*TRANSISTOR_LEVELS), tmax=TMAX, trim=True,
                                      quiet=quiet)
    report(ctx, result, codes, cpu, stop)
    if result.eye_centre_ui is not None:
        ctx.report("eye_centre_offset_ui", result.eye_centre_ui)

    # the model's eye on the same codes, patterns and compared window
    if prepared is not None:
        from . import linkmodel

        settle = max(FIRST_COMPARED, result.trim_settled_ns * 1e-9)
        silent = None
        if quiet:
            silent = [np.zeros_like(bits) for bits in linkmodel.LanePatterns.of_lane().aggressors]
        model = linkmodel.lane_eye(prepared.params, codes.dly_code, codes.vref_code, aggressor_bits=silent,
                                   settle_s=settle, stop_s=stop)
        ctx.report("model_eye_height_mv", model.height_v * 1e3)
        ctx.report("model_eye_width_ui", model.width_ui)
        ctx.report("model_bit_errors", model.errors)
        ctx.report("height_error_pct", model_error(model.height_v * 1e3, result.eye_height_mv))
        ctx.report("width_error_pct", model_error(model.width_ui, result.eye_width_ui))
    after = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    ctx.report("cpu_s", after - before)


def quiet(ctx):
    """The lane with both aggressors held low, against the model without crosstalk (DR6)."""
    run(ctx, quiet=True)


def main(argv=None):
    from .bench import Context

    argv = sys.argv[1:] if argv is None else argv
    if argv != ["quiet"]:
        raise SystemExit("usage: python3 -m spodex.lane quiet")
    quiet(Context.from_env())
    return 0


if __name__ == "__main__":
    sys.exit(main())
