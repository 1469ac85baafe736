import subprocess

import pytest

from spodex import logic

ROOT = logic.ROOT

# A 3 mV swing centred on Vref with flat steps, no noise and no jitter, so each decision is
# the data unless the hysteresis carries the threshold past a level.
ENTRIES = {
    "ui_ps": [500], "step_dt_ps": [10], "dq_rise": [0.003, 0.003], "dq_fall": [-0.003, -0.003],
    "dq_low": [0.5985], "dq_high": [0.6015], "odd_shift_ps": [0],
    "xt1_rise": [0, 0], "xt1_fall": [0, 0], "xt2_rise": [0, 0], "xt2_fall": [0, 0],
    "xt_origin_ps": [0], "dqs_far_ps": [250], "duty_pct": [50], "offset_vref": [0.3, 0.6, 0.9],
    "offset_even": [0] * 27, "offset_odd": [0] * 27, "aperture_ps": [0], "noise_rms": [0],
    "hysteresis_vref": [0.3, 0.6, 0.9], "hysteresis": [0, 0, 0], "rj_ps_rms": [0],
    "pin_skew_ps": [0] * 9, "pin_offset": [0] * 9, "seed": [1],
}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("chan_view") / "view.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(path),
                    str(ROOT / "tests" / "logic" / "tb_chan_view.sv"), str(ROOT / "model" / "chan_view.sv")],
                   check=True, capture_output=True)
    return path


def run_view(image, folder, **changes):
    """Each word's data slots and pin 0's decisions, bit 0 first; None where the view stopped."""
    entries = {name: values for name, values in ENTRIES.items() if changes.get(name, values) is not None}
    entries.update({name: values for name, values in changes.items() if values is not None})
    params = folder / "params.txt"
    params.write_text("# chan_view test\n" + "".join(f"{name} {len(values)} {' '.join(map(str, values))}\n"
                                                     for name, values in entries.items()) + "end 0\n")
    out = folder / "words.txt"
    subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+out={out}"], capture_output=True)
    lines = out.read_text().split("\n") if out.exists() else []
    if "end" not in lines:
        return None
    rows = [line.split() for line in lines if line and line != "end"]
    return [(data[::-1], word[::-1]) for data, word in rows]


def test_decisions_follow_the_data_without_hysteresis(image, tmp_path):
    rows = run_view(image, tmp_path)
    assert len(rows) == 8
    assert all(word == data for data, word in rows)
    assert any("1" in data for data, _ in rows) and any("0" in data for data, _ in rows)


def line_before(rows):
    """Each word's bits shifted one slot later on the line, which idles at 0 before the first."""
    line = "0" + "".join(data for data, _ in rows)
    return [line[16 * k:16 * (k + 1)] for k in range(len(rows))]


def inverted(bits):
    return bits.translate(str.maketrans("01", "10"))


def test_half_the_hysteresis_stays_inside_the_levels(image, tmp_path):
    # -2.5 mV moves the threshold 1.25 mV, inside the 1.5 mV levels; the whole of it would reach them
    for hysteresis in (-0.0025, 0.0025):
        rows = run_view(image, tmp_path, hysteresis=[hysteresis] * 3)
        assert all(word == data for data, word in rows)


def test_a_negative_hysteresis_repeats_the_bit_on_the_line_before(image, tmp_path):
    # -4 mV: 2 mV down after a 1 and 2 mV up after a 0, past the 1.5 mV levels either way
    rows = run_view(image, tmp_path, hysteresis=[-0.004] * 3)
    assert [word for _, word in rows] == line_before(rows)
    assert any(word != data for data, word in rows)


def test_a_positive_hysteresis_inverts_the_bit_on_the_line_before(image, tmp_path):
    rows = run_view(image, tmp_path, hysteresis=[0.004] * 3)
    assert [word for _, word in rows] == [inverted(bits) for bits in line_before(rows)]


def test_a_missing_hysteresis_stops_the_view(image, tmp_path):
    assert run_view(image, tmp_path, hysteresis=None) is None
    assert run_view(image, tmp_path, hysteresis=[0.001, 0.002]) is None
    assert run_view(image, tmp_path, hysteresis_vref=None) is None


def test_the_line_bit_comes_from_where_the_step_crosses_half_way(image, tmp_path):
    # Steps that cross half way 250 ps after their slot starts, sampled 600 ps after the pair
    # starts: each sampler still decides its own slot, and the bit before it on the line is the
    # one before that, though the next slot's step has already begun.
    slow = {"step_dt_ps": [100], "dq_rise": [0, 0, 0, 0.003, 0.003], "dq_fall": [0, 0, 0, -0.003, -0.003],
            "dqs_far_ps": [600]}
    rows = run_view(image, tmp_path, **slow)
    assert all(word == data for data, word in rows)
    rows = run_view(image, tmp_path, hysteresis=[-0.004] * 3, **slow)
    assert [word for _, word in rows] == line_before(rows)


# Vref sits at 0.6 V in the bench, so a figure measured at points around it is interpolated there.

def test_the_hysteresis_is_interpolated_at_the_sampler_s_vref(image, tmp_path):
    # -4 mV at 0.6 V from -8 mV at 0.5 V and 0 at 0.7 V; halfway points, flat ends
    rows = run_view(image, tmp_path, hysteresis_vref=[0.5, 0.7, 0.9], hysteresis=[-0.008, 0.0, 0.0])
    assert [word for _, word in rows] == line_before(rows)
    # -2 mV at 0.6 V stays inside the levels
    rows = run_view(image, tmp_path, hysteresis_vref=[0.4, 0.8, 0.9], hysteresis=[-0.004, 0.0, 0.0])
    assert all(word == data for data, word in rows)
    # past the last point the last figure holds
    rows = run_view(image, tmp_path, hysteresis_vref=[0.3, 0.4, 0.5], hysteresis=[0.0, 0.0, -0.004])
    assert [word for _, word in rows] == line_before(rows)


def pin0_offsets(points):
    return points + [0.0] * 24


def test_a_pin_s_offset_is_interpolated_at_its_vref(image, tmp_path):
    # 2 mV at 0.6 V halfway between 0 and 4 mV pushes both samplers past the 1.5 mV high level
    offsets = pin0_offsets([0.0, 0.0, 0.004])
    rows = run_view(image, tmp_path, offset_vref=[0.3, 0.5, 0.7], offset_even=offsets, offset_odd=offsets)
    assert all(word == "0" * 16 for _, word in rows)
    # 1 mV at 0.6 V stays inside it
    offsets = pin0_offsets([0.0, 0.002, 0.002])
    rows = run_view(image, tmp_path, offset_vref=[0.3, 0.9, 1.0], offset_even=offsets, offset_odd=offsets)
    assert all(word == data for data, word in rows)
    # below the first point the first figure holds, on the odd sampler alone
    offsets = pin0_offsets([-0.002, 0.0, 0.0])
    rows = run_view(image, tmp_path, offset_vref=[0.7, 0.8, 0.9], offset_odd=offsets)
    assert all(word[1::2] == "1" * 8 and word[0::2] == data[0::2] for data, word in rows)


def test_missing_or_garbled_offsets_stop_the_view(image, tmp_path):
    assert run_view(image, tmp_path, offset_vref=None) is None
    assert run_view(image, tmp_path, offset_even=[0.0] * 9) is None
    assert run_view(image, tmp_path, offset_vref=[0.3, 0.9, 0.6]) is None
