"""Vref settling on the search's schedule, with the pin's two samplers clocked as its kickback.

The deck starts at the mid code that reset leaves settled, jumps to code 0 as the first Vref trial
does, and then takes the sweep's first one-LSB step. Vref is read just before every sampler's clock
edge, which is what a comparator sees when it decides."""

import re
import resource

import numpy as np

from . import ngspice
from .prbs import prbs7
# the pin receiver clocked and loaded as the sampler bench's timing deck does it
from .sampler import CLK_DELAY, EDGE, LOAD, PERIOD, UI

ROOT = ngspice.ROOT

MID_CODE = 32
JUMP_CODE = 0
STEP_CODE = 1
JUMP_AT = 2e-9
JUMP_HOLD = 104e-9
# The one-LSB step settles in 5 to 5.5 ns at the corners, and a settle time needs CONFIRM
# after it, so 24 ns leaves room for a step almost three times as slow.
STEP_HOLD = 24e-9

PIN_EDGE = 50e-12
READ_BEFORE_EDGE = 5e-12
STEP = "5p"
TMAX = "50p"

WORD = 8e-9

# A settle time needs this long inside half an LSB after it, or the run cannot tell.
CONFIRM = 8e-9

# The jump's time constant is fitted where its error is between these fractions of the jump, above
# the kickback ripple and past the start, where the select tree's switches are at mid-rail.
TAIL = (0.4, 0.02)
TAU_GRID = np.geomspace(0.5e-9, 500e-9, 400)

TABLE = "vref_settle.txt"

DECK = """\
rx_vref settling on the search's schedule, both samplers clocked on PRBS7
@INCLUDES@
Vdd_rx vdd_rx 0 @VDD@
@CODE_SOURCES@
Vpin_src pin_src 0 pwl(@PIN_PWL@)
Rpin pin_src pin 50
Vclk_e clk_e_src 0 pulse(0 @VDD@ @CLK_DELAY@ @EDGE@ @EDGE@ @CLK_HIGH@ @PERIOD@)
Rclk_e clk_e_src clk_e 100
Vclk_o clk_o_src 0 pulse(@VDD@ 0 @CLK_DELAY@ @EDGE@ @EDGE@ @CLK_HIGH@ @PERIOD@)
Rclk_o clk_o_src clk_o 100
xrx pin code5 code4 code3 code2 code1 code0 clk_e clk_o q_e q_o vdd_rx 0 rx_dq
Cq_e q_e 0 @LOAD@
Cq_o q_o 0 @LOAD@
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @STEP@ @STOP@ 0 @TMAX@
wrdata @TABLE@ v(xrx.vref)
.endc
.end
"""


class SettleError(ValueError):
    pass


# the search's schedule, read from the sequencer

def schedule(seq_path=ROOT / "rtl" / "seq.sv"):
    """Settling words of a Vref trial after a one-LSB step and after a jump, from seq.sv's defaults."""
    text = seq_path.read_text()
    words = {}
    for name in ("TRIAL_SETTLE", "VREF_HOLDOFF"):
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise SettleError(f"{seq_path}: no single default for {name}")
        words[name] = int(found[0])
    return {"step_s": words["TRIAL_SETTLE"] * WORD, "jump_s": (words["VREF_HOLDOFF"] + words["TRIAL_SETTLE"]) * WORD}


# deck

def code_times():
    """Code and the time it is applied, in order."""
    return [(MID_CODE, 0.0), (JUMP_CODE, JUMP_AT), (STEP_CODE, JUMP_AT + JUMP_HOLD)]


def stop_time():
    return JUMP_AT + JUMP_HOLD + STEP_HOLD


def code_sources(vdd):
    lines = []
    for bit in range(5, -1, -1):
        points = []
        level = None
        for code, at in code_times():
            new = vdd if code >> bit & 1 else 0.0
            if level is None:
                points.append(f"0 {new:g}")
            elif new != level:
                points.append(f"{at * 1e9:.4f}n {level:g} {(at + EDGE) * 1e9:.4f}n {new:g}")
            level = new
        lines.append(f"Vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def pin_pwl(vdd, stop):
    bits = prbs7(int(np.ceil(stop / UI)) + 2)
    points = [f"0 {vdd * bits[0]:g}"]
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            at = k * UI
            points.append(f"{(at - PIN_EDGE / 2) * 1e12:.1f}p {vdd * bits[k - 1]:g} "
                          f"{(at + PIN_EDGE / 2) * 1e12:.1f}p {vdd * bits[k]:g}")
    return " ".join(points)


def deck(ctx):
    return ngspice.fill(
        DECK,
        includes=ctx.includes("rx_dq"),
        vdd=f"{ctx.vdd:g}",
        code_sources=code_sources(ctx.vdd),
        pin_pwl=pin_pwl(ctx.vdd, stop_time()),
        clk_delay=f"{CLK_DELAY:g}",
        edge=f"{EDGE:g}",
        clk_high=f"{PERIOD / 2 - EDGE:g}",
        period=f"{PERIOD:g}",
        load=LOAD,
        step=STEP,
        tmax=TMAX,
        stop=f"{stop_time():g}",
        table=TABLE,
    )


# measurements

def edge_samples(t, v, edges, before=READ_BEFORE_EDGE):
    """Vref just before each sampling edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise SettleError("time and Vref must be equal finite 1-D arrays")
    if np.any(np.diff(t) <= 0):
        raise SettleError("time does not increase")
    at = edges - before
    if at.size == 0 or at.min() < t[0] or at.max() > t[-1]:
        raise SettleError("sampling edges fall outside the simulated time")
    return np.interp(at, t, v)


def fit_exponential(times, values, start):
    """Least-squares first-order response v = final + a exp(-(t - start) / tau).

    Returns (final, a, tau). tau is searched on a fixed grid and refined around its best point;
    one at the grid's edge means the data hold no usable decay."""
    times = np.asarray(times, dtype=float) - start
    values = np.asarray(values, dtype=float)
    if times.size < 8 or times.shape != values.shape or not np.all(np.isfinite(values)):
        raise SettleError("too few samples to fit a time constant")
    if np.ptp(values) == 0:
        raise SettleError("the samples do not change")

    def solve(tau):
        basis = np.column_stack((np.ones_like(times), np.exp(-times / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = values - basis @ coefficients
        return float(residual @ residual), coefficients

    costs = np.array([solve(tau)[0] for tau in TAU_GRID])
    best = int(np.argmin(costs))
    if best in (0, TAU_GRID.size - 1):
        raise SettleError(f"no decay inside {TAU_GRID[0] * 1e9:g} to {TAU_GRID[-1] * 1e9:g} ns")
    fine = np.geomspace(TAU_GRID[best - 1], TAU_GRID[best + 1], 200)
    tau = fine[int(np.argmin([solve(x)[0] for x in fine]))]
    _, (final, amplitude) = solve(tau)
    return float(final), float(amplitude), float(tau)


def settle_time(times, values, target, tolerance, start, confirm=CONFIRM):
    """Time from start until Vref stays within tolerance of target to the end of the record.

    The record must hold at least `confirm` of settled samples after that, or it cannot tell."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0 or times.shape != values.shape or not tolerance > 0:
        raise SettleError("no samples, or a tolerance that is not positive")
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if outside.size == 0:
        raise SettleError("Vref was inside the tolerance before the step; the step is not seen")
    last = outside[-1]
    if last == times.size - 1 or times[-1] - times[last + 1] < confirm:
        raise SettleError(f"Vref is not within {tolerance * 1e3:.2f} mV of its final value for "
                          f"{confirm * 1e9:g} ns before the record ends")
    return float(times[last + 1] - start)


def tail_fit(times, values, start, jump):
    """First-order fit of a large step where its error is inside TAIL of the jump.

    Returns (final, a, tau, origin) for v = final + a exp(-(t - origin) / tau)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    final, _, _ = fit_exponential(times, values, start)
    error = np.abs(values - final)
    inside = (error <= TAIL[0] * abs(jump)) & (error >= TAIL[1] * abs(jump))
    if not inside.any():
        raise SettleError("the jump never passes through its fitted tail")
    first = int(np.argmax(inside))
    keep = slice(first, times.size)
    return fit_exponential(times[keep], values[keep], times[first]) + (float(times[first]),)


def equivalent_tau(settle, start_error_lsb):
    """The first-order time constant that takes start_error_lsb down to half an LSB in settle."""
    if not settle > 0 or not start_error_lsb > 0.5:
        raise SettleError("a settle time needs a positive time and a start more than half an LSB away")
    return settle / np.log(2 * start_error_lsb)


def settling(t, v, line):
    """Settling figures from the deck's Vref record (time, volts) and the DAC's static line.

    The one-LSB step ends at the jump's settled value plus the line's step from code 0 to 1. Its
    own record is too short, and too disturbed by the gates that change over, to fit an end."""
    line = np.asarray(line, dtype=float)
    if line.ndim != 1 or line.size < 2 or not np.all(np.isfinite(line)):
        raise SettleError("the DAC's line must hold finite values")
    lsb = (line[-1] - line[0]) / (line.size - 1)
    if not lsb > 0:
        raise SettleError("the LSB must be positive")
    edges = CLK_DELAY + np.arange(0.0, stop_time() - CLK_DELAY, UI)
    edges = edges[edges < stop_time() - EDGE]
    samples = edge_samples(t, v, edges)
    step_at = JUMP_AT + JUMP_HOLD

    # from mid code down to code 0
    held = (edges > JUMP_AT) & (edges <= step_at)
    jump_final, jump_size, _ = fit_exponential(edges[held], samples[held], JUMP_AT)
    if not 20 * lsb < jump_size:
        raise SettleError(f"the jump to code {JUMP_CODE} moved Vref by {-jump_size * 1e3:.1f} mV")
    jump_settle = settle_time(edges[held], samples[held], jump_final, lsb / 2, JUMP_AT)
    tail_final, tail_size, jump_tau, origin = tail_fit(edges[held], samples[held], JUMP_AT, jump_size)
    settled = held & (edges > JUMP_AT + jump_settle)
    fitted = tail_final + tail_size * np.exp(-(edges[settled] - origin) / jump_tau)
    ripple = float(np.ptp(samples[settled] - fitted))

    # One LSB up. The gates that change over kick Vref first, so the step is no first-order
    # response; its time constant for the model is the first-order one that settles as late.
    after = edges > step_at
    rise = line[STEP_CODE] - line[JUMP_CODE]
    if not 0.5 * lsb < rise < 2 * lsb:
        raise SettleError("the line's first step is not about one LSB")
    step_final = jump_final + rise
    step_settle = settle_time(edges[after], samples[after], step_final, lsb / 2, step_at)
    step_tau = equivalent_tau(step_settle, rise / lsb)
    return {
        "step_settle_s": step_settle,
        "step_tau_s": step_tau,
        "jump_settle_s": jump_settle,
        "jump_tau_s": jump_tau,
        "tau_s": max(step_tau, equivalent_tau(jump_settle, jump_size / lsb)),
        "ripple_v": ripple,
    }


def run(ctx, vref_v):
    """Report Vref's settling at ctx's corner; return the time constant for the model.

    vref_v is the DAC's line from the sampler bench's sweep, for its LSB."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ctx.simulate("vref_settle", deck(ctx))
    table = ngspice.read_table(ctx.workdir / "vref_settle" / TABLE)
    try:
        found = settling(table["time"], table["v(xrx.vref)"], vref_v)
        trial = schedule()
    except (KeyError, SettleError) as exc:
        raise ngspice.SimulationError(f"Vref settling: {exc}") from exc

    ctx.report("vref_settle_ns", found["jump_settle_s"] * 1e9)
    ctx.report("vref_settle_words_ns", trial["jump_s"] * 1e9)
    ctx.report("vref_step_settle_ns", found["step_settle_s"] * 1e9)
    ctx.report("vref_step_words_ns", trial["step_s"] * 1e9)
    ctx.report("vref_jump_tau_ns", found["jump_tau_s"] * 1e9)
    ctx.report("vref_step_tau_ns", found["step_tau_s"] * 1e9)
    ctx.report("vref_tau_ns", found["tau_s"] * 1e9)
    ctx.report("vref_ripple_mv", found["ripple_v"] * 1e3)
    ctx.report("vref_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)
    return found["tau_s"]
