"""The bench script that signoff runs: block benches, then the lane.

    python3 -m spodex.bench lane      block benches the lane needs, then the lane
    python3 -m spodex.bench dline     one block bench alone

It runs inside a signoff command bench, which sets SIGNOFF_HEADER (models,
temperature, vdd, seed), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR.
Figures are printed as 'name = number'."""

import importlib
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice

ROOT = ngspice.ROOT

LEVELS = ("ser8", "tx_dq", "tx_dqs", "rx_dq", "dqs_path")


@dataclass
class Context:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    temp: float
    figures: dict = field(default_factory=dict)

    @classmethod
    def from_env(cls):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        return cls(
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
            corner=os.environ.get("SIGNOFF_CORNER", "tt"),
            vdd=float(os.environ.get("SIGNOFF_VDD", "1.2")),
            temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
        )

    def includes(self, *levels):
        """Header, leaf netlist, then the SPICE levels and models named."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for level in levels:
            lines.append(f".include {level_path(level)}")
        return "\n".join(lines)

    def template(self, name):
        return (ROOT / "benches" / f"{name}.sp").read_text()

    def simulate(self, name, deck):
        return ngspice.run(deck, self.workdir / name, name=name)

    def report(self, name, value):
        """Print a figure for signoff and keep it for later benches."""
        self.figures[name] = value
        print(f"{name} = {value:.6g}", flush=True)


def level_path(level):
    for folder in ("spice", "channel"):
        path = ROOT / folder / f"{level}.sp"
        if path.exists():
            return path
    raise ngspice.SimulationError(f"no SPICE level or model named {level}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit(__doc__)
    ctx = Context.from_env()
    for name in argv:
        module = importlib.import_module(f"spodex.{name}")
        module.run(ctx)
    return 0


if __name__ == "__main__":
    sys.exit(main())
