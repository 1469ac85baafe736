"""The model's trained window at tt with the strobe path at code 0 simulated afresh.

The other parameters are the committed ones at tt, and the window they give alone is the reference.

    python3 tests/faults/model_window.py          signoff sim of the bench below, then the verdict
    python3 tests/faults/model_window.py bench    the bench itself, run by signoff sim
"""

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from spodex import linkmodel, logic, stateye, strobe  # noqa: E402
from spodex.bench import Context  # noqa: E402

CONFIG = "tests/faults/model_window.toml"
BENCH = "window"
OUT = Path("build/faults/model_window")
RESULT = "window.txt"

# the parameters that the strobe path does not set, from the model bench at tt
BASE_PARAMS = ROOT / "tests" / "cases" / "params_tt.txt"

# the specification's trained window
WIDTH_MIN_UI = 0.35
HEIGHT_MIN_MV = 150.0

# The odd sampler fires at clk_e's fall, so a duty of 50 + x % moves it by 2x % of a UI against the
# even one and narrows the joint window by as much. A duty at either end of the specification's
# 47 to 53 % therefore costs 0.06 UI, and the strobe path may cost no more.
WIDTH_LOSS_MAX_UI = 0.06

FIGURES = ("duty_pct", "strobe_delay_code0_ps", "train_time_us", "reference_window_ui", "reference_window_mv",
           "trained_dly_code", "trained_vref_code", "window_ui", "window_mv")
UNDER_SPECIFICATION = "under the specification's 0.35 UI by 150 mV"
LOSS = "UI lost against the committed parameters"


class ResultError(RuntimeError):
    pass


def with_strobe_path(params, duty_pct, code0_ps):
    """params with the strobe path's duty and its delay at code 0, the line's steps kept."""
    if not (0.0 < duty_pct < 100.0) or not np.isfinite(code0_ps):
        raise ValueError(f"duty {duty_pct} % or code 0 delay {code0_ps} ps out of range")
    line = params.dline_s - params.dline_s[0] + code0_ps * 1e-12
    return dataclasses.replace(params, duty_pct=float(duty_pct), dline_s=line)


# result file

def write_result(path, figures, status):
    lines = [f"status {status}"] + [f"{name} {figures[name]:.9g}" for name in FIGURES if name in figures]
    Path(path).write_text("\n".join(lines) + "\nend\n")


def read_result(path):
    """status and figures of a result file; a missing or unread line raises."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"no result file {path}")
    lines = path.read_text().split("\n")
    if lines[-2:] != ["end", ""]:
        raise ResultError(f"{path} does not end in 'end'")
    status, figures = None, {}
    for line in lines[:-2]:
        words = line.split()
        if len(words) != 2:
            raise ResultError(f"{path}: unread line {line!r}")
        name, value = words
        if name == "status":
            status = value
            continue
        if name not in FIGURES or name in figures:
            raise ResultError(f"{path}: unknown or repeated figure {name}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ResultError(f"{path}: {name} is not a number") from None
        if not np.isfinite(figures[name]):
            raise ResultError(f"{path}: {name} is not finite")
    if status not in ("done", "timeout"):
        raise ResultError(f"{path}: status {status!r}")
    wanted = FIGURES if status == "done" else FIGURES[:5]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ResultError(f"{path}: missing {missing}")
    return status, figures


def verdict(status, figures):
    """(passed, line to print)."""
    if status != "done":
        return False, f"training ended in {status} at {figures['train_time_us']:.1f} us, strobe duty {figures['duty_pct']:.2f} %"
    loss = figures["reference_window_ui"] - figures["window_ui"]
    line = (f"model window at tt: {figures['window_ui']:.3f} UI by {figures['window_mv']:.0f} mV "
            f"with a strobe duty of {figures['duty_pct']:.2f} %, {loss:.3f} {LOSS} "
            f"({figures['reference_window_ui']:.3f} UI by {figures['reference_window_mv']:.0f} mV)")
    if figures["window_ui"] < WIDTH_MIN_UI or figures["window_mv"] < HEIGHT_MIN_MV:
        return False, f"{line}, {UNDER_SPECIFICATION}"
    if loss > WIDTH_LOSS_MAX_UI:
        return False, f"{line}, more than {WIDTH_LOSS_MAX_UI:g} UI"
    return True, line


def trained_window(params, path, title, workdir):
    """Training on params, and the worst pin's window at its codes where it ends in done."""
    linkmodel.write_params(path, params, title)
    training = logic.train(path, workdir)
    if training["status"] != "done":
        return training, None
    windows = stateye.pin_windows(params, training["dly_code"], training["vref_codes"])
    for found in windows:
        stateye.check_window(found)
    return training, windows[stateye.worst_pin(windows)]


# the bench under signoff sim

def bench():
    ctx = Context.from_env()
    before = logic.cpu_seconds()
    start = strobe.simulate_code(ctx, 0, strobe.lumped_loads())
    ctx.report("duty_pct", start["duty_pct"])
    ctx.report("strobe_delay_code0_ps", start["strobe_delay_ps"])

    # reference: the committed parameters alone
    base = linkmodel.read_params(BASE_PARAMS)
    training, found = trained_window(base, ctx.workdir / "reference.txt", f"{BASE_PARAMS.name} as committed",
                                     ctx.workdir / "reference")
    if found is None:
        raise logic.LogicError(f"training on {BASE_PARAMS} ended in {training['status']}")
    ctx.report("reference_window_ui", found.width_ui)
    ctx.report("reference_window_mv", found.height_v * 1e3)

    params = with_strobe_path(base, start["duty_pct"], start["strobe_delay_ps"])
    training, found = trained_window(params, ctx.workdir / "params.txt",
                                     f"{BASE_PARAMS.name} with the strobe path simulated at {ctx.corner}",
                                     ctx.workdir / "logic")
    ctx.report("train_time_us", training["train_time_us"])
    if found is not None:
        ctx.report("trained_dly_code", training["dly_code"])
        ctx.report("trained_vref_code", found.eye.vref_code)
        ctx.report("window_ui", found.width_ui)
        ctx.report("window_mv", found.height_v * 1e3)
    write_result(ctx.workdir / RESULT, ctx.figures, training["status"])
    ctx.report("cpu_s", logic.cpu_seconds() - before)


def main(argv):
    if argv == ["bench"]:
        bench()
        return 0
    if argv:
        raise SystemExit(__doc__)
    os.chdir(ROOT)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", "0", "--out", str(OUT)]
    if subprocess.run(command).returncode != 0:
        print("the window bench failed to run", flush=True)
        return 2
    found = sorted(OUT.glob(f"**/{RESULT}"))
    if len(found) != 1:
        print(f"{len(found)} result files under {OUT}", flush=True)
        return 2
    passed, line = verdict(*read_result(found[0]))
    print(line, flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
