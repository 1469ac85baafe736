"""spodex_ctrl through the kit's stock OpenROAD flow, and its routing and timing figures.

    python3 -m spodex.flow           the flow, then the figures
    python3 -m spodex.flow report    the figures of a flow already run in the same folder

The flow runs in $SIGNOFF_DIR/flow under signoff, else in build/flow."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
REPORT_SCRIPT = FLOW / "report.tcl"
DESIGN = "spodex_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

# A worst slack this large means that no path was timed.
NO_PATH_NS = 1e3


class FlowError(RuntimeError):
    pass


# report readers

def read_drc_report(path):
    """Violations in the detailed router's report: one 'violation type:' line each."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no route report")
    count = 0
    in_violation = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
            in_violation = True
        elif in_violation and re.match(r"(srcs:|bbox\s*=|comment:|congestion information:)", text):
            continue
        else:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
    return count


def read_figures_file(path, names, what):
    """The 'name value' lines of a file that the report script wrote, up to its 'end' line."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no {what}")
    entries = {}
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise FlowError(f"{path}:{number}: text after 'end'")
        if words == ["end"]:
            ended = True
            continue
        if len(words) != 2 or words[0] in entries:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        entries[words[0]] = words[1]
    if not ended:
        raise FlowError(f"{path}: ends without 'end'")
    if set(entries) != set(names):
        raise FlowError(f"{path}: holds {sorted(entries)}")
    return entries


def read_timing_report(path):
    """The corner and its worst setup and hold slacks (ns) from the report script's file."""
    entries = read_figures_file(path, ("corner", "setup_slack_ns", "hold_slack_ns"), "timing report")
    if entries["corner"] not in CORNERS:
        raise FlowError(f"{path}: unknown corner {entries['corner']!r}")
    report = {"corner": entries["corner"]}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(entries[name])
        except ValueError:
            raise FlowError(f"{path}: {name} is {entries[name]!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{path}: {name} is {entries[name]}, so no path was timed")
        report[name] = value
    return report


def read_antenna_report(path):
    """Nets of the final layout that break an antenna rule, as the report script counted them."""
    entries = read_figures_file(path, ("antenna_nets",), "antenna report")
    if not re.fullmatch(r"\d+", entries["antenna_nets"]):
        raise FlowError(f"{path}: antenna_nets is {entries['antenna_nets']!r}")
    return int(entries["antenna_nets"])


def read_derate(path):
    """The smallest global derate, early or late, on cells and nets, in percent, from an SDC
    that the timer wrote. Each of cell and net delays must carry an early and a late one."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no SDC")
    margins = {(kind, side): [] for kind in ("cell_delay", "net_delay") for side in ("early", "late")}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [w[1:] for w in words[1:] if w.startswith("-")]
        rest = [w for w in words[1:] if not w.startswith("-")]
        if len(rest) != 1:
            # a derate on named instances or cells is not the global one
            if rest and rest[1].startswith("["):
                continue
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(rest[0])
        except ValueError:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}") from None
        unknown = set(flags) - {"early", "late", "cell_delay", "net_delay", "cell_check",
                                "rise", "fall", "clock", "data"}
        if unknown:
            raise FlowError(f"{path}:{number}: unknown option {sorted(unknown)} in {line!r}")
        kinds = [k for k in ("cell_delay", "net_delay") if k in flags]
        if "cell_check" in flags and not kinds:
            continue
        if not kinds:
            kinds = ["cell_delay", "net_delay"]
        sides = [s for s in ("early", "late") if s in flags] or ["early", "late"]
        for kind in kinds:
            for side in sides:
                margin = (1.0 - value) if side == "early" else (value - 1.0)
                margins[kind, side].append(100.0 * margin)
    missing = [f"{side} {kind}" for (kind, side), found in margins.items() if not found]
    if missing:
        raise FlowError(f"{path}: no global derate for {', '.join(missing)}")
    return round(min(min(found) for found in margins.values()), 4)


def read_synth_cells(path):
    """Cells of the top design in Yosys's statistics right after synthesis."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no synthesis statistics")
    text = path.read_text()
    found = re.findall(r"^\s*Number of cells:\s+(\d+)\s*$|^\s*(\d+)\s+(?:[\d.E+-]+\s+)?cells\s*$",
                       text, re.MULTILINE)
    if not found:
        raise FlowError(f"{path}: no cell count")
    counts = {int(a or b) for a, b in found}
    if len(counts) != 1:
        raise FlowError(f"{path}: several cell counts {sorted(counts)}")
    return counts.pop()


def corner_figures(reports):
    """Slow and fast slacks from one report of each corner, in any order."""
    by_corner = {}
    for report in reports:
        if report["corner"] in by_corner:
            raise FlowError(f"two reports for corner {report['corner']}")
        by_corner[report["corner"]] = report
    missing = [c for c in CORNERS if c not in by_corner]
    if missing:
        raise FlowError(f"no report for corner {', '.join(missing)}")
    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = by_corner[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = by_corner[corner]["hold_slack_ns"]
    return figures


# running

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the stock flow's folder")
    return Path(home)


def orfs_make(work, targets, log, extra=(), variables=None):
    # abc hangs where TMPDIR is long and TERM unset
    with tempfile.TemporaryDirectory(prefix="fl", dir="/tmp") as scratch:
        env = dict(os.environ, TMPDIR=scratch, TERM=os.environ.get("TERM") or "dumb", **(variables or {}))
        command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={work}", *extra, *targets]
        with open(log, "w") as out:
            status = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-20:])
        raise FlowError(f"make {' '.join(targets)} failed (exit {status}), see {log}:\n{tail}")


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    orfs_make(work, ["finish"], work / "flow.log")


def run_reports(work):
    reports_dir = work / "reports" / PLATFORM / DESIGN / "base"
    results_dir = work / "results" / PLATFORM / DESIGN / "base"
    if not (results_dir / "6_final.odb").is_file():
        raise FlowError(f"{results_dir}: no 6_final.odb")
    antennas = reports_dir / "spodex_antennas.txt"
    antennas.unlink(missing_ok=True)
    reports = []
    derates = []
    for corner in CORNERS:
        for name in (f"spodex_timing_{corner}.txt", f"spodex_timing_{corner}.sdc"):
            (reports_dir / name).unlink(missing_ok=True)
        orfs_make(work, ["run"], work / f"report_{corner}.log",
                  extra=[f"RUN_SCRIPT={REPORT_SCRIPT}", f"RUN_LOG_NAME_STEM=spodex_report_{corner}"],
                  variables={"SPODEX_CORNER": corner})
        report = read_timing_report(reports_dir / f"spodex_timing_{corner}.txt")
        if report["corner"] != corner:
            raise FlowError(f"the {corner} run wrote corner {report['corner']}")
        reports.append(report)
        derates.append(read_derate(reports_dir / f"spodex_timing_{corner}.sdc"))
    # an antenna violation left in the layout counts as a routing violation too
    drc = read_drc_report(reports_dir / "5_route_drc.rpt")
    antenna = read_antenna_report(antennas)
    figures = {"route_violations": drc + antenna, "route_drc_violations": drc,
               "antenna_violations": antenna}
    figures.update(corner_figures(reports))
    figures["derate_pct"] = min(derates)
    figures["synth_cells"] = read_synth_cells(reports_dir / "synth_stat.txt")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["report"]):
        print(__doc__, file=sys.stderr)
        return 2
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) / "flow") if base else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not argv:
            run_flow(work)
        figures = run_reports(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
