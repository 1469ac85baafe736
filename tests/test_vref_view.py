import subprocess

import numpy as np
import pytest

from spodex import logic

ROOT = logic.ROOT
LINE = np.linspace(0.30, 0.90, 64)


def run_view(tmp_path, entries):
    params = tmp_path / "params.txt"
    params.write_text("# vref_view test\n" + "".join(f"{name} {len(values)} {' '.join(map(str, values))}\n"
                                                     for name, values in entries.items()) + "end 0\n")
    image = tmp_path / "view.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image),
                    str(ROOT / "tests" / "logic" / "tb_vref_view.sv"), str(ROOT / "model" / "vref_view.sv")],
                   check=True, capture_output=True)
    out = tmp_path / "vref.txt"
    subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+out={out}"], capture_output=True)
    lines = out.read_text().split("\n") if out.exists() else []
    if "end" not in lines:
        return None
    return np.array([float(line.split()[1]) for line in lines if line and line != "end"])


def test_lag_follows_its_equation(tmp_path):
    values = run_view(tmp_path, {"vref": LINE, "vref_tau_ns": [16.0]})
    words = np.arange(values.size) + 1
    expected = LINE[0] + (LINE[32] - LINE[0]) * np.exp(-8.0 * words / 16.0)
    assert values == pytest.approx(expected, abs=1e-6)


def test_no_lag_without_a_time_constant(tmp_path):
    values = run_view(tmp_path, {"vref": LINE, "vref_tau_ns": [0.0]})
    assert values == pytest.approx(np.full(values.size, LINE[0]), abs=1e-9)


@pytest.mark.parametrize("entries", [{"vref": LINE}, {"vref": LINE, "vref_tau_ns": [-5.0]},
                                     {"vref": LINE, "vref_tau_ns": [1.0, 2.0]}])
def test_a_missing_or_bad_time_constant_stops_the_view(tmp_path, entries):
    assert run_view(tmp_path, entries) is None
