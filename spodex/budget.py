"""Energy and sampling-instant budget of the byte from a finished signoff run, written to doc/budget.md.

    python3 -m spodex.budget [RUN_DIR] [--out PATH]

RUN_DIR is the folder that `signoff run signoff/spodex.toml` left (default build/signoff/spodex).
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .datasheet import ROOT, extracted_in, load_config, number, view, written_at_folder

DEFAULT_RUN = "build/signoff/spodex"
CONFIG = ROOT / "signoff" / "spodex.toml"
OUT = ROOT / "doc" / "budget.md"
BENCHES = ("lane", "model", "strobe")

UI_PS = 500.0
PINS = 9
ENERGY_LIMIT_PJ = 3.6
ENERGY_STRETCH_PJ = 2.5
# Gaussian tail of 1e-12 on each side, so the jitter takes 2 * 7.034 of its rms out of the UI
Q_1E12 = 7.034

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


@dataclass
class Item:
    """One line of a budget: its figure at each corner, where it comes from, and its view."""
    name: str
    source: str
    values: dict
    view: str
    counted: bool = True
    note: str = ""


# inputs

def read_figures(path):
    """{name: [values]} of the 'name = number' lines a bench printed into its command.log.

    Other lines (progress, tracebacks) are skipped; a figure line whose value is not a number raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bench log {path}")
    figures = {}
    for number_, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as exc:
            raise ValueError(f"{path}:{number_}: {name} = {text!r} is not a number") from exc
        if value != value:
            raise ValueError(f"{path}:{number_}: {name} is not a number")
        figures.setdefault(name, []).append(value)
    return figures


class Figures:
    """Printed figures of every bench at every corner of one run, with their views."""

    def __init__(self, folder, config):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise ValueError(f"no run folder {self.folder}")
        if not (self.folder / "spec" / "values.csv").is_file():
            raise ValueError(f"no values file in {self.folder / 'spec'}")
        self.config = config
        self.corners = [corner["name"] for corner in config.corners]
        self.vdd = {corner["name"]: float(corner["vdd"]) for corner in config.corners}
        self.logs = {}
        for bench in BENCHES:
            for corner in self.corners:
                self.logs[bench, corner] = read_figures(self.folder / "spec" / bench / corner / "command.log")

    def values(self, bench, name):
        """Every printed value of bench.name at each corner; a corner where it is missing raises."""
        result = {}
        for corner in self.corners:
            found = self.logs[bench, corner].get(name)
            if not found:
                raise ValueError(f"bench {bench} printed no {name} at {corner}")
            result[corner] = found
        return result

    def one(self, bench, name):
        result = {}
        for corner, found in self.values(bench, name).items():
            if len(found) != 1:
                raise ValueError(f"bench {bench} printed {name} {len(found)} times at {corner}")
            result[corner] = found[0]
        return result

    def view(self, bench, name):
        cells = self.config.bench_cells(bench)
        views = {view(f"{bench}.{name}", cells, extracted_in(self.folder, bench, corner)) for corner in self.corners}
        if len(views) != 1:
            raise ValueError(f"{bench}.{name} has views {sorted(views)} at different corners")
        return views.pop()


# energy

def ninth_pj(current_ma, vdd):
    """A ninth of a supply current's energy over one UI, in pJ: one DQ bit's share of the strobe path."""
    return current_ma * 1e-3 * vdd * UI_PS * 1e-12 / PINS * 1e12


def energy_items(figures):
    items = []

    # lane supplies
    for part, name in (("DQ transmitter (ser8, tx_predrv, tx_drv)", "dq_tx"),
                       ("DQ receiver (two samplers, rx_vref)", "dq_rx"),
                       ("a ninth of the strobe transmitter (tx_dqs)", "dqs_tx"),
                       ("a ninth of the strobe receive path (dqs_path)", "dqs_rx")):
        figure = f"energy_{name}_pj_per_bit"
        items.append(Item(part, f"lane {figure}", figures.one("lane", figure), figures.view("lane", figure)))
    total = figures.one("lane", "energy_pj_per_bit")
    items.append(Item("total, per DQ bit", "lane energy_pj_per_bit", total, figures.view("lane", "energy_pj_per_bit"),
                      counted=False))
    items.append(Item(f"margin to {number(ENERGY_LIMIT_PJ)} pJ", "lane energy_pj_per_bit",
                      {c: ENERGY_LIMIT_PJ - v for c, v in total.items()}, items[-1].view, counted=False))
    items.append(Item(f"margin to the {number(ENERGY_STRETCH_PJ)} pJ stretch", "lane energy_pj_per_bit",
                      {c: ENERGY_STRETCH_PJ - v for c, v in total.items()}, items[-1].view, counted=False))

    # block benches
    blocks = [
        Item("DQ transmitter alone, PRBS7 segment", "model tx_dq_energy_pj",
             figures.one("model", "tx_dq_energy_pj"), figures.view("model", "tx_dq_energy_pj"), counted=False),
        Item("one decision of a sampler and the ladder's share", "model rx_energy_pj_per_bit",
             figures.one("model", "rx_energy_pj_per_bit"), figures.view("model", "rx_energy_pj_per_bit"),
             counted=False),
    ]
    currents = figures.values("strobe", "strobe_supply_ma")
    blocks.append(Item("a ninth of the strobe receive path, highest of its codes", "strobe strobe_supply_ma",
                       {c: ninth_pj(max(v), figures.vdd[c]) for c, v in currents.items()},
                       figures.view("strobe", "strobe_supply_ma"), counted=False))
    for part, name in (("dline_d2s, over the delay sweep", "dline_supply_ma"),
                       ("dqs_rx, over the delay sweep", "dline_rx_supply_ma"),
                       ("cml_bias, over the delay sweep", "dline_bias_supply_ma")):
        current = figures.one("model", name)
        blocks.append(Item(part, f"model {name}", {c: ninth_pj(v, figures.vdd[c]) for c, v in current.items()},
                           figures.view("model", name), counted=False))
    return items, blocks


ENERGY_UNPRINTED = (
    "ser8, tx_predrv and tx_drv share one supply in every bench, so their parts are not printed apart",
    "clk_drv and dcc are printed only inside the strobe receive path's supply",
    "the strobe transmitter is printed only by the lane, with no block bench of its own",
)


# sampling instant

def timing_items(figures):
    lane = figures.one
    ui = UI_PS
    items = []

    skew = lane("model", "tx_skew_ps")
    items.append(Item("DQ to DQS launch skew", "model tx_skew_ps", {c: abs(v) for c, v in skew.items()},
                      figures.view("model", "tx_skew_ps"), note="counted in full, though training removes its common part"))

    width = lane("lane", "eye_width_ui")
    items.append(Item("TX, channel and crosstalk closure at the sampler input", "lane eye_width_ui",
                      {c: (1 - v) * ui for c, v in width.items()}, figures.view("lane", "eye_width_ui"),
                      note="the eye is folded on both sampler clock edges, so it holds the duty error"))

    # The lane's eye is folded on the clock edges, while the sampler decides an aperture later,
    # so the instant's distance from the eye's centre is the centre's offset less the aperture.
    centre = lane("lane", "eye_centre_offset_ui")
    aperture = lane("model", "sampler_aperture_ps")
    items.append(Item("strobe-path delay error, twice the sampling instant's distance from the eye's centre",
                      "lane eye_centre_offset_ui, model sampler_aperture_ps",
                      {c: 2 * abs(centre[c] * ui - aperture[c]) for c in figures.corners},
                      figures.view("lane", "eye_centre_offset_ui")))

    rj = lane("model", "rj_ps_rms")
    items.append(Item(f"random jitter of the strobe path at the trained code and both transmitters at 1e-12, "
                      f"{2 * Q_1E12:.2f} times its rms",
                      "model rj_ps_rms", {c: 2 * Q_1E12 * v for c, v in rj.items()}, figures.view("model", "rj_ps_rms")))

    skews = figures.values("strobe", "clk_skew_ps")
    items.append(Item("clk_e to clk_o skew", "strobe clk_skew_ps",
                      {c: max(abs(x) for x in v) for c, v in skews.items()}, figures.view("strobe", "clk_skew_ps")))

    even, odd = lane("model", "sampler_aperture_even_ps"), lane("model", "sampler_aperture_odd_ps")
    items.append(Item("sampler aperture, even against odd", "model sampler_aperture_even_ps, _odd_ps",
                      {c: abs(even[c] - odd[c]) for c in figures.corners},
                      figures.view("model", "sampler_aperture_even_ps")))

    # parts of the lane's eye, not added again
    duty = figures.values("strobe", "duty_pct")
    parts = [
        Item("duty error of the sampler clock, worst code", "strobe duty_pct",
             {c: max(abs(x - 50) for x in v) / 100 * 2 * ui for c, v in duty.items()},
             figures.view("strobe", "duty_pct"), counted=False, note="in the lane's eye"),
        Item("ser8 even against odd bit width", "model ser8_even_ui_ps, ser8_odd_ui_ps",
             {c: abs(a - b) for (c, a), b in zip(lane("model", "ser8_even_ui_ps").items(),
                                                  lane("model", "ser8_odd_ui_ps").values())},
             figures.view("model", "ser8_even_ui_ps"), counted=False, note="in the lane's eye"),
        Item("far-end rising against falling crossing", "model steps_rise_50_ps, steps_fall_50_ps",
             {c: abs(a - b) for (c, a), b in zip(lane("model", "steps_rise_50_ps").items(),
                                                  lane("model", "steps_fall_50_ps").values())},
             figures.view("model", "steps_rise_50_ps"), counted=False, note="in the lane's eye"),
        Item("sampler aperture after the clock edge", "model sampler_aperture_ps", aperture,
             figures.view("model", "sampler_aperture_ps"), counted=False,
             note="a common delay that training absorbs"),
        Item("largest delay-line step", "model dline_max_step_ps", lane("model", "dline_max_step_ps"),
             figures.view("model", "dline_max_step_ps"), counted=False,
             note="the resolution of the trained instant"),
    ]
    return items, parts


TIMING_UNPRINTED = (
    "the samplers' setup and hold around their aperture",
    "channel and crosstalk closure in time apart from the transmitter's (the lane prints them together)",
    "skew between the nine pins' receive paths, because the lane simulates one pin",
)


def margins(items, corners):
    spent = {c: sum(item.values[c] for item in items if item.counted) for c in corners}
    return spent, {c: UI_PS - spent[c] for c in corners}


# text

def table(items, corners, unit):
    lines = ["| part | " + " | ".join(corners) + " | source | view | note |",
             "|" + "---|" * (len(corners) + 4)]
    for item in items:
        cells = [f"{item.values[c]:.3f}" if unit == "pJ" else f"{item.values[c]:.2f}" for c in corners]
        lines.append(f"| {item.name} | " + " | ".join(cells) + f" | {item.source} | {item.view} | {item.note} |")
    return lines


def render(figures, command):
    corners = figures.corners
    energy, blocks = energy_items(figures)
    timing, parts = timing_items(figures)
    spent, margin = margins(timing, corners)
    total = [Item("sum of the parts above", "", spent, "", counted=False),
             Item(f"margin against the {number(UI_PS)} ps UI", "", margin, "", counted=False),
             Item("margin on the narrower side of the instant", "", {c: v / 2 for c, v in margin.items()}, "", counted=False)]
    text = [
        f"Generated by `{command}`; edit spodex/budget.py, not this file.",
        "",
        "# Energy and timing budget",
        "",
        f"The figures are those that the lane, model and strobe benches printed in the signoff run in "
        f"{figures.folder}, whose values were written at {written_at_folder(figures.folder)}. Each part "
        "names the bench and figure it comes from, at the corner of its column, and the view it was "
        "simulated on (extracted means the drawn delay line from its layout and every other block from "
        "its schematic).",
        "",
        "## Energy per DQ bit",
        "",
        "The lane draws each part of the byte from a supply of its own over its compared bits. A DQ bit "
        "carries one ninth of the strobe transmitter and receive path. The specification holds the total "
        f"to {number(ENERGY_LIMIT_PJ)} pJ at tt, with a stretch of {number(ENERGY_STRETCH_PJ)} pJ.",
        "",
        *table(energy, corners, "pJ"),
        "",
        "The block benches measure parts of the same supplies on their own (pJ per DQ bit, strobe "
        "currents turned into a ninth of their energy over a UI):",
        "",
        *table(blocks, corners, "pJ"),
        "",
        "Not printed by any bench:",
        "",
        *[f"- {line}" for line in ENERGY_UNPRINTED],
        "",
        "## Sampling instant",
        "",
        f"Each part is the time (ps) it takes out of the {number(UI_PS)} ps UI, and the margin is what is "
        "left. The delay error counts twice because the instant sits that far off the eye's centre, so "
        "half the margin is left on its narrower side.",
        "",
        *table(timing + total, corners, "ps"),
        "",
        "These figures are parts of the lane's eye above, or offsets that training removes, and are not "
        "added again:",
        "",
        *table(parts, corners, "ps"),
        "",
        "Not printed by any bench, so not in the sum:",
        "",
        *[f"- {line}" for line in TIMING_UNPRINTED],
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spodex.budget")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        figures = Figures(args.run, load_config(CONFIG))
        text = render(figures, f"python3 -m spodex.budget {args.run}")
    except (ValueError, KeyError, OSError) as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
