import os
import re
import subprocess
from pathlib import Path

import pytest

from spodex.extract import merge_fingers
from spodex.layout import logical_lines, value
from spodex.ngspice import SimulationError, run

CASE = Path(__file__).parent / "cases" / "extract_fingers.spice"


# pytest.approx alone allows 1e-12 absolute, which would pass any capacitance or area here
def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[2]] = (fields[1], fields[3], dict(f.split("=") for f in fields[6:]))
    return found


def test_two_fingers_become_one_device_with_their_sums():
    text, count, _ = merge_fingers(CASE.read_text())
    assert count == 2
    drain, source, pair = devices(text)["a"]
    assert (drain, source) == ("out", "tail")
    assert value(pair["w"]) == near(3e-6)
    assert pair["ng"] == "2"
    # out is the first finger's drain and the second's source: 0.3p + 0.3p
    assert value(pair["ad"]) == near(0.6e-12)
    assert value(pair["as"]) == near(1.0e-12)
    assert value(pair["pd"]) == near(4.8e-6)
    assert value(pair["ps"]) == near(7.2e-6)


def test_a_lone_device_keeps_its_size():
    text, _, _ = merge_fingers(CASE.read_text())
    _, _, lone = devices(text)["b"]
    assert value(lone["w"]) == near(1e-6)
    assert lone["ng"] == "1"


def test_unequal_fingers_add_in_either_order():
    text = CASE.read_text().replace("as=0.3p ps=2.4u w=1.5u", "as=0.3p ps=2.4u w=0.5u")
    swapped = re.sub(r"^(X0 .*)\n(X1 .*)$", r"\2\n\1", text, flags=re.M)
    for case in (text, swapped):
        _, _, pair = devices(merge_fingers(case)[0])["a"]
        assert value(pair["w"]) == near(2e-6)


def grounded(text):
    return {f[1]: value(f[3]) for f in (line.split() for line in text.splitlines()) if f and f[0].startswith("Cg")}


def test_small_couplings_move_to_ground_on_both_nets():
    text, _, moved = merge_fingers(CASE.read_text())
    assert moved == 2
    assert "C0 out vss 2.5f" in text and "C3 out tail 1.5f" in text
    assert "C1 a b" not in text and "C2 a out" not in text
    assert grounded(text) == near({"a": 0.24e-15, "b": 0.04e-15, "out": 0.2e-15})
    assert text.strip().splitlines()[-1] == ".ends"


def test_missing_or_garbled_input_fails():
    text = CASE.read_text()
    with pytest.raises(ValueError):
        merge_fingers(text.replace(" w=1u", ""))
    with pytest.raises(ValueError):
        merge_fingers(text.replace("w=1u", "w=wide"))
    with pytest.raises(ValueError):
        merge_fingers(text.replace(".subckt cell a b out vdd vss", ""))
    with pytest.raises(ValueError):
        merge_fingers(text.replace("C0 out vss 2.5f", "C0 out vss"))


# One fingered device drawn by the kit's generator, extracted by Magic and simulated at tt
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases"
VDD = 1.2
FIGURES = ("cgg", "cdd", "id")

# Merged fingers must simulate as the kit's own fingered device. A single finger simulated
# on its own adds the kit's whole outer fringe again, 4 to 7 % of these devices' gate
# capacitance, so 2 % catches it.
TOLERANCE = 0.02

# The kit's outer fringe capacitance of a 1 um finger on each side (cfrw), which its model
# divides by ng
OUTER_FRINGE = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}

# type, finger width (um), length (um), fingers
DEVICES = {
    "nmos4": ("sg13_lv_nmos", 1.0, 0.13, 4),
    "pmos3": ("sg13_lv_pmos", 1.5, 0.13, 3),
    "tail2": ("sg13_lv_nmos", 3.0, 0.5, 2),
}


def magic(lines, workdir, name, done):
    """Run Magic headless on a script of the given lines; its log must hold the word done."""
    script = workdir / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "libs.tech/magic/ihp-sg13g2.magicrc"),
             script.name],
            cwd=workdir, env=env, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=120)
    text = (workdir / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or done not in text:
        raise RuntimeError(f"Magic failed on {script}: {text[-2000:]}")
    return text


def extracted(cell, workdir):
    """Magic's netlist of one drawn device, with the ports that the labels name."""
    kind, width, length, fingers = DEVICES[cell]
    settings = [f"set type {kind}", f"set width {width}", f"set length {length}", f"set fingers {fingers}",
                f"set cell {cell}"]
    magic([*settings, f"source {CASES / 'extract_device.tcl'}"], workdir, f"draw_{cell}", f"DRAWN {cell}")
    magic([f"set cell {cell}", f"source {CASES / 'extract_device_read.tcl'}"], workdir, f"read_{cell}",
          f"EXTRACTED {cell}")
    text = (workdir / f"{cell}.spice").read_text()
    header = f".subckt {cell}"
    if text.count(header + "\n") != 1:
        raise ValueError(f"no port-less {header} line in Magic's netlist")
    return text.replace(header + "\n", f"{header} d g s b\n")


def devices_only(text, name):
    """The transistors of a netlist as a subcircuit of their own, with every capacitor left out."""
    body = [line for line in logical_lines(text) if line[0] in "xX"]
    return "\n".join([f".subckt {name} d g s b", *body, ".ends"])


# The kit's own .spiceinit finds the OSDI files through $PDK, which may name another kit here,
# so we give their paths in full.
def spiceinit():
    osdi = KIT / "libs.tech/ngspice/osdi"
    loads = [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi")]
    return "\n".join(["set num_threads=1", *loads]) + "\n"


def measurement_deck(subcircuits, names, polarity):
    """Deck that writes gate and drain capacitance and on current of each named subcircuit.

    Every subcircuit has ports d g s b. Source and body rest at ground for an NMOS and at
    vdd for a PMOS. The gate capacitance is the charge over a gate ramp from rest to the
    other rail, with the drain at rest, divided by the swing; the drain capacitance is the
    same over a drain ramp with the gate at rest (off); the on current flows with gate and
    drain at the other rail. All three come out positive for a working device."""
    rest, active, sign = {"n": (0, VDD, 1), "p": (VDD, 0, -1)}[polarity]
    ramp = f"pwl(0 {rest} 0.1n {rest} 1.1n {active})"
    lines = ["* gate and drain charge and on current of one device",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", ".temp 27", subcircuits,
             f"Vrest rest 0 {rest}"]
    for name in names:
        lines += [f"Vg_{name} g_{name} 0 {ramp}", f"Xg_{name} rest g_{name} rest rest {name}",
                  f"Vd_{name} d_{name} 0 {ramp}", f"Xd_{name} d_{name} rest rest rest {name}",
                  f"Von_{name} on_{name} 0 {active}", f"Xon_{name} on_{name} on_{name} rest rest {name}"]
    lines += [".control", "set num_threads=1", "op"]
    for name in names:
        lines += [f"let id_{name} = {-sign} * i(von_{name})", f"echo id {name} $&id_{name} >> figures.txt"]
    lines += ["tran 5p 1.5n"]
    for name in names:
        for figure, source in (("cgg", "vg"), ("cdd", "vd")):
            lines += [f"meas tran q{figure}_{name} integ i({source}_{name}) from=0 to=1.5n",
                      f"let {figure}_{name} = {-sign / VDD!r} * q{figure}_{name}",
                      f"echo {figure} {name} $&{figure}_{name} >> figures.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(path, names):
    """The figures file as {(figure, name): value}; every figure of every name exactly once."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"missing {path}")
    figures = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[0] not in FIGURES or fields[1] not in names:
            raise ValueError(f"{path}: unparsed line {line!r}")
        key = (fields[0], fields[1])
        if key in figures:
            raise ValueError(f"{path}: {key} twice")
        try:
            figures[key] = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}: unparsed line {line!r}") from None
    missing = [key for key in ((f, n) for n in names for f in FIGURES) if key not in figures]
    if missing:
        raise ValueError(f"{path}: no {missing}")
    return figures


def measure(subcircuits, names, polarity, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    run(measurement_deck(subcircuits, names, polarity), workdir, "fingers", timeout=300)
    return read_figures(workdir / "figures.txt", names)


KNOWN = """.subckt known d g s b
Cgs g s 7f
Cgd g d 3f
Cds d s 2f
Gds d s g s 100u
.ends"""


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_measurement_of_known_capacitors_and_current(tmp_path, polarity):
    figures = measure(KNOWN, ["known"], polarity, tmp_path)
    assert figures[("cgg", "known")] == near(10e-15, 0.01)
    assert figures[("cdd", "known")] == near(5e-15, 0.01)
    assert figures[("id", "known")] == near(120e-6, 0.01)


def test_missing_or_garbled_figures_fail(tmp_path):
    good = "".join(f"{f} a {v}\n" for f, v in zip(FIGURES, ("1e-15", "2e-15", "3e-4")))
    path = tmp_path / "figures.txt"
    path.write_text(good)
    assert read_figures(path, ["a"])[("cdd", "a")] == near(2e-15)
    for text in (good.replace("2e-15", "2e-15fF"), good.replace("cdd a", "cdd"), good + "id a 1\n",
                 good.replace("cgg a", "cgg b"), "".join(good.splitlines(True)[:2]), ""):
        path.write_text(text)
        with pytest.raises(ValueError):
            read_figures(path, ["a"])
    with pytest.raises(ValueError):
        read_figures(tmp_path / "none.txt", ["a"])


def test_a_deck_that_fails_gives_no_figures(tmp_path):
    with pytest.raises(SimulationError):
        measure(KNOWN, ["known", "missing"], "n", tmp_path)


@pytest.mark.parametrize("cell", sorted(DEVICES))
def test_merged_fingers_simulate_as_the_schematic_device(tmp_path, cell):
    kind, width, length, fingers = DEVICES[cell]
    magic_netlist = extracted(cell, tmp_path)
    apart = devices_only(magic_netlist, "unmerged")
    assert apart.count(f" {kind} ") == fingers
    merged_netlist, count, _ = merge_fingers(magic_netlist)
    assert count == 1
    schematic = (f".subckt schematic d g s b\nXM1 d g s b {kind} w={width * fingers:g}u l={length:g}u "
                 f"ng={fingers} m=1\n.ends")
    names = ["schematic", "unmerged", "merged"]
    subcircuits = "\n".join([schematic, apart, devices_only(merged_netlist, "merged")])
    figures = measure(subcircuits, names, kind[-4], tmp_path / "sim")
    for figure in FIGURES:
        print(cell, figure, *(f"{name} {figures[(figure, name)]:.4g}" for name in names))

    reference = {figure: figures[(figure, "schematic")] for figure in FIGURES}
    for figure in FIGURES:
        assert figures[(figure, "merged")] == near(reference[figure], TOLERANCE)
    assert figures[("id", "unmerged")] == near(reference["id"], TOLERANCE)

    # Apart, each finger carries the fringe that the kit gives a whole device, so the gate
    # gains fingers - 1 fringes on each side and the drain one side's worth.
    fringe = OUTER_FRINGE[kind] * width * (fingers - 1)
    apart_cgg = pytest.approx(reference["cgg"] + 2 * fringe, rel=0, abs=TOLERANCE * reference["cgg"])
    apart_cdd = pytest.approx(reference["cdd"] + fringe, rel=0, abs=TOLERANCE * reference["cdd"])
    assert figures[("cgg", "unmerged")] == apart_cgg
    assert figures[("cdd", "unmerged")] == apart_cdd
