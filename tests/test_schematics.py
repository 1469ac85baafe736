import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_rx_vref", ROOT / "xschem" / "gen_rx_vref.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rx_vref_sheet_is_the_generator_output(tmp_path):
    load_generator().main(tmp_path / "rx_vref.sch")
    assert (tmp_path / "rx_vref.sch").read_text() == (ROOT / "xschem" / "rx_vref.sch").read_text()
