"""Running ngspice decks and reading what they write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"not a valid .* line, ignored", re.I),
)


class SimulationError(RuntimeError):
    pass


def fill(template, **values):
    """Replace @NAME@ markers in a deck template; every marker must be given."""
    text = template
    for name, value in values.items():
        text = text.replace(f"@{name.upper()}@", str(value))
    left = re.findall(r"@[A-Z_][A-Z0-9_]*@", text)
    if left:
        raise SimulationError(f"deck markers left unfilled: {sorted(set(left))}")
    return text


def run(deck, workdir, name="run", timeout=None):
    """Write and run one deck in batch mode on one thread; return its log.

    A non-zero exit, an error line or a failed measurement raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    env = dict(os.environ)
    env.setdefault("PDK", "ihp-sg13g2")
    env["OMP_NUM_THREADS"] = "1"
    with open(log_path, "w") as log_file:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=workdir,
            env=env,
            stdout=log_file,
            stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    for line in log.splitlines():
        if any(p.search(line) for p in ERROR_PATTERNS):
            raise SimulationError(f"{deck_path}: {line.strip()}")
        if "failed" in line.lower() and "meas" in line.lower():
            raise SimulationError(f"{deck_path}: {line.strip()}")
    return log


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of name -> numpy array; the first column is the scale."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise SimulationError(f"{path}: unparsed line ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(names)} names")
    table = {name: data[:, k] for k, name in enumerate(names)}

    # ngspice repeats a time point at some breakpoints; keep the last of each
    scale = data[:, 0]
    if names[0] == "time" and len(scale) > 1:
        keep = np.append(np.diff(scale) > 0, True)
        if np.any(np.diff(scale[keep]) <= 0):
            raise SimulationError(f"{path}: time runs backwards")
        table = {name: column[keep] for name, column in table.items()}
    return table
