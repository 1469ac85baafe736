"""Strobe-path random jitter from .noise: the path at code 0, and one buffer for each tap beyond it."""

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
TAP_OUT_TABLE = "buffer_out_noise.txt"
TAP_IN_TABLE = "buffer_in_noise.txt"
GAIN_TABLE = "buffer_gain.txt"

# buffer 1 is timed, the first one fed by another buffer; code[1:0] are fine steps
LINE = "xpath.xdline"
TIMED_BUFFER = 1
FINE_BITS = 2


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


def own_noise(freq, out_density, in_density, gain, low=NOISE_START):
    """Rms of the noise a stage adds: its output's noise less its input's carried by its gain.

    Densities are V per root Hz and gain a magnitude, all on the same frequencies. Where the
    difference comes out negative, the gain from the strobe's source has picked up another
    path into the output (at ff the held path's common mode rings between 30 MHz and 1 GHz),
    so the whole output noise is counted there as the stage's own, an upper estimate."""
    freq = np.asarray(freq, dtype=float)
    arrays = [np.asarray(x, dtype=float) for x in (out_density, in_density, gain)]
    if any(x.shape != freq.shape for x in arrays):
        raise ValueError("frequencies, densities and gain must be equal 1-D arrays")
    out_density, in_density, gain = arrays
    rms_noise(freq, out_density, low)
    rms_noise(freq, in_density, low)
    if not np.all(np.isfinite(gain)) or np.any(gain < 0):
        raise ValueError("the gain must be finite and not negative")
    out_power = out_density ** 2
    own = out_power - (gain * in_density) ** 2
    own = np.where(own < 0, out_power, own)
    keep = freq >= low
    power = np.trapezoid(own[keep], freq[keep])
    if not power > 0:
        raise ValueError("the stage adds no noise of its own")
    return float(np.sqrt(power))


def trained_jitter(path_s, buffer_s, code):
    """Rms jitter of the path at code: code 0's path and one buffer's own jitter for every tap
    that code adds, in quadrature."""
    for name, value in (("path", path_s), ("buffer", buffer_s)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} jitter must be finite and positive")
    if not 0 <= code < 2 ** strobe.CODE_BITS:
        raise ValueError(f"code {code} out of range")
    return float(np.sqrt(path_s ** 2 + (code >> FINE_BITS) * buffer_s ** 2))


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


def buffer_nodes(tap=TIMED_BUFFER):
    """The differential output of a delay buffer and of the buffer that drives it, less p and n."""
    if not 1 <= tap < 2 ** (strobe.CODE_BITS - FINE_BITS):
        raise ValueError(f"buffer {tap} has no buffer before it")
    return f"{LINE}.tap{tap}", f"{LINE}.tap{tap - 1}"


def deck(ctx, code=CODE, path=True, buffer=False):
    tap_out, tap_in = buffer_nodes()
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
        path=int(path),
        buffer=int(buffer),
        tap_out=tap_out,
        tap_in=tap_in,
        tap_out_table=TAP_OUT_TABLE,
        tap_in_table=TAP_IN_TABLE,
        gain_table=GAIN_TABLE,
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


def buffer_jitter(folder):
    """One delay buffer's own rms jitter (s) from a deck run with buffer set, and its noise (V)."""
    try:
        out = ngspice.read_table(folder / TAP_OUT_TABLE)
        into = ngspice.read_table(folder / TAP_IN_TABLE)
        gain = ngspice.read_table(folder / GAIN_TABLE)
        freq = out["frequency"]
        for table in (into, gain):
            if table["frequency"].shape != freq.shape or not np.allclose(table["frequency"], freq, rtol=1e-6):
                raise ValueError("the noise and gain runs differ in frequency")
        noise = own_noise(freq, out["onoise_spectrum"], into["onoise_spectrum"], gain["tap_gain"])
        edges = ngspice.read_table(folder / TRAN_TABLE)
        tap_out, _ = buffer_nodes()
        swing = edges[f"v({tap_out}p)"] - edges[f"v({tap_out}n)"]
        slopes = edge_slopes(edges["time"], swing, 0.0, STOP - SLOPE_PERIODS * PERIOD)
        return jitter(noise, slopes), noise
    except (KeyError, ValueError) as exc:
        raise ngspice.SimulationError(f"buffer jitter in {folder}: {exc}") from exc


def run_trained(ctx, code, path_s):
    """Report the path's jitter at the trained code and return it in seconds.

    The deck is run again at that code, and the buffer after the first is timed there by its
    own noise and its own edge. Code 0's path holds one buffer, and each tap that code adds
    puts one more in series, so their jitters add in quadrature to code 0's figure."""
    name = f"jitter_code{code}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ctx.simulate(name, deck(ctx, code, path=False, buffer=True))
    ctx.report("jitter_trained_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)
    buffer_s, noise = buffer_jitter(ctx.workdir / name)
    try:
        rj = trained_jitter(path_s, buffer_s, code)
    except ValueError as exc:
        raise ngspice.SimulationError(f"strobe jitter at code {code}: {exc}") from exc
    ctx.report("strobe_buffer_noise_mv_rms", noise * 1e3)
    ctx.report("strobe_buffer_rj_ps_rms", buffer_s * 1e12)
    ctx.report("rj_code", code)
    ctx.report("rj_trained_ps_rms", rj * 1e12)
    return rj
