"""Long transistor lane runs from several PRBS7 starting points, and their record in doc/lane_long.md.

    python3 -m spodex.longrun lane [--runs 3] [--bits 342] [--jobs 3]   inside signoff sim
    python3 -m spodex.longrun doc RUN_FOLDER                             the table of one run
"""

import argparse
import multiprocessing
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lane, linkmodel, ngspice, timing
from .prbs import prbs7

ROOT = ngspice.ROOT
DOC = ROOT / "doc" / "lane_long.md"
RECORD = "longrun.txt"
SUMMARY = "summary.txt"

RUNS = 3
BITS_PER_RUN = 342
JOBS = 3

COUNT_KEYS = ("seed", "bits_compared", "bit_errors")
FIGURE_KEYS = ("eye_height_mv", "eye_width_ui", "first_compared_ns", "trim_settled_ns", "trim_drift_mv",
               "model_eye_height_mv", "model_eye_width_ui", "model_bit_errors", "cpu_s", "wall_s")
RECORD_KEYS = ("corner", "finished", "dly_code", "vref_code", "runs", "bits_per_run", "jobs",
               "training_cpu_s", "cpu_s", "wall_s")


def seed_at(offset):
    """The PRBS7 seed whose sequence is the default one (seed 0x7F) begun offset bits later.

    The seed leaves first, most significant bit first, so it is the next seven bits."""
    if not 0 <= offset < 127:
        raise ValueError(f"offset {offset} outside one PRBS7 period")
    bits = prbs7(offset + 7)[offset:]
    return int("".join(str(bit) for bit in bits), 2)


def seeds(runs):
    """Starting points spread evenly over the period; the first is the lane bench's own."""
    if not 1 <= runs <= 127:
        raise ValueError(f"{runs} runs")
    return [seed_at(127 * k // runs) for k in range(runs)]


def patterns(seed, compared_bits, settle=timing.SETTLE_TIME):
    """Victim bits as the lane drives them, both aggressors' bits, and the stop time."""
    words = int(np.ceil((settle + (compared_bits + 40) * timing.UI) / timing.WORD_PERIOD)) + 2
    count = words * timing.BITS_PER_WORD + 64
    sent = prbs7(count, seed=seed)[:words * timing.BITS_PER_WORD]
    aggressors = tuple(prbs7(count, seed=aggressor) for _, aggressor in timing.AGGRESSORS)
    stop = settle + compared_bits * timing.UI + 2 * timing.STROBE_PERIOD
    return sent, aggressors, stop


# summaries

def write_fields(path, fields):
    lines = [f"{key} = {value}" for key, value in fields.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_fields(path):
    """'key = value' lines; a missing file, an unparsed line or a repeated key raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    fields = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if "=" not in line:
            raise ValueError(f"{path}:{number}: unparsed line")
        key, value = (part.strip() for part in line.split("=", 1))
        if key in fields:
            raise ValueError(f"{path}:{number}: {key} given twice")
        fields[key] = value
    return fields


def parse_count(path, key, text):
    if not text.isdigit():
        raise ValueError(f"{path}: {key} = {text!r} is not a count")
    return int(text)


def parse_number(path, key, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: {key} = {text!r} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}: {key} = {text!r} is not finite")
    return value


@dataclass
class RunSummary:
    name: str
    status: str
    seed: int
    reason: str = ""
    bits_compared: int = 0
    bit_errors: int = 0
    figures: dict = None


def read_summary(folder):
    """One run's summary, from folder/summary.txt; a run that failed keeps its reason."""
    path = Path(folder) / SUMMARY
    fields = read_fields(path)
    status = fields.get("status")
    if status not in ("done", "failed"):
        raise ValueError(f"{path}: status {status!r} is neither done nor failed")
    if "seed" not in fields:
        raise ValueError(f"{path}: no seed")
    seed = parse_count(path, "seed", fields["seed"])
    if status == "failed":
        return RunSummary(Path(folder).name, status, seed, reason=fields.get("reason", "no reason given"))

    missing = [key for key in COUNT_KEYS + FIGURE_KEYS if key not in fields]
    if missing:
        raise ValueError(f"{path}: lacks {missing}")
    bits = parse_count(path, "bits_compared", fields["bits_compared"])
    errors = parse_count(path, "bit_errors", fields["bit_errors"])
    if errors > bits:
        raise ValueError(f"{path}: {errors} errors in {bits} bits")
    figures = {key: parse_number(path, key, fields[key]) for key in FIGURE_KEYS}
    return RunSummary(Path(folder).name, status, seed, bits_compared=bits, bit_errors=errors, figures=figures)


@dataclass
class Total:
    bits_compared: int
    bit_errors: int
    eye_height_mv: float
    eye_width_ui: float
    cpu_s: float


def total(summaries):
    """Bits and errors summed over the runs, and the smallest eye among them.

    A failed run leaves its bits unknown, so there is no total."""
    if not summaries:
        raise ValueError("no runs to sum")
    failed = [s.name for s in summaries if s.status != "done"]
    if failed:
        raise ValueError(f"{', '.join(failed)} failed, so the bits are not summed")
    return Total(
        bits_compared=sum(s.bits_compared for s in summaries),
        bit_errors=sum(s.bit_errors for s in summaries),
        eye_height_mv=min(s.figures["eye_height_mv"] for s in summaries),
        eye_width_ui=min(s.figures["eye_width_ui"] for s in summaries),
        cpu_s=sum(s.figures["cpu_s"] for s in summaries),
    )


def read_runs(folder, runs):
    return [read_summary(Path(folder) / f"run{k}") for k in range(runs)]


def read_record(folder):
    path = Path(folder) / RECORD
    fields = read_fields(path)
    missing = [key for key in RECORD_KEYS if key not in fields]
    if missing:
        raise ValueError(f"{path}: lacks {missing}")
    record = dict(fields)
    for key in ("dly_code", "vref_code", "runs", "bits_per_run", "jobs"):
        record[key] = parse_count(path, key, fields[key])
    for key in ("training_cpu_s", "cpu_s", "wall_s"):
        record[key] = parse_number(path, key, fields[key])
    if record["runs"] < 1:
        raise ValueError(f"{path}: no runs")
    return record


# the runs

def simulate(ctx, codes, params, seed, compared_bits, tag):
    """One lane run in its own folder, in a worker process of its own, so that its CPU is its own."""
    start = time.monotonic()
    folder = ctx.workdir / tag
    folder.mkdir(parents=True, exist_ok=True)
    fields = {"status": "failed", "seed": seed}
    try:
        result, cpu, stop = lane.simulate_lane(ctx, codes, ctx.includes(*lane.TRANSISTOR_LEVELS), tmax=lane.TMAX,
                                               trim=True, tag=tag, seed=seed, compared_bits=compared_bits)
        fields.update(
            status="done",
            bits_compared=result.bits_compared,
            bit_errors=result.bit_errors,
            eye_height_mv=f"{result.eye_height_mv:.6g}",
            eye_width_ui=f"{result.eye_width_ui:.6g}",
            first_compared_ns=f"{result.first_compared_ns:.6g}",
            trim_settled_ns=f"{result.trim_settled_ns:.6g}",
            trim_drift_mv=f"{result.trim_drift_mv:.6g}",
        )

        # the model's eye on the same patterns and compared window
        sent, aggressors, _ = patterns(seed, compared_bits)
        settle = max(timing.FIRST_COMPARED, result.trim_settled_ns * 1e-9)
        model = linkmodel.lane_eye(params, codes.dly_code, codes.vref_code, sent_bits=sent,
                                   aggressor_bits=aggressors, settle_s=settle, stop_s=stop)
        fields.update(model_eye_height_mv=f"{model.height_v * 1e3:.6g}",
                      model_eye_width_ui=f"{model.width_ui:.6g}", model_bit_errors=model.errors)
        fields["cpu_s"] = f"{cpu:.1f}"
    except (ngspice.SimulationError, ValueError) as exc:
        fields["reason"] = " ".join(str(exc).split())
    fields["wall_s"] = f"{time.monotonic() - start:.1f}"
    write_fields(folder / SUMMARY, fields)
    return tag


def own_cpu():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


def run_lane(runs=RUNS, bits=BITS_PER_RUN, jobs=JOBS):
    """Inside signoff sim: block benches and training once, then the runs in parallel."""
    from .bench import Context

    start = time.monotonic()
    ctx = Context.from_env()

    # block benches and training on the model, once
    prepared = lane.model_prepare(ctx)
    if prepared is None:
        raise ngspice.SimulationError("no model to train the codes on")
    codes = lane.read_codes(prepared.codes_path)
    if codes.status not in (None, "done"):
        raise ngspice.SimulationError(f"training ended in {codes.status}, so the lane has no trained codes")
    print(f"codes: {codes.source}, dly {codes.dly_code}, vref {codes.vref_code}", flush=True)
    training_cpu = own_cpu()

    # the runs, each from its own starting point
    tags = [f"run{k}" for k in range(runs)]
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = [pool.submit(simulate, ctx, codes, prepared.params, seed, bits, tag)
                   for seed, tag in zip(seeds(runs), tags)]
        for future in futures:
            future.result()

    summaries = read_runs(ctx.workdir, runs)
    for summary in summaries:
        if summary.status != "done":
            print(f"{summary.name} (seed 0x{summary.seed:02X}) failed: {summary.reason}", flush=True)
            continue
        ctx.report(f"{summary.name}_seed", summary.seed)
        ctx.report(f"{summary.name}_bits_compared", summary.bits_compared)
        ctx.report(f"{summary.name}_bit_errors", summary.bit_errors)
        for key in ("eye_height_mv", "eye_width_ui", "model_eye_height_mv", "model_eye_width_ui", "cpu_s"):
            ctx.report(f"{summary.name}_{key}", summary.figures[key])

    cpu = own_cpu()
    wall = time.monotonic() - start
    write_fields(ctx.workdir / RECORD, {
        "corner": ctx.corner,
        "finished": time.strftime("%Y-%m-%d %H:%M", time.gmtime()),
        "dly_code": codes.dly_code,
        "vref_code": codes.vref_code,
        "runs": runs,
        "bits_per_run": bits,
        "jobs": jobs,
        "training_cpu_s": f"{training_cpu:.1f}",
        "cpu_s": f"{cpu:.1f}",
        "wall_s": f"{wall:.1f}",
    })
    ctx.report("training_cpu_s", training_cpu)
    ctx.report("wall_s", wall)
    ctx.report("cpu_s", cpu)

    summed = total(summaries)
    ctx.report("bits_compared", summed.bits_compared)
    ctx.report("bit_errors", summed.bit_errors)
    ctx.report("eye_height_mv", summed.eye_height_mv)
    ctx.report("eye_width_ui", summed.eye_width_ui)
    return 0


# the record in doc/lane_long.md

def begin_marker(corner):
    return f"<!-- generated by `make lane-long CORNER={corner}` (spodex/longrun.py), up to the end marker -->"


END = "<!-- end of generated part -->"


def table(record, summaries):
    """Markdown of one long run: a line a PRBS7 start, the total, and the run's cost."""
    lines = [
        f"At {record['corner']}, finished {record['finished']} UTC, on the codes trained on the model "
        f"(dly_code {record['dly_code']}, vref_code {record['vref_code']}), {record['runs']} runs of "
        f"{record['bits_per_run']} bits asked, {record['jobs']} at a time.",
        "",
        "| run | PRBS7 seed | bits compared | errors | eye height (mV) | eye width (UI) | model eye (mV, UI) "
        "| compared from (ns) | CPU s | wall s |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for s in summaries:
        if s.status != "done":
            lines.append(f"| {s.name} | 0x{s.seed:02X} | failed: {s.reason.replace('|', '/')} | | | | | | | |")
            continue
        f = s.figures
        lines.append(
            f"| {s.name} | 0x{s.seed:02X} | {s.bits_compared} | {s.bit_errors} | {f['eye_height_mv']:.0f} | "
            f"{f['eye_width_ui']:.3f} | {f['model_eye_height_mv']:.0f}, {f['model_eye_width_ui']:.3f} | "
            f"{f['first_compared_ns']:.1f} | {f['cpu_s']:.0f} | {f['wall_s']:.0f} |")
    try:
        summed = total(summaries)
        lines.append(f"| all | | {summed.bits_compared} | {summed.bit_errors} | {summed.eye_height_mv:.0f} | "
                     f"{summed.eye_width_ui:.3f} | | | {summed.cpu_s:.0f} | |")
    except ValueError as exc:
        lines.append(f"| all | | no total: {exc} | | | | | | | |")
    lines += [
        "",
        f"The whole bench took {record['cpu_s'] / 60:.1f} CPU minutes ({record['training_cpu_s'] / 60:.1f} of them "
        f"in the block benches and training) and {record['wall_s'] / 60:.1f} minutes of wall time.",
    ]
    return "\n".join(lines)


def write_doc(text, corner, path=DOC):
    """Put one corner's generated part between its markers, or add it at the end."""
    path = Path(path)
    old = path.read_text() if path.exists() else ""
    begin = begin_marker(corner)
    block = f"{begin}\n\n{text}\n\n{END}"
    if begin in old:
        head, rest = old.split(begin, 1)
        if END not in rest:
            raise ValueError(f"{path}: the part for {corner} has no end marker")
        _, tail = rest.split(END, 1)
        path.write_text(f"{head}{block}{tail}")
    else:
        path.write_text(f"{old.rstrip()}\n\n{block}\n" if old else f"{block}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spodex.longrun")
    parser.add_argument("action", choices=("lane", "doc"))
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--bits", type=int, default=BITS_PER_RUN)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LONG_JOBS", JOBS)))
    args = parser.parse_args(argv)

    if args.action == "lane":
        return run_lane(args.runs, args.bits, args.jobs)
    if args.folder is None:
        raise SystemExit("usage: python3 -m spodex.longrun doc RUN_FOLDER")
    record = read_record(args.folder)
    summaries = read_runs(args.folder, record["runs"])
    write_doc(table(record, summaries), record["corner"])
    print(table(record, summaries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
