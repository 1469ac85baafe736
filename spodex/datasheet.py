"""Datasheet of the byte from finished signoff runs, written to doc/datasheet.md.

    python3 -m spodex.datasheet [RUN_DIR ...] [--out PATH]

RUN_DIR is a folder that `signoff run` left (default build/signoff/spodex and
build/signoff/dline); its configuration is signoff/NAME.toml for the folder's name.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUNS = ("build/signoff/spodex", "build/signoff/dline")
OUT = ROOT / "doc" / "datasheet.md"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# the drawn block, and how signoff's bench netlist marks it when it is simulated from its extraction
DRAWN = "dline_d2s"
EXTRACTED_MARK = re.compile(rf"^\*\s*{DRAWN}, extracted\b", re.MULTILINE)

# Figures that the model or the logic on the model computes. Their view is the model's,
# whatever blocks fed its parameters.
MODEL_FIGURES = ("window_", "train_time", "trained_", "rj_ps_rms", "noise_mv_rms", "even_odd_offset",
                 "model_", "height_error_pct", "width_error_pct")

# Figures of the block decks that never hold the drawn line: ser8 and the transmitters,
# the channel steps, the Vref DAC and the sampler.
UNDRAWN_FIGURES = ("tx_", "ser8_", "steps_", "vref_lsb", "vref_min", "vref_max", "vref_current",
                   "sampler_", "rx_energy")

VIEWS = {
    "extracted": "the bench simulates the drawn delay line and converter from the extraction of its "
                 "layout, and every other block from its schematic",
    "schematic": "every block in the bench is simulated from its schematic",
    "model": "the Python model or the logic trained on its real-number views",
    "logic": "the SystemVerilog logic alone, or around the model's views, with no transistor",
}

SPICE_LEVELS = ("tx_dq", "tx_dqs", "rx_dq", "dqs_path")
RTL_TOP = ROOT / "rtl" / "spodex_ctrl.sv"
REGISTERS = ROOT / "rtl" / "regs.sv"
STATUS_WORDS = ("met", "missed", "measured", "not measured")


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split(" sample ")[0]

    @property
    def sample(self):
        return " sample " in self.where

    @property
    def folder(self):
        return self.where.replace(" ", "_")


@dataclass
class Config:
    name: str
    kind: str
    corners: list
    specs: list
    benches: dict
    cells: list = field(default_factory=list)

    def bench_cells(self, bench):
        if bench not in self.benches:
            raise ValueError(f"configuration {self.name} has no bench {bench!r}")
        entry = self.benches[bench]
        if "cell" in entry:
            cells = entry["cell"]
            return [cells] if isinstance(cells, str) else list(cells)
        if "command" in entry:
            return []
        return list(self.cells)


@dataclass
class Run:
    folder: Path
    config: Config
    values: list
    status: dict
    report: dict


# inputs

def read_values(path):
    """Every line of signoff's spec/values.csv. A missing file or column, or a garbled number, raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no values file {path}")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError as exc:
            raise ValueError(f"{path}:{number}: value {text!r} is not a number") from exc
        if not math.isfinite(value) or not row or not where:
            raise ValueError(f"{path}:{number}: row, place or value missing or not finite")
        values.append(Value(row, where, value, unit, netlist))
    return values


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no configuration {path}")
    with open(path, "rb") as file:
        return tomllib.load(file)


def load_config(path, root=ROOT):
    """A signoff configuration with its included files merged: corners, rows, benches and cells."""
    path = Path(path)
    config = load_toml(path)
    parts = [config]
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        parts.append(load_toml(root / name))
    kind = next((part["kind"] for part in parts if "kind" in part), None)
    if kind is None:
        raise ValueError(f"{path}: no kind")
    corners = [corner for part in parts for corner in part.get("corner", [])]
    specs = [spec for part in parts for spec in part.get("spec", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    cells = [cell for part in parts for cell in part.get("library", {}).get("cells", [])]
    if not corners or not specs:
        raise ValueError(f"{path}: no corners or no rows")
    for spec in specs:
        if "." not in spec.get("figure", ""):
            raise ValueError(f"{path}: row {spec.get('name')} has no BENCH.FIGURE")
    return Config(config.get("name", path.stem), kind, corners, specs, benches, cells)


def read_status(path, specs):
    """Signoff's own status of each row, from the Status column of spec/table.md.

    Its rows come in the order of the configuration's rows, each named by its about text or its name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise ValueError(f"{path}: no table with a Status column")
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[2:]]
    if len(rows) != len(specs):
        raise ValueError(f"{path}: {len(rows)} rows for the configuration's {len(specs)}")
    status = {}
    for cells, spec in zip(rows, specs):
        if cells[0] != spec.get("about", spec["name"]):
            raise ValueError(f"{path}: row {cells[0]!r} where {spec['name']} was expected")
        text = cells[-1]
        if not text.startswith(STATUS_WORDS):
            raise ValueError(f"{path}: unknown status {text!r} of {spec['name']}")
        status[spec["name"]] = text
    return status


def load_run(folder, root=ROOT):
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder}")
    values = read_values(folder / "spec" / "values.csv")
    config = load_config(root / "signoff" / f"{folder.name}.toml", root)
    known = {spec["name"] for spec in config.specs}
    strays = sorted({value.row for value in values} - known)
    if strays:
        raise ValueError(f"{folder}: values of rows the configuration lacks: {strays}")
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise ValueError(f"no report {report_path}")
    report = json.loads(report_path.read_text())
    return Run(folder, config, values, read_status(folder / "spec" / "table.md", config.specs), report)


# the view of a figure

def extracted_in(run_folder, bench, place):
    """Whether the bench's netlist at this corner or sample carried the drawn block's extraction."""
    cells = Path(run_folder) / "spec" / bench / place / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"no bench netlist {cells}")
    return bool(EXTRACTED_MARK.search(cells.read_text(errors="replace")))


def view(figure, cells, extracted):
    """model, logic, extracted or schematic, for a figure BENCH.NAME of a bench that simulates cells.

    extracted says whether the run's netlist carried the drawn block from its layout."""
    _, _, name = figure.partition(".")
    if not name:
        raise ValueError(f"figure {figure!r} is not BENCH.NAME")
    if name.startswith(MODEL_FIGURES):
        return "model"
    if not cells:
        return "logic"
    if DRAWN in cells and not name.startswith(UNDRAWN_FIGURES) and extracted:
        return "extracted"
    return "schematic"


def row_views(run, spec):
    bench = spec["figure"].split(".")[0]
    views = set()
    for value in run.values:
        if value.row == spec["name"]:
            cells = run.config.bench_cells(bench)
            extracted = bool(cells) and extracted_in(run.folder, bench, value.folder)
            views.add(view(spec["figure"], cells, extracted))
    return sorted(views)


# text

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def spread(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "no limit"
    if spec.get("corners"):
        text += " at " + ", ".join(spec["corners"])
    if spec.get("samples"):
        text += f", {spec['samples']} mismatch samples"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def status_text(status):
    """met, missed, measured or not measured, without signoff's netlist words (the view column has them)."""
    for word in ("not measured", "measured", "missed", "met"):
        if status.startswith(word):
            return word + (" (stretch)" if status.endswith("(stretch)") else "")
    raise ValueError(f"unknown status {status!r}")


def corner_cells(run, spec, corners):
    """One cell a corner and one for the mismatch samples: a value or range, blank where the row is not held."""
    held = spec.get("corners", corners)
    cells = []
    for corner in corners:
        values = [v.value for v in run.values if v.row == spec["name"] and v.where == corner]
        if spec.get("samples") or corner not in held:
            cells.append(spread(values))
        else:
            cells.append(spread(values) or "no figure")
    samples = [v.value for v in run.values if v.row == spec["name"] and v.sample]
    if spec.get("samples"):
        count = len({v.where for v in run.values if v.row == spec["name"] and v.sample})
        cells.append(f"{spread(samples)} ({count} of {spec['samples']})" if samples else "no figure")
    else:
        cells.append(spread(samples))
    return cells


def about(config, spec):
    """The row's about text, or that of another row on the same figure (a stretch row has none)."""
    if spec.get("about"):
        return spec["about"]
    return next((other["about"] for other in config.specs
                 if other["figure"] == spec["figure"] and other.get("about")), "")


def rows_table(runs):
    corners = [corner["name"] for corner in runs[0].config.corners]
    head = ["row", "what", "limit", "unit", *corners, "mismatch", "status", "view"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for run in runs:
        for spec in run.config.specs:
            name = spec["name"] if run is runs[0] else f"{run.config.name}: {spec['name']}"
            views = ", ".join(row_views(run, spec))
            cells = [name, about(run.config, spec), limit_text(spec), spec.get("unit", ""),
                     *corner_cells(run, spec, corners),
                     status_text(run.status[spec["name"]]), views]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def open_items(runs):
    """Signoff's words on every row that did not pass."""
    lines = []
    for run in runs:
        items = run.report.get("checks", {}).get("spec", {}).get("items", [])
        for item in items:
            if item.get("status") not in ("pass", "n/a") and item.get("name") in run.status:
                reason = item.get("pending") or item.get("text", "")
                reason = reason.split("; see ")[0]
                lines.append(f"- {item['name']} ({item['status']}): {reason}")
    return lines


def conditions(config):
    lines = ["| corner | process | supply | temperature | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config.corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {number(corner['vdd'])} V | "
                     f"{number(corner['temp'])} C | {passives} |")
    vdds = [corner["vdd"] for corner in config.corners]
    temps = [corner["temp"] for corner in config.corners]
    summary = (f"The byte is simulated from {number(min(vdds))} to {number(max(vdds))} V and from "
               f"{number(min(temps))} to {number(max(temps))} C, at these corners:")
    return [summary, "", *lines]


def spice_ports(level, root=ROOT):
    path = root / "spice" / f"{level}.sp"
    if not path.is_file():
        raise ValueError(f"no SPICE level {path}")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == level:
            return fields[2:]
    raise ValueError(f"{path}: no .subckt {level}")


MODULE = re.compile(r"^module\s+\w+\s*(?:#\s*\((.*?)\)\s*)?\((.*?)\);", re.DOTALL | re.MULTILINE)
PARAMETER = re.compile(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)")
WIDTH_TERM = re.compile(r"^[\w\s*+-]+$")


def bit_count(range_text, parameters):
    """Bits in a packed range such as PINS*8-1:0, with the module's integer parameters."""
    parts = range_text.split(":")
    if len(parts) != 2:
        raise ValueError(f"port range [{range_text}] is not MSB:LSB")
    bounds = []
    for part in parts:
        expression = part
        for name, value in parameters.items():
            expression = re.sub(rf"\b{name}\b", str(value), expression)
        if not WIDTH_TERM.match(expression) or re.search(r"[A-Za-z_]", expression):
            raise ValueError(f"port range [{range_text}] holds an unknown name")
        bounds.append(eval(expression, {"__builtins__": {}}))
    return abs(bounds[0] - bounds[1]) + 1


PORT = re.compile(r"^\s*(input|output|inout)\s+(?:logic|wire)?\s*(\[[^\]]+\])?\s*(\w+)\s*,?\s*(?://.*)?$")


def rtl_ports(path=RTL_TOP):
    """(name, direction, width) of the ports in the top module's ANSI header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no RTL top {path}")
    header = MODULE.search(path.read_text())
    if not header:
        raise ValueError(f"{path}: no port list")
    parameters = {name: int(value) for name, value in PARAMETER.findall(header.group(1) or "")}
    ports = []
    for line in header.group(2).splitlines():
        if not line.strip():
            continue
        match = PORT.match(line)
        if not match:
            raise ValueError(f"{path}: unread port line {line.strip()!r}")
        direction, width, name = match.groups()
        ports.append((name, direction, bit_count(width.strip("[]"), parameters) if width else 1))
    if not ports:
        raise ValueError(f"{path}: no ports")
    return ports


def registers(path=REGISTERS):
    """Rows (address, name, fields) of the register table in the comment that heads rtl/regs.sv.

    A row whose address cell is empty continues the fields of the row above."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no register file {path}")
    lines = [line[2:].strip() for line in path.read_text().splitlines() if line.startswith("// |")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no register table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 3:
            raise ValueError(f"{path}: register line {line!r} has {len(cells)} cells")
        if cells[0]:
            rows.append(cells)
        elif rows:
            rows[-1][2] = f"{rows[-1][2]} {cells[2]}".strip()
        else:
            raise ValueError(f"{path}: continuation before the first register")
    return rows


def drawn_area(runs):
    """Area of the drawn block from signoff's LVS figure in a run that checked its layout."""
    for run in runs:
        figures = run.report.get("checks", {}).get("lvs", {}).get("figures", {})
        if f"{DRAWN}.area_um2" in figures:
            return float(figures[f"{DRAWN}.area_um2"]["value"])
    raise ValueError(f"no run reports the area of {DRAWN} (signoff's LVS figure {DRAWN}.area_um2)")


# the rows that state the window's jitter and noise, and the block figure each is sized from
ASSUMED = (("model_jitter", "random jitter of the strobe path at the trained code and of both transmitters, from their .noise", "model.rj_ps_rms"),
           ("model_noise", "input-referred noise of the sampler: its input pairs from .noise and its latch estimated", "model.sampler_noise_total_mv_rms"))


def assumptions(run):
    corners = [corner["name"] for corner in run.config.corners]
    lines = []
    for name, what, source in ASSUMED:
        spec = next((spec for spec in run.config.specs if spec["name"] == name), None)
        if spec is None:
            raise ValueError(f"configuration {run.config.name} has no row {name}")
        bench = source.split(".")[0]
        cells = run.config.bench_cells(bench)
        views = sorted({view(source, cells, extracted_in(run.folder, bench, corner)) for corner in corners})
        figures = corner_cells(run, spec, corners)[:-1]
        lines.append(f"| {what} | {spec.get('unit', '')} | " + " | ".join(figures) + f" | {', '.join(views)} |")
    return ["| Gaussian, rms | unit | " + " | ".join(corners) + " | measured on |",
            "|" + "---|" * (len(corners) + 3), *lines]


def written_at_folder(*folders):
    """When signoff last wrote spec/values.csv in these run folders, in UTC."""
    stamp = max((Path(folder) / "spec" / "values.csv").stat().st_mtime for folder in folders)
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def render(runs, command):
    first = runs[0]
    text = [
        f"Generated by `{command}`; edit spodex/datasheet.py, not this file.",
        "",
        "# Spodex datasheet",
        "",
        "Spodex is one data byte of a stacked-memory port: eight DQ pins and a DBI pin at 2 Gb/s each "
        "over 4 mm of silicon interposer, with a forwarded 1 GHz differential strobe whose receive path "
        "runs in MOS current-mode logic, in IHP SG13G2 1.2 V CMOS.",
        "",
        "The figures below come from the sign-off runs in "
        + ", ".join(f"{run.folder} ({run.config.name})" for run in runs)
        + f", whose values were written at {written_at_folder(*(run.folder for run in runs))}.",
        "",
        "## Operating conditions",
        "",
        *conditions(first.config),
        "",
        "## Rows of the specification",
        "",
        "A cell gives the figure at that corner, or its range where the bench prints several (one for each "
        "delay code, for example). A blank cell is a corner at which the row is not held. The status is "
        "signoff's own. The view says what the figure was simulated on:",
        "",
        *[f"- {name}: {meaning}" for name, meaning in VIEWS.items()],
        "",
        *rows_table(runs),
        "",
    ]
    notes = open_items(runs)
    if notes:
        text += ["Rows that did not pass, in signoff's words:", "", *notes, ""]
    text += [
        "## Jitter and noise behind the window",
        "",
        "The trained window at an estimated 1e-12 assumes these sizes, measured at each corner by the "
        "model bench's block benches.",
        "",
        *assumptions(first),
        "",
        "## Drawn block",
        "",
        f"The delay line and converter ({DRAWN}) cover {drawn_area(runs):,.0f} um2, as signoff's LVS "
        "measured the layout.",
        "",
        "## Ports",
        "",
        "The analog levels, from their SPICE subcircuits:",
        "",
        "| level | ports |",
        "|---|---|",
        *[f"| {level} | {' '.join(spice_ports(level))} |" for level in SPICE_LEVELS],
        "",
        "tx_dq's clocks ck250, ck500 and ck1g must have their rising edges aligned, as every lane bench drives "
        "them, and d7 to d0 change after the ck250 rising edge (0.3 ns after it in the lane). d0 leaves first.",
        "",
        f"The logic's top, {RTL_TOP.stem}:",
        "",
        "| port | direction | bits |",
        "|---|---|---|",
        *[f"| {name} | {direction} | {width} |" for name, direction, width in rtl_ports()],
        "",
        "## Registers",
        "",
        "| address | register | fields |",
        "|---|---|---|",
        *[f"| {address} | {name} | {fields} |" for address, name, fields in registers()],
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spodex.datasheet")
    parser.add_argument("runs", nargs="*", default=list(DEFAULT_RUNS))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        runs = [load_run(folder) for folder in args.runs]
        command = "python3 -m spodex.datasheet " + " ".join(args.runs)
        text = render(runs, command)
    except (ValueError, KeyError, OSError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
