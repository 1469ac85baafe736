import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "spodex.toml"
PENDING = ROOT / "signoff" / "pending"


def drawn_cells(config):
    return {cell["name"] for cell in config.get("cell", []) if "layout" in cell}


def has_wire_load(netlist_text):
    """True where a device line of the netlist is the kit's cparasitic."""
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1].upper() == "X" and "cparasitic" in (word.lower() for word in words[3:]):
            return True
    return False


def leaves_without_wire_load(config, netlist_path):
    """Leaves outside a drawn block whose netlist carries no cparasitic; a missing netlist fails."""
    missing = []
    for cell in config["library"]["cells"]:
        if cell in drawn_cells(config):
            continue
        path = Path(str(netlist_path).format(cell=cell))
        if not path.is_file():
            raise FileNotFoundError(f"no netlist for {cell} at {path}")
        if not has_wire_load(path.read_text()):
            missing.append(cell)
    return missing


def listed_misses(pending_text):
    """Cells whose missing wire loads stand on the pending list as CELL_wire_loads."""
    cells = set()
    for line in pending_text.splitlines():
        words = line.split()
        if words and not line.startswith("#") and words[0].endswith("_wire_loads"):
            cells.add(words[0].removesuffix("_wire_loads"))
    return cells


def test_every_leaf_outside_a_drawn_block_has_a_wire_load():
    config = tomllib.loads(CONFIG.read_text())
    missing = leaves_without_wire_load(config, ROOT / config["library"]["schematic"])
    listed = listed_misses(PENDING.read_text())
    if missing:
        print(f"listed misses, without wire loads: {missing}")
    assert set(missing) <= listed, f"leaves without wire loads and not on the pending list: {sorted(set(missing) - listed)}"
    assert listed <= set(missing), f"pending rows for leaves that now carry wire loads: {sorted(listed - set(missing))}"


# checker cases

LOADED = """.subckt inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 y vss cparasitic C=2f
.ends
"""

UNLOADED = """.subckt inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* cparasitic left out
XC1 y vss cap_cmim w=5e-6 l=5e-6 m=1
.ends
"""


def write_cells(folder, texts):
    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(text)
    return folder / "{cell}.spice"


def test_a_leaf_without_a_wire_load_is_listed(tmp_path):
    pattern = write_cells(tmp_path, {"inv": UNLOADED, "buf": LOADED})
    config = {"library": {"cells": ["buf", "inv"]}}
    assert leaves_without_wire_load(config, pattern) == ["inv"]


def test_a_drawn_block_needs_no_wire_load(tmp_path):
    pattern = write_cells(tmp_path, {"inv": UNLOADED, "buf": LOADED})
    config = {"library": {"cells": ["buf", "inv"]}, "cell": [{"name": "inv", "layout": "inv.gds"}]}
    assert leaves_without_wire_load(config, pattern) == []


def test_a_missing_netlist_fails(tmp_path):
    pattern = write_cells(tmp_path, {"buf": LOADED})
    config = {"library": {"cells": ["buf", "inv"]}}
    with pytest.raises(FileNotFoundError):
        leaves_without_wire_load(config, pattern)


def test_pending_rows_name_their_cells():
    text = "# comment dcc_wire_loads\ndcc_wire_loads   not met: rings\nsamples_cpu  not met\n"
    assert listed_misses(text) == {"dcc"}
    assert listed_misses("") == set()


def test_a_comment_naming_cparasitic_is_not_a_load():
    assert not has_wire_load(UNLOADED)
    assert has_wire_load(LOADED)
