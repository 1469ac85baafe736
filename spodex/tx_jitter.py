"""Transmitter random jitter from .noise: the DQ pin's last ser8 stage, predriver and driver, and the strobe's."""

import resource

import numpy as np

from . import jitter, ngspice
from .measure import rss

START = 1e-9
PERIOD = 1e-9
CLOCK_EDGE = 40e-12
STOP = 6e-9
TMAX = 5e-12
SLOPE_PERIODS = 3

# The servo that holds the pad at its crossing left it 20 uV off at tt with this gain.
SERVO_GAIN = 1e3
HELD_TOLERANCE = 1e-3

# A held node is tied to its operating point through this resistor for one noise run
# and left free through HOLD_OPEN for the others.
HOLD = 1.0
HOLD_OPEN = 1e15

LEVEL_TABLE = "levels.txt"
TRAN_TABLE = "edges.txt"
STAGE_TABLE = "stages.txt"


# One node a stage, in the order the edge passes them. For a stage's noise run every
# other node is held, so the node carries its own devices' noise alone. Held at the
# pad's crossing as a whole, the chain's gain from ck1g to the pad is about 8e6 at
# 1 MHz, and the predriver's and ck_split's loops carry noise around partial holds.
DQ_NODES = (
    "xsplit_3.x1", "xsplit_3.x2", "ck_3", "ckb_3", "xmux_3.m", "serial",
    "xpredrv.n1", "xpredrv.g1", "pu_n", "xpredrv.g2", "pd", "pad",
)


def dqs_nodes(side):
    """The nodes of one strobe pad's stages, t or c, as tx_dqs and dqs_drv name them."""
    top = "xdqs"
    drv = f"{top}.xdrv"
    return (
        f"{top}.xsplit_{side}.x1", f"{top}.xsplit_{side}.x2", f"{top}.ck_{side}", f"{top}.ckb_{side}",
        f"{top}.xmux_{side}.m", f"{top}.d_{side}", f"{drv}.n1{side}", f"{drv}.g1{side}",
        f"{drv}.pu_n_{side}", f"{drv}.g2{side}", f"{drv}.pd_{side}", side,
    )


def noise_table(index):
    return f"noise_{index}.txt"


def hold_lines(nodes):
    lines = []
    for k, node in enumerate(nodes):
        lines.append(f"Vhold_{k} hold_{k} 0 0")
        lines.append(f"Rhold_{k} hold_{k} {node} {HOLD_OPEN:g} noisy=0")
    return "\n".join(lines)


def noise_runs(nodes, source, points, fstart, fstop):
    """The control lines: the operating point, its levels, then one noise run a stage."""
    lines = ["op", f'echo "stage node level" > {LEVEL_TABLE}']
    for k, node in enumerate(nodes):
        lines.append(f'echo "{k} {node} $&v({node})" >> {LEVEL_TABLE}')
    for k, node in enumerate(nodes):
        lines.append(f"alter Vhold_{k} dc = $&v({node})")
    for k, node in enumerate(nodes):
        others = [j for j in range(len(nodes)) if j != k]
        lines += [f"alter Rhold_{j} {HOLD:g}" for j in others]
        lines.append(f"noise v({node}) {source} dec {points} {fstart:g} {fstop:g}")
        lines.append("setplot previous")
        lines.append(f"wrdata {noise_table(k)} onoise_spectrum")
        lines += [f"alter Rhold_{j} {HOLD_OPEN:g}" for j in others]
    return "\n".join(lines)


def read_levels(path, nodes):
    """Each stage node's level at the held point, from the deck's own table, in stage order."""
    lines = path.read_text().split("\n") if path.exists() else []
    if not lines or lines[0].split() != ["stage", "node", "level"]:
        raise ValueError(f"{path}: no level table written")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != len(nodes):
        raise ValueError(f"{path}: {len(rows)} levels for {len(nodes)} stages")
    levels = []
    for k, (row, node) in enumerate(zip(rows, nodes)):
        if len(row) != 3 or row[0] != str(k) or row[1] != node:
            raise ValueError(f"{path}: unparsed line {' '.join(row)!r} where stage {k} ({node}) belongs")
        try:
            level = float(row[2])
        except ValueError as exc:
            raise ValueError(f"{path}: unparsed level {row[2]!r} of {node}") from exc
        if not np.isfinite(level):
            raise ValueError(f"{path}: the level of {node} is not finite")
        levels.append(level)
    return levels


def quadrature(*values):
    """Independent rms figures added in quadrature; each must be finite and positive."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("every part must be finite and positive")
    return rss(values)


def crossing_jitter(true_s, comp_s, true_slope, comp_slope):
    """Rms jitter of a differential crossing from each pad's own jitter and slope.

    The pads cross each other where the slope-weighted mean of their own crossing
    times falls, so independent pads add with those weights."""
    values = np.array([true_s, comp_s, true_slope, comp_slope], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("jitters and slope magnitudes must be finite and positive")
    return float(np.hypot(true_slope * true_s, comp_slope * comp_s) / (true_slope + comp_slope))


def node_slopes(edges, nodes, levels, start):
    """Each node's rising and falling slopes (V/s) at its own level after start."""
    return {node: jitter.edge_slopes(edges["time"], edges[f"v({node})"], level, start)
            for node, level in zip(nodes, levels)}


def stage_figures(folder, nodes, slopes):
    """Each stage's own noise (V rms), slower slope (V/s) and jitter (s), in stage order."""
    figures = []
    for k, node in enumerate(nodes):
        spectrum = ngspice.read_table(folder / noise_table(k))
        noise = jitter.rms_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
        slowest = min(abs(slopes[node]["rise"]), abs(slopes[node]["fall"]))
        figures.append((node, noise, slowest, jitter.jitter(noise, slopes[node])))
    return figures


def deck(ctx, template, levels, nodes, start_nodes, **markers):
    return ngspice.fill(
        ctx.template(template),
        **markers,
        includes=ctx.includes(*levels),
        vdd=f"{ctx.vdd:g}",
        mid=f"{ctx.vdd / 2:g}",
        servo_gain=f"{SERVO_GAIN:g}",
        start=f"{START:g}",
        clock_edge=f"{CLOCK_EDGE:g}",
        clock_high=f"{PERIOD / 2 - CLOCK_EDGE:g}",
        period=f"{PERIOD:g}",
        holds=hold_lines(nodes),
        nodesets=" ".join(f"v({node})={ctx.vdd / 2:g}" for node in start_nodes),
        noise_runs=noise_runs(nodes, "Vinput", jitter.NOISE_POINTS_PER_DECADE, jitter.NOISE_START,
                              jitter.NOISE_STOP),
        stop=f"{STOP:g}",
        tmax=f"{TMAX:g}",
        tran_table=TRAN_TABLE,
        tran_nodes=" ".join(f"v({node})" for node in nodes),
    )


def write_stages(path, figures):
    lines = ["stage noise_mv_rms slope_v_per_ns rj_ps_rms"]
    lines += [f"{node} {noise * 1e3:.6g} {slope * 1e-9:.6g} {rj * 1e12:.6g}" for node, noise, slope, rj in figures]
    path.write_text("\n".join(lines) + "\n")


def simulate(ctx, name, template, levels, nodes, pad, start_nodes, **markers):
    """Run one deck; return its stage figures and each node's slopes.

    The servo must have put the pad at the crossing, or nothing is timed."""
    log = ctx.simulate(name, deck(ctx, template, levels, nodes, start_nodes, **markers))
    folder = ctx.workdir / name
    # A failed operating point leaves its last iterate behind without an error.
    if "source stepping failed" in log.lower():
        raise ngspice.SimulationError(f"{name}: an operating point did not converge")
    try:
        held = dict(zip(nodes, read_levels(folder / LEVEL_TABLE, nodes)))
        if abs(held[pad] - ctx.vdd / 2) > HELD_TOLERANCE:
            raise ValueError(f"{pad} was held at {held[pad]:.6g} V, not at the crossing")
        edges = ngspice.read_table(folder / TRAN_TABLE)
        start = STOP - SLOPE_PERIODS * PERIOD
        slopes = node_slopes(edges, nodes, [held[node] for node in nodes], start)
        figures = stage_figures(folder, nodes, slopes)
    except (KeyError, ValueError) as exc:
        raise ngspice.SimulationError(f"{name}: {exc}") from exc
    write_stages(folder / STAGE_TABLE, figures)
    return figures, slopes


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def measure(ctx):
    """Report both transmitters' jitter and return the DQ's and the strobe's in seconds.

    Every stage node sits near its switching point at once, and each is timed by its own
    noise over its own slower edge. A stage that has finished switching by the time the
    pad crosses adds nothing in the real chain, so the figure is an upper estimate, as is
    counting both the pull-up and the pull-down branch of the predriver."""
    before = cpu()
    figures, slopes = simulate(ctx, "tx_jitter", "tx_jitter", ("chan_4mm",), DQ_NODES, "pad", DQ_NODES)
    try:
        dq = quadrature(*(rj for _, _, _, rj in figures))
        noise = quadrature(*(noise for _, noise, _, _ in figures))
    except ValueError as exc:
        raise ngspice.SimulationError(f"tx_jitter: {exc}") from exc
    middle = cpu()
    ctx.report("tx_jitter_cpu_s", middle - before)
    ctx.report("tx_stage_noise_mv_rms", noise * 1e3)
    ctx.report("tx_pad_noise_mv_rms", figures[-1][1] * 1e3)
    ctx.report("tx_pad_rise_slope_v_per_ns", slopes["pad"]["rise"] * 1e-9)
    ctx.report("tx_pad_fall_slope_v_per_ns", slopes["pad"]["fall"] * 1e-9)
    ctx.report("tx_rj_ps_rms", dq * 1e12)

    sides, noise = {}, []
    for side, sign in (("t", "+"), ("c", "-")):
        figures, slopes = simulate(ctx, f"dqs_jitter_{side}", "dqs_jitter", ("tx_dqs", "chan_4mm"),
                                   dqs_nodes(side), side, dqs_nodes("t") + dqs_nodes("c"), held_pad=side, sign=sign)
        try:
            sides[side] = (quadrature(*(rj for _, _, _, rj in figures)),
                           min(abs(slopes[side]["rise"]), abs(slopes[side]["fall"])))
        except ValueError as exc:
            raise ngspice.SimulationError(f"dqs_jitter_{side}: {exc}") from exc
        noise += [value for _, value, _, _ in figures]
        ctx.report(f"dqs_{side}_rise_slope_v_per_ns", slopes[side]["rise"] * 1e-9)
        ctx.report(f"dqs_{side}_fall_slope_v_per_ns", slopes[side]["fall"] * 1e-9)
    try:
        (true_s, true_slope), (comp_s, comp_slope) = sides["t"], sides["c"]
        dqs = crossing_jitter(true_s, comp_s, true_slope, comp_slope)
        noise = quadrature(*noise)
    except ValueError as exc:
        raise ngspice.SimulationError(f"dqs_jitter: {exc}") from exc
    ctx.report("dqs_jitter_cpu_s", cpu() - middle)
    ctx.report("dqs_stage_noise_mv_rms", noise * 1e3)
    ctx.report("dqs_t_rj_ps_rms", true_s * 1e12)
    ctx.report("dqs_c_rj_ps_rms", comp_s * 1e12)
    ctx.report("dqs_tx_rj_ps_rms", dqs * 1e12)
    return dq, dqs


def run(ctx):
    """Both transmitters' decks alone, as a bench of their own."""
    before = cpu() + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    measure(ctx)
    ctx.report("cpu_s", cpu() + resource.getrusage(resource.RUSAGE_SELF).ru_utime - before)
