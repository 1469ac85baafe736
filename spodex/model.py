"""The model bench: block benches at the corner, the parameter file, training and the 1e-12 window."""

import dataclasses
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import linkmodel, ngspice, stateye
from .linkmodel import BlockParams

PARAMS_FILE = "params.txt"
WINDOW_PARAMS_FILE = "window_params.txt"


class CpuLog:
    """CPU seconds of this process and its simulators, part by part."""

    def __init__(self):
        self.parts = {}
        self._last = self._now()

    @staticmethod
    def _now():
        return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                + resource.getrusage(resource.RUSAGE_SELF).ru_utime)

    def mark(self, name):
        now = self._now()
        self.parts[name] = self.parts.get(name, 0.0) + now - self._last
        self._last = now

    @property
    def total(self):
        return sum(self.parts.values())


def required(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"block benches did not report {missing}")
    return [figures[name] for name in names]


def strobe_path_delays(line_ps, code0_ps):
    """The delay line's sweep placed by the whole path's delay at code 0, in seconds."""
    line = np.asarray(line_ps, dtype=float)
    if line.shape != (linkmodel.DLY_CODES,) or not np.all(np.isfinite(line)):
        raise ValueError(f"the delay line needs {linkmodel.DLY_CODES} finite delays")
    return (line - line[0] + code0_ps) * 1e-12


def block_params(ctx, full_sweep, cpu):
    """Run the block benches at ctx's corner and gather their figures as BlockParams."""
    from . import dline, jitter, sampler, steps, strobe, tx, tx_jitter, vref

    tx.run(ctx)
    cpu.mark("tx")
    far, origin, dqs_far = steps.run(ctx)
    cpu.mark("steps")
    rx = sampler.run(ctx)
    cpu.mark("sampler")
    vref_tau = vref.run(ctx, rx["vref_v"])
    cpu.mark("vref")
    line = dline.run(ctx) if full_sweep else dline.run_short(ctx)
    cpu.mark("dline")
    start = strobe.simulate_code(ctx, 0, strobe.lumped_loads())
    ctx.report("strobe_delay_code0_ps", start["strobe_delay_ps"])
    ctx.report("duty_code0_pct", start["duty_pct"])
    cpu.mark("strobe")
    rj = jitter.run(ctx)
    cpu.mark("jitter")
    dq_rj, dqs_rj = tx_jitter.measure(ctx)
    cpu.mark("tx jitter")

    even, odd = required(ctx.figures, "ser8_even_ui_ps", "ser8_odd_ui_ps")
    return BlockParams(
        ui_s=linkmodel.UI,
        step_dt_s=far.step_dt_s,
        dq_rise_v=far.dq_rise_v,
        dq_fall_v=far.dq_fall_v,
        dq_low_v=far.dq_low_v,
        dq_high_v=far.dq_high_v,
        even_width_s=even * 1e-12,
        odd_width_s=odd * 1e-12,
        xt_rise_v=far.xt_rise_v,
        xt_fall_v=far.xt_fall_v,
        xt_origin_s=origin,
        dqs_far_s=dqs_far,
        dline_s=strobe_path_delays(line, start["strobe_delay_ps"]),
        duty_pct=start["duty_pct"],
        vref_v=rx["vref_v"],
        offset_vref_v=rx["offset_vref_v"],
        offset_even_v=rx["offset_even_v"],
        offset_odd_v=rx["offset_odd_v"],
        aperture_s=rx["aperture_s"],
        noise_v_rms=rx["noise_v_rms"],
        hysteresis_vref_v=rx["hysteresis_vref_v"],
        hysteresis_v=rx["hysteresis_v"],
        # the strobe path at code 0 and both transmitters, independent sources
        rj_s_rms=tx_jitter.quadrature(rj, dq_rj, dqs_rj),
        vref_tau_s=vref_tau,
    )


def title(ctx, full_sweep):
    sweep = "full delay sweep" if full_sweep else "32 taps and one tap's fine steps"
    return (f"spodex.model from the schematic block benches at {ctx.corner} ({ctx.vdd:g} V, {ctx.temp:g} C), "
            f"{sweep}, random jitter of the strobe path and both transmitters in quadrature")


@dataclass
class Prepared:
    params: BlockParams
    params_path: Path
    training: dict
    cpu: CpuLog

    @property
    def codes_path(self):
        return self.training["codes_path"]


def prepare(ctx, full_sweep):
    """Block benches, the parameter file in the run folder, and the logic trained on it."""
    cpu = CpuLog()
    params = block_params(ctx, full_sweep, cpu)
    path = Path(ctx.workdir) / PARAMS_FILE
    linkmodel.write_params(path, params, title(ctx, full_sweep))
    cpu.mark("parameters")

    from . import logic
    training = logic.train(path, Path(ctx.workdir) / "logic")
    cpu.mark("training")
    return Prepared(params, path, training, cpu)


# The eye is taller than the Vref range at the eye's centre, so only rows near its crossings have
# pass regions that end inside the range; we scan every other delay code to reach them.
SCAN_DLY_STEP = 2


def scan_offset_mv(prepared, pin=0):
    from . import logic

    codes = logic.read_codes(prepared.codes_path)
    folder = prepared.params_path.parent / "logic"
    scan = logic.eyescan(prepared.params_path, folder, codes, dly_step=SCAN_DLY_STEP, vref_step=1,
                         dly_range=(0, linkmodel.DLY_CODES - 1), executable=logic.executable_for(folder))
    vref = prepared.params.vref_v[scan["vref_codes"]]
    return logic.offset_difference_mv(scan["maps"][(pin, "even")], scan["maps"][(pin, "odd")], vref)


def run(ctx):
    """The model bench."""
    prepared = prepare(ctx, full_sweep=True)
    params, training, cpu = prepared.params, prepared.training, prepared.cpu

    # the delay line's rows come from the sweep at both sampler clocks
    required(ctx.figures, "dline_span_ps", "dline_min_step_ps", "dline_max_step_ps")

    # training, then the strobe path's jitter at the trained code
    ctx.report("train_time_us", training["train_time_us"])
    ctx.report("trained_dly_code", training["dly_code"])
    ctx.report("trained_vref_code", training["vref_codes"][0])
    if training["status"] != "done":
        raise ngspice.SimulationError(f"training ended in {training['status']} at {training['train_time_us']:.4g} us")
    from . import jitter
    trained_rj = jitter.run_trained(ctx, training["dly_code"], params.rj_s_rms)
    cpu.mark("trained jitter")

    # The logic trained on code 0's jitter with both transmitters', which the parameter file
    # keeps; the taps of the trained code go on in quadrature, and the window takes the larger.
    windowed = dataclasses.replace(params, rj_s_rms=max(params.rj_s_rms, trained_rj))
    linkmodel.write_params(Path(ctx.workdir) / WINDOW_PARAMS_FILE, windowed,
                           f"{title(ctx, True)}, jitter at trained code {training['dly_code']}")
    try:
        windows = stateye.pin_windows(windowed, training["dly_code"], training["vref_codes"])
    except ValueError as exc:
        raise ngspice.SimulationError(f"window: {exc}") from exc
    cpu.mark("window")

    # every pin at its own Vref code, then the worst of them under the specification's names
    for pin, (code, each) in enumerate(zip(training["vref_codes"], windows)):
        ctx.report(f"window_pin{pin}_vref_code", code)
        ctx.report(f"window_pin{pin}_ui", each.width_ui)
        ctx.report(f"window_pin{pin}_mv", each.height_v * 1e3)
    worst = stateye.worst_pin(windows)
    found = windows[worst]
    ctx.report("window_worst_pin", worst)
    ctx.report("window_ui", found.width_ui)
    ctx.report("window_mv", found.height_v * 1e3)
    ctx.report("window_mv_clipped_by_dac", int(found.height_clipped))
    ctx.report("window_ber_at_codes", found.ber_at_codes)
    ctx.report("window_bits", found.eye.bits.size)
    ctx.report("rj_ps_rms", windowed.rj_s_rms * 1e12)
    ctx.report("noise_mv_rms", params.noise_v_rms * 1e3)

    # the noise-free PRBS eye of the same bits, beside the window
    ctx.report("model_eye_height_mv", found.model_eye.height_v * 1e3)
    ctx.report("model_eye_width_ui", found.model_eye.width_ui)
    ctx.report("model_bit_errors", found.model_eye.errors)
    for pin, each in enumerate(windows):
        try:
            stateye.check_window(each)
        except stateye.WindowError as exc:
            raise ngspice.SimulationError(f"pin {pin}: {exc}") from exc

    # the even-odd offset difference, read from the logic's own scan after training
    ctx.report("even_odd_offset_mv", scan_offset_mv(prepared))
    cpu.mark("eye scan")

    for name, seconds in cpu.parts.items():
        ctx.report(f"cpu_{name.replace(' ', '_')}_s", seconds)
    ctx.report("cpu_s", cpu.total)


def keep(source, destination, run):
    """Copy a run's parameter file into the project, its title naming the run that made it."""
    params = linkmodel.read_params(source)
    first = Path(source).read_text().split("\n", 1)[0].lstrip("# ").strip()
    linkmodel.write_params(destination, params, f"{first}; {run}")


def main(argv):
    if len(argv) != 4 or argv[0] != "keep":
        raise SystemExit("usage: python3 -m spodex.model keep RUN_PARAMS DESTINATION 'RUN'")
    keep(argv[1], argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
