"""The logic trained on the real-number views: bench cases, training, eye scan and their files.

    python3 -m spodex.logic train PARAMS WORKDIR
    python3 -m spodex.logic eyescan PARAMS WORKDIR [DLY_STEP VREF_STEP]
    python3 -m spodex.logic plots PARAMS WORKDIR CORNER   doc/plots/training_CORNER.png, eyescan_CORNER.png
"""

import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BASE_PARAMS = ROOT / "tests" / "cases" / "params_tt.txt"
PINS = 9
PHASE_VREF = 3

RTL = ["prbs_gen", "prbs_chk", "dbi_enc", "dbi_dec", "gearbox", "word_align", "dly_search",
       "vref_search", "seq", "regs", "spodex_ctrl"]
VIEWS = ["tx_ser_view", "dline_view", "vref_view", "chan_view", "deser_view", "byte_view"]

# Training is judged against 100 us, and the bench stops waiting 10 us later. Every run ends by
# simulated time or by counts, never by wall time.
TRAIN_LIMIT_US = 100.0


class LogicError(RuntimeError):
    pass


# parameter file

def read_params(path):
    """Entries of a parameter file, in order, as name -> numpy array."""
    lines = Path(path).read_text().split("\n")
    if not lines or not lines[0].startswith("#"):
        raise LogicError(f"{path}: first line is not a # title")
    tokens = " ".join(lines[1:]).split()
    params = {}
    at = 0
    while True:
        if at + 2 > len(tokens):
            raise LogicError(f"{path}: ends without 'end 0'")
        name, count = tokens[at], tokens[at + 1]
        try:
            count = int(count)
        except ValueError:
            raise LogicError(f"{path}: entry {name} has count {count!r}") from None
        at += 2
        if name == "end":
            if count != 0 or at != len(tokens):
                raise LogicError(f"{path}: text after 'end 0'")
            return params
        if count < 0 or at + count > len(tokens):
            raise LogicError(f"{path}: entry {name} is short of {count} numbers")
        try:
            params[name] = np.array([float(x) for x in tokens[at:at + count]])
        except ValueError:
            raise LogicError(f"{path}: entry {name} holds a non-number") from None
        if not np.all(np.isfinite(params[name])):
            raise LogicError(f"{path}: entry {name} holds a non-finite number")
        at += count


def write_params(path, params, title):
    lines = [f"# {title}"]
    for name, values in params.items():
        values = np.atleast_1d(values)
        lines.append(f"{name} {len(values)} " + " ".join(f"{v:.9g}" for v in values))
    lines.append("end 0")
    Path(path).write_text("\n".join(lines) + "\n")


# codes file

def write_codes(path, dly_code, vref_codes, train_time_us, status, source):
    lines = ["# codes of the byte", f"dly_code = {dly_code}", f"vref_code = {vref_codes[0]}"]
    lines += [f"vref_code_{p} = {code}" for p, code in enumerate(vref_codes)]
    lines += [f"train_time_us = {train_time_us:.3f}", f"status = {status}", f"source = {source}"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path):
    """A codes file as a dict, with the codes as integers; every code must be there."""
    codes = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise LogicError(f"{path}:{number}: not a 'key = value' line")
        key, value = (part.strip() for part in line.split("=", 1))
        if not key or not value:
            raise LogicError(f"{path}:{number}: empty key or value")
        codes[key] = value
    wanted = ["dly_code", "vref_code"] + [f"vref_code_{p}" for p in range(PINS)]
    missing = [key for key in wanted if key not in codes]
    if missing:
        raise LogicError(f"{path}: no {', '.join(missing)}")
    for key in wanted:
        try:
            codes[key] = int(codes[key])
        except ValueError:
            raise LogicError(f"{path}: {key} = {codes[key]!r} is not a code") from None
    if not 0 <= codes["dly_code"] <= 127:
        raise LogicError(f"{path}: dly_code {codes['dly_code']} outside 0 to 127")
    for key in wanted[1:]:
        if not 0 <= codes[key] <= 63:
            raise LogicError(f"{path}: {key} {codes[key]} outside 0 to 63")
    if "train_time_us" in codes:
        codes["train_time_us"] = float(codes["train_time_us"])
    return codes


# figures

def dbi_saving_pct(transitions_plain, transitions_dbi):
    """Driver switching energy saved by DBI-AC, from transitions on the nine pins."""
    if transitions_plain <= 0 or transitions_dbi < 0:
        raise LogicError(f"transition counts {transitions_plain} and {transitions_dbi} are not usable")
    return 100.0 * (1.0 - transitions_dbi / transitions_plain)


def passing_run(errors):
    """First and last code of the longest run of error-free codes, or None."""
    best = None
    start = None
    for code, count in enumerate(list(errors) + [1]):
        if count == 0 and start is None:
            start = code
        elif count != 0 and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    return best


def offset_difference_mv(even, odd, vref_v):
    """Even sampler's offset less the odd sampler's, in mV, from one pin's error maps.

    even and odd are error counts indexed [delay row, Vref code]. A sampler with offset x needs
    Vref lower by x to centre on the same eye, so the difference is the odd pass region's centre
    less the even one's. Only rows where both pass regions lie inside the Vref range are used."""
    even = np.asarray(even)
    odd = np.asarray(odd)
    vref_v = np.asarray(vref_v, dtype=float)
    if even.shape != odd.shape or even.ndim != 2 or even.shape[1] != len(vref_v):
        raise LogicError(f"maps {even.shape} and {odd.shape} do not match {len(vref_v)} Vref codes")
    last = len(vref_v) - 1
    differences = []
    for row_even, row_odd in zip(even, odd):
        run_even, run_odd = passing_run(row_even), passing_run(row_odd)
        if run_even is None or run_odd is None:
            continue
        if min(run_even[0], run_odd[0]) == 0 or max(run_even[1], run_odd[1]) == last:
            continue
        centre_even = 0.5 * (vref_v[run_even[0]] + vref_v[run_even[1]])
        centre_odd = 0.5 * (vref_v[run_odd[0]] + vref_v[run_odd[1]])
        differences.append(1e3 * (centre_odd - centre_even))
    if not differences:
        raise LogicError("no delay row has both pass regions inside the Vref range")
    return float(np.mean(differences))


# simulations

def sources(rtl=ROOT / "rtl"):
    files = [Path(rtl) / f"{name}.sv" for name in RTL]
    files += [ROOT / "model" / f"{name}.sv" for name in VIEWS]
    return files


def _run(command, cwd, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}; see {log_path}")


def build_inputs():
    return sources() + [ROOT / "tests" / "logic" / "tb_logic.sv", ROOT / "model" / "param_reader.svh"]


def executable_for(workdir):
    """The bench built in this folder, or a new build where it is missing or older than a source."""
    executable = Path(workdir).resolve() / "obj" / "Vtb_logic"
    if executable.exists() and executable.stat().st_mtime > max(path.stat().st_mtime for path in build_inputs()):
        return executable
    return build(workdir)


def build(workdir, rtl=ROOT / "rtl"):
    """Verilate the bench, the logic and the views into one executable."""
    workdir = Path(workdir).resolve()
    objects = workdir / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    objects.mkdir(parents=True)
    if not shutil.which("verilator"):
        raise LogicError("verilator is not installed")
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
        f"-I{ROOT / 'model'}", "--top-module", "tb_logic", "-Mdir", str(objects), "-j", "1",
        "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
        str(ROOT / "tests" / "logic" / "tb_logic.sv"),
    ] + [str(path) for path in sources(rtl)]
    _run(command, workdir, workdir / "build.log")
    executable = objects / "Vtb_logic"
    if not executable.exists():
        raise LogicError(f"no {executable} after the build")
    return executable


def read_results(path):
    """The bench's result file: figures, checks and whether it reached its end."""
    path = Path(path)
    if not path.exists():
        raise LogicError(f"the bench wrote no {path}")
    figures, checks, case, ended = {}, [], None, False
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if words[0] == "case" and len(words) == 2:
            case = words[1]
        elif words[0] == "end" and len(words) == 1:
            ended = True
        elif words[0] == "check" and len(words) >= 3 and words[1] in ("pass", "fail"):
            checks.append((words[1] == "pass", " ".join(words[2:])))
        elif words[0].startswith("err_") and len(words) == 3:
            figures[words[0]] = (int(words[1]), int(words[2]))
        elif len(words) == 2:
            try:
                figures[words[0]] = float(words[1])
            except ValueError:
                raise LogicError(f"{path}:{number}: {line!r} is not a figure") from None
        else:
            raise LogicError(f"{path}:{number}: unread line {line!r}")
    if case is None or not ended:
        raise LogicError(f"{path}: the bench stopped before its end")
    return {"case": case, "figures": figures, "checks": checks}


def simulate(executable, params_path, workdir, case, plusargs=(), trace=False):
    """One run of the bench; returns its results."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "results.txt"
    if out.exists():
        out.unlink()
    command = [str(executable), f"+params={Path(params_path).resolve()}", f"+out={out}",
               f"+case={case}", f"+limit_us={int(TRAIN_LIMIT_US) + 10}"] + list(plusargs)
    if trace:
        command.append(f"+trace={workdir / 'trace.txt'}")
    _run(command, workdir, workdir / "sim.log")
    return read_results(out)


def read_trace(path):
    """Trials as rows: time in us, phase, delay code, nine Vref codes, pins passed."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 3 + PINS + 1:
        raise LogicError(f"{path}: {rows.shape[1]} columns, not {3 + PINS + 1}")
    return rows


def train(params_path, workdir, executable=None):
    """Train the logic on the views of one parameter file; write workdir/codes.txt."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if executable is None:
        executable = executable_for(workdir)
    results = simulate(executable, params_path, workdir / "train", "train", trace=True)
    figures = results["figures"]
    status = "done" if figures["done"] == 1 and figures["fail"] == 0 else "timeout"
    vref_codes = [int(figures[f"vref_code_{p}"]) for p in range(PINS)]
    codes_path = workdir / "codes.txt"
    write_codes(codes_path, int(figures["dly_code"]), vref_codes, figures["train_time_us"], status,
                "trained by the logic on the model")
    return {
        "dly_code": int(figures["dly_code"]),
        "vref_codes": vref_codes,
        "train_time_us": figures["train_time_us"],
        "status": status,
        "codes_path": codes_path,
        "trace_path": workdir / "train" / "trace.txt",
    }


def read_map(path):
    """Scan lines (delay code, Vref code, pin, even errors, odd errors) as maps a sampler."""
    rows = np.loadtxt(path, dtype=int, ndmin=2)
    if rows.shape[1] != 5 or len(rows) == 0:
        raise LogicError(f"{path}: not a scan map")
    delays = np.unique(rows[:, 0])
    vrefs = np.unique(rows[:, 1])
    if len(rows) != len(delays) * len(vrefs) * PINS:
        raise LogicError(f"{path}: {len(rows)} lines, not a full map")
    maps = {}
    for pin in range(PINS):
        for sampler, column in (("even", 3), ("odd", 4)):
            grid = np.full((len(delays), len(vrefs)), -1)
            mine = rows[rows[:, 2] == pin]
            grid[np.searchsorted(delays, mine[:, 0]), np.searchsorted(vrefs, mine[:, 1])] = mine[:, column]
            maps[(pin, sampler)] = grid
    return {"delay_codes": delays, "vref_codes": vrefs, "maps": maps}


PIN_NAMES = tuple(f"DQ{k}" for k in range(PINS - 1)) + ("DBI",)


def map_text(grid, delay_codes, vref_codes):
    """An error map as text, Vref codes down from the top and delay codes across.

    A point reads '.' with no error, a digit for up to nine errors and '#' for more."""
    grid = np.asarray(grid)
    if grid.shape != (len(delay_codes), len(vref_codes)) or np.any(grid < 0):
        raise LogicError("the error map is incomplete")
    lines = []
    for column in reversed(range(len(vref_codes))):
        marks = "".join("." if n == 0 else str(n) if n < 10 else "#" for n in grid[:, column])
        lines.append(f"{int(vref_codes[column]):3d} {marks}")
    lines.append(f"    delay codes {int(delay_codes[0])} to {int(delay_codes[-1])}")
    return lines


def eyescan(params_path, workdir, codes, dly_step=4, vref_step=4, dly_range=(0, 127),
            executable=None, words_log2=4):
    """The logic's built-in scan after training: an error map for every sampler.

    codes is a codes dict (read_codes); its delay code marks the trained point in the result.
    The Vref pass regions lie inside the Vref range only within a few codes of the crossings, so a
    read-back of the sampler offsets needs rows there at a step of one code."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if executable is None:
        executable = executable_for(workdir)
    map_path = workdir / "scan" / "map.txt"
    plusargs = [f"+map={map_path}", f"+dly_step={dly_step}", f"+vref_step={vref_step}",
                f"+dly_first={dly_range[0]}", f"+dly_last={dly_range[1]}", f"+words_log2={words_log2}"]
    (workdir / "scan").mkdir(parents=True, exist_ok=True)
    simulate(executable, params_path, workdir / "scan", "eyescan", plusargs)
    scan = read_map(map_path)
    scan["trained_dly"] = codes["dly_code"]
    return scan


# cases

def _t50(params):
    """Mean time at which the rising and the falling step pass half their swing."""
    times = []
    for key in ("dq_rise", "dq_fall"):
        step = params[key] / params[key][-1]
        after = int(np.argmax(step >= 0.5))
        if after == 0 or step[after] < 0.5:
            raise LogicError(f"{key} does not pass half its swing after its first sample")
        fraction = (0.5 - step[after - 1]) / (step[after] - step[after - 1])
        times.append((after - 1 + fraction) * float(params["step_dt_ps"][0]))
    return 0.5 * (times[0] + times[1])


def eye_phase(params, code, pin=0):
    """Where the even sampler of a delay code falls in its bit, as a fraction of the UI from the
    crossing (0.5 is the middle of the eye)."""
    ui = float(params["ui_ps"][0])
    instant = _sample_time(params, code) - float(params["pin_skew_ps"][pin])
    return ((instant - _t50(params)) % ui) / ui


def _sample_time(params, code):
    return float(params["dqs_far_ps"][0] + params["dline_ps"][code] + params["aperture_ps"][0])


def _skew_for(params, code, crossing):
    """Pin skew putting the eye centre (or a crossing) at the even sampler of a delay code."""
    ui = float(params["ui_ps"][0])
    target = _t50(params) + (0.0 if crossing else 0.5 * ui)
    return (_sample_time(params, code) - target) % ui


def case_params(base, name):
    """A case's parameter file contents from the base file's."""
    params = {key: np.array(value, dtype=float) for key, value in base.items()}
    vref = params["vref"]
    if name == "no_window":
        params["noise_rms"] = np.array([0.3])
    elif name.startswith("dr8_collapsed"):
        mean = 0.5 * (params["dq_low"][0] + params["dq_high"][0])
        for key in ("dq_rise", "dq_fall", "xt1_rise", "xt1_fall", "xt2_rise", "xt2_fall"):
            params[key] = np.zeros_like(params[key])
        params["dq_low"] = params["dq_high"] = np.array([mean])
    elif name == "dr5_window_top":
        # a line of ff's span: the eye whose centre sits at code 92 is the only one inside the range
        params["dline_ps"] = params["dline_ps"][0] + 7.5 * np.arange(128)
        params["pin_skew_ps"] = np.full(PINS, _skew_for(params, 92, False))
    elif name == "dr8_sampler_offsets":
        params["offset_even"] = np.full_like(params["offset_even"], 0.04)
        params["offset_odd"] = np.full_like(params["offset_odd"], -0.04)
    elif name == "dr9_upper_quarter":
        low = vref[32] + 0.02
        high = 2 * vref[48] - low
        scale = (high - low) / (params["dq_high"][0] - params["dq_low"][0])
        for key in ("dq_rise", "dq_fall", "xt1_rise", "xt1_fall", "xt2_rise", "xt2_fall"):
            params[key] = params[key] * scale
        params["dq_low"], params["dq_high"] = np.array([low]), np.array([high])
    elif name == "dr9_pin_off_centre":
        offsets = np.zeros(PINS)
        offsets[4] = params["dq_high"][0] + 0.02 - vref[32]
        params["pin_offset"] = offsets
    elif name == "dr13_gap":
        # taps of 57 ps with the crossing halfway between taps 16 and 17
        codes = np.arange(128)
        params["dline_ps"] = params["dline_ps"][0] + 57.0 * (codes // 4) + 14.25 * (codes % 4)
        params["pin_skew_ps"] = np.full(PINS, _skew_for(params, 66, True))
    elif name == "dr14_late_eye":
        params["pin_skew_ps"] = params["pin_skew_ps"] + params["ui_ps"][0]
    elif name in ("dr22_vref_lag", "dr22_vref_settled"):
        # The eye's low level sits under the DAC's range and its high level at code 46, so that the
        # Vref pass region starts at code 0 and ends inside the range, and a lag moves its centre.
        low, high = vref[0] - LAG_BELOW_V, vref[LAG_TOP_CODE]
        scale = (high - low) / (params["dq_high"][0] - params["dq_low"][0])
        for key in ("dq_rise", "dq_fall", "xt1_rise", "xt1_fall", "xt2_rise", "xt2_fall"):
            params[key] = params[key] * scale
        params["dq_low"], params["dq_high"] = np.array([low]), np.array([high])
        params["vref_tau_ns"] = np.array([LAG_TAU_NS if name == "dr22_vref_lag" else 0.0])
    return params


# The lag case's DAC is about eight times slower than the slowest corner's (the model bench put
# vref_tau_ns at 11.5 ns at ss, schematic), because the view has one time constant where the DAC's
# own varies with the code.
LAG_TAU_NS = 100.0
LAG_BELOW_V = 0.1
LAG_TOP_CODE = 46
LAG_CODES = 1


# name, plusargs, whether it must end in a time-out
CASES = [
    ("normal", ["+prbs", "+user", "+dscan"], False),
    ("no_window", [], True),
    ("dr5_window_top", ["+prbs", "+dscan", "+dly_min=60"], False),
    ("dr8_collapsed_lower_first", [], True),
    ("dr8_collapsed_upper_first", ["+upper_first"], True),
    ("dr8_stuck_pin", ["+stuck=3"], True),
    ("dr8_strobe_stopped", ["+strobe_stopped"], True),
    ("dr8_sampler_offsets", [], False),
    ("dr8_one_error", ["+flip=5", "+flip_bit=3"], False),
    ("dr9_upper_quarter", ["+prbs", "+vref_above=40"], False),
    ("dr9_pin_off_centre", ["+prbs", "+vref_below=4"], False),
    ("dr13_gap", ["+prbs", "+dscan", "+phase_break"], False),
    ("dr14_late_eye", ["+prbs", "+user"], False),
    ("dr22_vref_lag", ["+prbs"], False),
]

OFFSET_MV = 80.0
OFFSET_SCANS = 4
EYE_PHASE_TOLERANCE = 0.1


def scan_offsets(params, folder, executable, scans=None, plusargs=(), label="offset scan"):
    """Even-odd offset difference of every pin, from the logic's own scans after training.

    Only the two or three delay rows next to each crossing have Vref pass regions inside the Vref
    range, and there a few ps of jitter moves each edge by a Vref step or more from one scan to
    the next. Each scan therefore trains with its own noise seed and scans every Vref code on the
    rows either side of the edges that its delay search found, with the whole PRBS7 period on both
    samplers; the figure is the mean over the scans. Returns the values of every pin, the misses
    of the bench's own checks and the Vref step in mV."""
    scans = OFFSET_SCANS if scans is None else scans
    per_pin = [[] for _ in range(PINS)]
    misses = []
    step_mv = None
    for repeat in range(scans):
        varied = dict(params)
        varied["seed"] = np.atleast_1d(params["seed"]) + repeat
        run_folder = Path(folder).resolve() / f"scan{repeat}"
        run_folder.mkdir(parents=True, exist_ok=True)
        params_path = run_folder / "params.txt"
        write_params(params_path, varied, f"{label} {repeat}, made by spodex.logic")
        results = simulate(executable, params_path, run_folder, "offset_scan", list(plusargs) + [
            f"+map={run_folder / 'map.txt'}", "+vref_step=1", "+dly_step=1", "+dly_edges=3", "+words_log2=5"])
        misses += [f"scan {repeat}: {what}" for ok, what in results["checks"] if not ok]
        scan = read_map(run_folder / "map.txt")
        vref_v = varied["vref"][scan["vref_codes"]]
        step_mv = 1e3 * float(np.max(np.diff(vref_v)))
        for pin in range(PINS):
            try:
                per_pin[pin].append(offset_difference_mv(scan["maps"][(pin, "even")],
                                                         scan["maps"][(pin, "odd")], vref_v))
            except LogicError as error:
                misses.append(f"scan {repeat}, pin {pin}: {error}")
    return per_pin, misses, step_mv


def offset_readback_mv(params_path, workdir, scans=None):
    """The byte's even-odd offset difference in mV and each pin's, read back from the scan."""
    per_pin, misses, _ = scan_offsets(read_params(params_path), Path(workdir) / "offsets",
                                      executable_for(workdir), scans)
    unread = [pin for pin, values in enumerate(per_pin) if not values]
    if unread:
        raise LogicError(f"no offset read back on pins {unread}: {'; '.join(misses)}")
    means = [float(np.mean(values)) for values in per_pin]
    return float(np.mean(means)), means


def offset_readback(executable, base, folder, plusargs, misses, figures):
    """The offset case's read-back, judged against the offsets it sets."""
    per_pin, scan_misses, step_mv = scan_offsets(case_params(base, "dr8_sampler_offsets"), folder,
                                                 executable, plusargs=plusargs,
                                                 label="logic case dr8_sampler_offsets, scan")
    misses += scan_misses

    # Each pass region's centre is good to half a Vref step, so one pin's mean over the scans must
    # come within one and a half steps of the offsets set, and the byte's mean within half a step.
    means = []
    for pin, values in enumerate(per_pin):
        if not values:
            continue
        mean = float(np.mean(values))
        means.append(mean)
        figures[f"offset_difference_mv_{pin}"] = mean
        if abs(mean - OFFSET_MV) > 1.5 * step_mv:
            misses.append(f"pin {pin} reads {mean:.1f} mV, not {OFFSET_MV:.0f} within {1.5 * step_mv:.1f}")
    if means:
        figures["offset_difference_mv"] = float(np.mean(means))
        if abs(figures["offset_difference_mv"] - OFFSET_MV) > 0.5 * step_mv:
            misses.append(f"the byte reads {figures['offset_difference_mv']:.1f} mV, "
                          f"not {OFFSET_MV:.0f} within {0.5 * step_mv:.1f}")


def vref_range_ends(rows):
    """Pins whose Vref search passed at code 0 ("bottom") and at code 63 ("top"), from a training
    trace."""
    search = rows[rows[:, 1] == PHASE_VREF]
    if search.size == 0:
        raise LogicError("the trace holds no Vref search")
    ends = {"bottom": [], "top": []}
    for pin in range(PINS):
        codes = search[:, 3 + pin].astype(int)
        passed = (search[:, -1].astype(int) >> pin) & 1
        if not {0, 63} <= set(codes):
            raise LogicError(f"the Vref search of pin {pin} did not try both ends of the range")
        for end, code in (("bottom", 0), ("top", 63)):
            if passed[codes == code].any():
                ends[end].append(pin)
    return ends


def lag_against_settled(executable, base, workdir, plusargs, figures, misses):
    """The lag case's Vref codes against those that the same case trains with a settled DAC."""
    folder = Path(workdir) / "dr22_vref_settled"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.txt"
    write_params(params_path, case_params(base, "dr22_vref_settled"), "logic case dr22_vref_settled, made by spodex.logic")
    settled = simulate(executable, params_path, folder, "dr22_vref_settled", list(plusargs), trace=True)
    misses += [f"settled DAC: {what}" for ok, what in settled["checks"] if not ok]
    ends = vref_range_ends(read_trace(folder / "trace.txt"))
    if ends != {"bottom": list(range(PINS)), "top": []}:
        misses.append(f"the settled DAC's pass region should reach code 0 and end inside the range on "
                      f"every pin, but reaches code 0 on pins {ends['bottom']} and code 63 on {ends['top']}")
    offsets = []
    for pin in range(PINS):
        lagged_code = int(figures[f"vref_code_{pin}"])
        settled_code = int(settled["figures"][f"vref_code_{pin}"])
        figures[f"settled_vref_code_{pin}"] = settled_code
        offsets.append(lagged_code - settled_code)
    figures["vref_lag_codes"] = max(offsets, key=abs)
    if max(abs(x) for x in offsets) > LAG_CODES:
        misses.append(f"Vref codes with the lag differ from the settled DAC's by {offsets}, "
                      f"more than {LAG_CODES}")


def run_case(executable, base, workdir, name, plusargs, timeout_expected):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.txt"
    write_params(params_path, case_params(base, name), f"logic case {name}, made by spodex.logic")
    extra = ["+expect=timeout"] if timeout_expected else []
    results = simulate(executable, params_path, folder, name, list(plusargs) + extra)
    misses = [what for ok, what in results["checks"] if not ok]
    if name == "dr8_sampler_offsets":
        offset_readback(executable, base, folder, plusargs, misses, results["figures"])
    if name == "dr22_vref_lag":
        lag_against_settled(executable, base, workdir, plusargs, results["figures"], misses)

    # the trained instant against the middle of the eye from the steps alone
    if not timeout_expected:
        params = read_params(params_path)
        phases = [eye_phase(params, int(results["figures"]["dly_code"]), pin) for pin in range(PINS)]
        results["figures"]["eye_phase"] = float(np.mean(phases))
        if max(abs(phase - 0.5) for phase in phases) > EYE_PHASE_TOLERANCE:
            misses.append(f"trained instant at {min(phases):.2f} to {max(phases):.2f} UI from the crossing, "
                          f"not 0.5 within {EYE_PHASE_TOLERANCE}")
    results["misses"] = misses
    return results


def reset_test(workdir, rtl=ROOT / "rtl"):
    """Icarus run of the reset bench; returns the number of outputs unknown after reset."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not shutil.which("iverilog"):
        raise LogicError("iverilog is not installed")
    image = workdir / "reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" / "logic" / "tb_reset.sv")]
    command += [str(Path(rtl) / f"{name}.sv") for name in RTL]
    _run(command, workdir, workdir / "compile.log")
    out = workdir / "reset.txt"
    _run(["vvp", "-n", str(image), f"+out={out}"], workdir, workdir / "reset.log")
    if not out.exists():
        raise LogicError(f"the reset bench wrote no {out}")
    words = out.read_text().split()
    if len(words) != 3 or words[0] != "reset_unknown_outputs" or words[2] != "end":
        raise LogicError(f"{out}: unread result {' '.join(words)!r}")
    return int(words[1])


def base_params_path():
    if not BASE_PARAMS.exists():
        raise LogicError(f"no base parameter file {BASE_PARAMS}")
    return BASE_PARAMS


def cpu_seconds():
    """CPU time of this process and the simulators it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run(ctx):
    start = cpu_seconds()
    workdir = Path(ctx.workdir).resolve() / "logic"
    workdir.mkdir(parents=True, exist_ok=True)
    base = read_params(base_params_path())

    unknown = reset_test(workdir / "reset")
    executable = build(workdir)

    failures = timeouts = 0
    dbi = None
    for name, plusargs, timeout_expected in CASES:
        results = run_case(executable, base, workdir, name, plusargs, timeout_expected)
        figures = results["figures"]
        verdict = "pass" if not results["misses"] else "MISS"
        print(f"case {name}: {verdict}, train_time_us {figures['train_time_us']:.1f}, "
              f"dly {int(figures['dly_code'])}, slip {int(figures['slip'])}", flush=True)
        if "vref_lag_codes" in figures:
            settled = " ".join(str(int(figures[f"settled_vref_code_{pin}"])) for pin in range(PINS))
            lagged = " ".join(str(int(figures[f"vref_code_{pin}"])) for pin in range(PINS))
            print(f"  Vref codes with a {LAG_TAU_NS:g} ns lag: {lagged}; settled DAC: {settled}", flush=True)
        if "offset_difference_mv" in figures:
            pins = " ".join(f"{figures.get(f'offset_difference_mv_{pin}', float('nan')):.1f}" for pin in range(PINS))
            print(f"  even-odd offset difference read back: {figures['offset_difference_mv']:.1f} mV "
                  f"(byte mean of {OFFSET_SCANS} scans, {OFFSET_MV:.0f} mV set; pins {pins})", flush=True)
        for miss in results["misses"]:
            print(f"  miss: {miss}", flush=True)
        if results["misses"]:
            failures += 1
        if timeout_expected and not results["misses"]:
            timeouts += 1
        if name == "normal" and "transitions_plain" in figures:
            dbi = dbi_saving_pct(figures["transitions_plain"], figures["transitions_dbi"])

    if dbi is None:
        raise LogicError("the normal case gave no transition counts")
    ctx.report("failures", failures)
    ctx.report("cases", len(CASES))
    ctx.report("no_window_timeouts", timeouts)
    ctx.report("reset_unknown_outputs", unknown)
    ctx.report("dbi_saving_pct", dbi)
    ctx.report("cpu_s", cpu_seconds() - start)


# plots

def plot_training(trace_path, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_trace(trace_path)
    passed = rows[:, -1] == (1 << PINS) - 1
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    delay = np.isin(rows[:, 1], (2, 4))
    for axis, mask, column, label in ((top, delay, 2, "delay code"), (bottom, ~delay, 3, "Vref code, DQ0")):
        axis.plot(rows[mask & ~passed, 0], rows[mask & ~passed, column], "x", color="tab:red", label="failed")
        axis.plot(rows[mask & passed, 0], rows[mask & passed, column], ".", color="tab:green", label="passed")
        axis.set_ylabel(label)
        axis.legend(loc="upper right", fontsize=8)
    bottom.set_xlabel("time from reset (us)")
    top.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=120)
    plt.close(fig)


def plot_eyescan(scan, png, title, pins=(0, 4, 8)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, len(pins), figsize=(3.2 * len(pins), 5.5), squeeze=False)
    for column, pin in enumerate(pins):
        for row, sampler in enumerate(("even", "odd")):
            axis = axes[row][column]
            grid = np.log10(1 + np.clip(scan["maps"][(pin, sampler)], 0, None)).T
            axis.imshow(grid, origin="lower", aspect="auto", cmap="magma_r",
                        extent=(scan["delay_codes"][0], scan["delay_codes"][-1],
                                scan["vref_codes"][0], scan["vref_codes"][-1]))
            axis.axvline(scan["trained_dly"], color="tab:cyan", lw=0.8)
            axis.set_title(f"DQ{pin} {sampler}" if pin < 8 else f"DBI {sampler}", fontsize=9)
            axis.set_xlabel("delay code")
            axis.set_ylabel("Vref code")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def main(argv):
    counts = {"train": (3,), "eyescan": (3, 5), "plots": (4,)}
    if not argv or argv[0] not in counts or len(argv) not in counts[argv[0]]:
        print(__doc__)
        return 2
    command, params_path, workdir = argv[0], Path(argv[1]), Path(argv[2])
    executable = executable_for(workdir)
    trained = train(params_path, workdir, executable)
    for key, value in trained.items():
        print(f"{key} = {value}")
    if command == "train":
        return 0 if trained["status"] == "done" else 1
    steps = [int(x) for x in argv[3:5]] if command == "eyescan" and len(argv) == 5 else [4, 4]
    scan = eyescan(params_path, workdir, read_codes(trained["codes_path"]), *steps, executable=executable)
    for (pin, sampler), grid in sorted(scan["maps"].items()):
        print(f"{PIN_NAMES[pin]} {sampler}: {int((grid == 0).sum())} of {grid.size} points error-free")
        if command == "eyescan":
            print("\n".join(map_text(grid, scan["delay_codes"], scan["vref_codes"])))
    if command == "plots":
        corner = argv[3]
        folder = ROOT / "doc" / "plots"
        run = f"model, {params_path}, python3 -m spodex.logic plots"
        plot_training(trained["trace_path"], folder / f"training_{corner}.png",
                      f"Training on the real-number views at {corner}\n({run})")
        plot_eyescan(scan, folder / f"eyescan_{corner}.png",
                     f"Built-in eye scan after training at {corner}, 16 words a point\n({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
