"""Block decks that the model and lane benches share, simulated once a signoff run.

At one corner the model and lane benches run the same block decks (TX launch, steps, sampler,
Vref, noise, strobe path at code 0, jitter) on the same header and netlist. A run is keyed by
the deck's text with every included project file written in place, so two decks share a key
only when they would simulate the same circuit in the same way. The first bench to reach a key
simulates it under a lock and keeps its folder; the other waits on the lock and copies the
folder. A failed run keeps nothing, so the second bench simulates it again and fails alone.
tests/signoff_all.sh empties the store before each signoff run."""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

from . import ngspice

STORE = ngspice.ROOT / "build" / "simcache"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I | re.M)
COMMENT = re.compile(r"^\s*\*.*\n?", re.M)
DONE = "complete"


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def expand(text, seen=()):
    """Deck text with each included file's text in place of its .include line, comments left out.

    A file under the kit is left as its path, since the kit does not change within a run.
    A missing included file raises."""
    def inline(match):
        path = Path(match.group(1).strip("'\""))
        if not path.is_absolute():
            raise ngspice.SimulationError(f"included file {path} is not an absolute path")
        if not path.is_file():
            raise ngspice.SimulationError(f"included file {path} is missing")
        if path.resolve().is_relative_to(kit_root().resolve()):
            return match.group(0)
        if path in seen:
            raise ngspice.SimulationError(f"{path} includes itself")
        return expand(path.read_text(), seen + (path,))

    return INCLUDE.sub(inline, COMMENT.sub("", text))


def key(deck):
    return hashlib.sha256(expand(deck).encode()).hexdigest()


def run(deck, workdir, name, store=STORE, simulate=ngspice.run):
    """Simulate deck in workdir as ngspice.run does, or copy the run of an identical deck."""
    workdir = Path(workdir)
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    digest = key(deck)
    kept = store / digest
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / DONE).is_file():
            workdir.mkdir(parents=True, exist_ok=True)
            for item in kept.iterdir():
                if item.is_dir():
                    shutil.copytree(item, workdir / item.name, dirs_exist_ok=True)
                elif item.name != DONE:
                    shutil.copy2(item, workdir / item.name)
            (workdir / f"{name}.sp").write_text(deck)
            return (workdir / f"{name}.log").read_text(errors="replace")
        log = simulate(deck, workdir, name=name)
        partial = store / f"{digest}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        shutil.copytree(workdir, partial)
        (partial / DONE).write_text(f"{name}\n")
        shutil.rmtree(kept, ignore_errors=True)
        partial.rename(kept)
        return log
