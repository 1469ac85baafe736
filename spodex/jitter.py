"""Strobe-path random jitter from .noise at the clock driver's input."""

import resource

import numpy as np

from . import measure, ngspice, strobe

CODE = 0
NODE = "xpath.d2s"
START = 1e-9
STOP = 6e-9
TMAX = 10e-12
PERIOD = 1e-9
SLOPE_PERIODS = 3

NOISE_START = 1e6
NOISE_STOP = 100e9
NOISE_POINTS_PER_DECADE = 20

OP_TABLE = "crossing.txt"
NOISE_TABLE = "noise.txt"
TRAN_TABLE = "edges.txt"


def read_crossing(path):
    """The driver input's DC level and the trim at the balanced operating point."""
    lines = path.read_text().split("\n") if path.exists() else []
    if len(lines) < 2 or lines[0].split() != ["crossing", "trim"]:
        raise ValueError(f"{path}: no crossing level written")
    try:
        level, trim = (float(x) for x in lines[1].split())
    except ValueError as exc:
        raise ValueError(f"{path}: unparsed line {lines[1]!r}") from exc
    if not (np.isfinite(level) and np.isfinite(trim)):
        raise ValueError(f"{path}: a level is not finite")
    return level, trim


def rms_noise(freq, density, low=NOISE_START):
    """Rms of a noise density (V per root Hz) from low to the last frequency.

    Drift below low is slower than a training run and is left out. The density
    at the last frequency must have fallen to a tenth of its peak, or the band
    is cut short and the figure would be too small."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("freq and density must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("a frequency or density is not finite")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise ValueError("frequencies must rise and densities be non-negative")
    if freq[0] > low:
        raise ValueError(f"the noise run starts at {freq[0]:.3g} Hz, above {low:.3g} Hz")
    if density[-1] > 0.1 * density.max():
        raise ValueError("the density has not rolled off by the last frequency")
    keep = freq >= low
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, freq[keep])))


def edge_slopes(t, v, level, start):
    """Mean slope (V/s) of the rising and of the falling crossings of level after start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    slopes = {}
    for edge in ("rise", "fall"):
        times = measure.crossings(t, v, level, edge)
        times = times[times >= start]
        if times.size == 0:
            raise ValueError(f"no {edge} crossing of {level:.4g} V after {start:.4g} s")
        k = np.searchsorted(t, times)
        if np.any(k < 1) or np.any(k >= len(t)):
            raise ValueError("a crossing lies at the end of the record")
        slopes[edge] = float(np.mean((v[k] - v[k - 1]) / (t[k] - t[k - 1])))
    if slopes["rise"] <= 0 or slopes["fall"] >= 0:
        raise ValueError("edge slopes have the wrong sign")
    return slopes


def jitter(noise_rms, slopes):
    """Rms jitter of the slower edge: the noise divided by the smaller slope."""
    if not np.isfinite(noise_rms) or noise_rms <= 0:
        raise ValueError("noise must be finite and positive")
    slowest = min(abs(slopes["rise"]), abs(slopes["fall"]))
    if not np.isfinite(slowest) or slowest <= 0:
        raise ValueError("slopes must be finite and non-zero")
    return noise_rms / slowest


def deck(ctx, code=CODE):
    return ngspice.fill(
        ctx.template("strobe_jitter"),
        includes=ctx.includes("dqs_path"),
        vdd=f"{ctx.vdd:g}",
        mid=f"{ctx.vdd / 2:g}",
        start=f"{START:g}",
        stop=f"{STOP:g}",
        tmax=f"{TMAX:g}",
        codes=strobe.code_sources(code, ctx.vdd),
        loads=strobe.lumped_loads(),
        node=NODE,
        points=NOISE_POINTS_PER_DECADE,
        fstart=f"{NOISE_START:g}",
        fstop=f"{NOISE_STOP:g}",
        op_table=OP_TABLE,
        noise_table=NOISE_TABLE,
        tran_table=TRAN_TABLE,
    )


def run(ctx):
    """Report strobe_rj_ps_rms at code 0 and return it in seconds.

    The path is held with both pads at the crossing, so every stage sits at its
    switching point and .noise gives the driver input's noise as if every stage
    were crossing at once. That overstates the noise of the early stages, which
    are limiting by the time the last ones cross, so the figure is an upper estimate.
    The edges are then timed with the trim held where the noise was found."""
    folder = ctx.workdir / "jitter"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ctx.simulate("jitter", deck(ctx))
    ctx.report("jitter_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)
    try:
        level, trim = read_crossing(folder / OP_TABLE)
        spectrum = ngspice.read_table(folder / NOISE_TABLE)
        noise = rms_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
        edges = ngspice.read_table(folder / TRAN_TABLE)
        slopes = edge_slopes(edges["time"], edges[f"v({NODE})"], level, STOP - SLOPE_PERIODS * PERIOD)
        rj = jitter(noise, slopes)
    except (KeyError, ValueError) as exc:
        raise ngspice.SimulationError(f"strobe jitter: {exc}") from exc
    ctx.report("strobe_crossing_v", level)
    ctx.report("strobe_trim_v", trim)
    ctx.report("strobe_noise_mv_rms", noise * 1e3)
    ctx.report("strobe_rise_slope_v_per_ns", slopes["rise"] * 1e-9)
    ctx.report("strobe_fall_slope_v_per_ns", slopes["fall"] * 1e-9)
    ctx.report("strobe_rj_ps_rms", rj * 1e12)
    return rj
