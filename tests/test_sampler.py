"""Sampler bench measurements: decision time, worst case, Vref DAC figures."""

import numpy as np
import pytest

from spodex import sampler

VDD = 1.2


def ramp(t, at, rise, low=0.0, high=VDD, width=40e-12):
    """A clean edge at time at (mid-swing), rising or falling."""
    x = np.clip((t - at) / width + 0.5, 0.0, 1.0)
    return low + (high - low) * (x if rise else 1.0 - x)


def outputs(t, q_at, qb_at, decision):
    q = ramp(t, q_at, rise=bool(decision))
    qb = ramp(t, qb_at, rise=not decision)
    return q, qb


T = np.linspace(0.0, 2e-9, 20001)
CLK = ramp(T, 0.5e-9, rise=True) - ramp(T, 1.0e-9, rise=True) + ramp(T, 1.5e-9, rise=True)


def test_decision_time_known_answer():
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    assert sampler.decision_time(T, CLK, q, qb, VDD, 0.0, 1e-9, 1) == pytest.approx(250e-12, abs=0.5e-12)


def test_decision_time_for_zero_takes_the_later_output():
    q, qb = outputs(T, 0.78e-9, 0.62e-9, 0)
    assert sampler.decision_time(T, CLK, q, qb, VDD, 0.0, 1e-9, 0) == pytest.approx(280e-12, abs=0.5e-12)


def test_swapped_decision_raises():
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    with pytest.raises(ValueError):
        sampler.decision_time(T, CLK, q, qb, VDD, 0.0, 1e-9, 0)


def test_output_that_does_not_move_raises():
    q = np.zeros_like(T)
    qb = np.full_like(T, VDD)
    with pytest.raises(ValueError):
        sampler.decision_time(T, CLK, q, qb, VDD, 0.0, 1e-9, 1)


def test_late_output_raises():
    q, qb = outputs(T, 0.70e-9, 1.45e-9, 1)
    with pytest.raises(ValueError):
        sampler.decision_time(T, CLK, q, qb, VDD, 0.0, 1e-9, 1)


def test_missing_clock_edge_raises():
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    with pytest.raises(ValueError):
        sampler.decision_time(T, np.zeros_like(T), q, qb, VDD, 0.0, 1e-9, 1)


def test_worst_by_ref_in_both_orders():
    assert sampler.worst_by_ref([200e-12, 300e-12, 250e-12], [0.3, 0.3, 0.9]) == ([0.3, 0.9], [300e-12, 250e-12])
    assert sampler.worst_by_ref([300e-12, 200e-12, 250e-12], [0.3, 0.3, 0.9]) == ([0.3, 0.9], [300e-12, 250e-12])


def test_worst_by_ref_rejects_garbage():
    with pytest.raises(ValueError):
        sampler.worst_by_ref([200e-12, np.nan], [0.3, 0.4])
    with pytest.raises(ValueError):
        sampler.worst_by_ref([200e-12], [0.3, 0.4])


def code_table(path, codes=64, step=0.0095, skip=(), extra="", header="code vref current"):
    lines = [header]
    for code in range(codes):
        if code in skip:
            continue
        lines.append(f"{code} {0.3 + step * code:.6g} -2.9125E-05")
    path.write_text("\n".join(lines) + extra + "\n")
    return path


def code_bit_level(line, count):
    """Value of a code bit source's expression at a count, as ngspice computes it."""
    expression = line.split(" v = ", 1)[1].replace("v(count)", repr(float(count)))
    return eval(expression, {"floor": np.floor})


def test_code_bit_sources_give_every_code_its_bits():
    for bit in range(6):
        line = sampler.code_bit_source(bit, VDD)
        assert line.startswith(f"Bcode{bit} code{bit} 0 v = ")
        for code in range(sampler.CODES):
            assert code_bit_level(line, code) == pytest.approx(VDD * (code >> bit & 1))
    assert code_bit_level(sampler.code_bit_source(0, 1.0), 37) == pytest.approx(1.0)
    assert code_bit_level(sampler.code_bit_source(1, 1.0), 37) == pytest.approx(0.0)
    assert code_bit_level(sampler.code_bit_source(5, 1.0), 37) == pytest.approx(1.0)


def test_code_bit_source_rejects_a_missing_bit_or_supply():
    for bit in (6, -1, "2", 1.0, None):
        with pytest.raises(ValueError):
            sampler.code_bit_source(bit, VDD)
    for vdd in (0.0, -1.2, float("nan")):
        with pytest.raises(ValueError):
            sampler.code_bit_source(2, vdd)


def test_vref_figures_known_answer(tmp_path):
    figures = sampler.vref_figures(*sampler.read_vref_table(code_table(tmp_path / "v.txt")))
    assert figures["vref_lsb_mv"] == pytest.approx(9.5)
    assert figures["vref_min_v"] == pytest.approx(0.3)
    assert figures["vref_max_v"] == pytest.approx(0.3 + 63 * 0.0095)
    assert figures["vref_current_ua"] == pytest.approx(29.125)


def test_vref_table_keeps_code_order(tmp_path):
    path = tmp_path / "v.txt"
    code_table(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    volts, _ = sampler.read_vref_table(path)
    assert volts[0] == pytest.approx(0.3) and volts[63] == pytest.approx(0.3 + 63 * 0.0095)


def test_vref_missing_code_raises(tmp_path):
    with pytest.raises(ValueError):
        sampler.read_vref_table(code_table(tmp_path / "v.txt", skip=(17,)))


def test_vref_repeated_code_raises(tmp_path):
    with pytest.raises(ValueError):
        sampler.read_vref_table(code_table(tmp_path / "v.txt", extra="\n5 0.35 -2.9e-05"))


def test_vref_garbled_line_raises(tmp_path):
    with pytest.raises(ValueError):
        sampler.read_vref_table(code_table(tmp_path / "v.txt", extra="\n5 0.35 nonsense"))
    with pytest.raises(ValueError):
        sampler.read_vref_table(code_table(tmp_path / "w.txt", extra="\n5 0.35Note: Starting dynamic gmin stepping"))


def test_vref_missing_file_or_header_raises(tmp_path):
    with pytest.raises(ValueError):
        sampler.read_vref_table(tmp_path / "none.txt")
    with pytest.raises(ValueError):
        sampler.read_vref_table(code_table(tmp_path / "v.txt", header="0 0.3 -2.9e-05"))


def test_vref_failed_operating_point_raises():
    with pytest.raises(ValueError):
        sampler.check_vref_log("Circuit: rx_vref at every code\nop simulation(s) aborted")
    sampler.check_vref_log("Circuit: rx_vref at every code\nNo. of Data Rows : 1")


def test_vref_current_sign_raises():
    with pytest.raises(ValueError):
        sampler.vref_figures([0.3, 0.9], [2.9e-5, 2.9e-5])


def test_input_charge_known_answer():
    t = np.linspace(0.0, 1e-9, 1001)
    current = np.where((t > 0.2e-9) & (t < 0.4e-9), -1e-4, 0.0)
    assert sampler.input_charge(t, current, 0.0, 1e-9) == pytest.approx(20e-15, rel=0.02)


# offset and aperture thresholds

def test_threshold_known_answer():
    offsets = [-4e-3, 4e-3, -2e-3, 2e-3, -1e-3, 1e-3]
    decisions = [0, 1, 0, 1, 1, 1]
    assert sampler.threshold(offsets, decisions) == pytest.approx(-1.5e-3)


def test_threshold_sign_follows_the_decisions():
    offsets = [-4e-3, 4e-3, -2e-3, 2e-3, -1e-3, 1e-3]
    assert sampler.threshold(offsets, [0, 1, 0, 1, 0, 0]) == pytest.approx(1.5e-3)


def test_threshold_falling_for_aperture():
    timings = np.arange(-50e-12, 60e-12, 10e-12)
    decisions = (timings < 12e-12).astype(int)
    assert sampler.threshold(timings, decisions, rising=False) == pytest.approx(15e-12)
    with pytest.raises(ValueError):
        sampler.threshold(timings, 1 - decisions, rising=False)


def test_threshold_rejects_no_flip_two_flips_and_garbage():
    with pytest.raises(ValueError):
        sampler.threshold([-1e-3, 1e-3], [1, 1])
    with pytest.raises(ValueError):
        sampler.threshold([-2e-3, -1e-3, 1e-3, 2e-3], [0, 1, 0, 1])
    with pytest.raises(ValueError):
        sampler.threshold([-1e-3, 1e-3], [0, 2])
    with pytest.raises(ValueError):
        sampler.threshold([-1e-3, np.nan], [0, 1])
    with pytest.raises(ValueError):
        sampler.threshold([-1e-3, 1e-3], [0])


def test_pin_schedule_has_no_overlapping_ramps():
    text = sampler.changes_pwl(sampler.pin_changes(0.6))
    times = [float(x) for x in text.split()[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert sampler.stop_time() > sampler.pin_edges()[-1][1] + sampler.PERIOD


def pin_table(offset_even, offset_odd, aperture_even, aperture_odd, vref=0.6, dt=1e-12):
    """A made-up pin receiver whose samplers decide with the given offset and aperture."""
    t = np.arange(0.0, sampler.stop_time(), dt)
    edges = np.array(sampler.pin_edges())
    changes = sampler.pin_changes(vref)
    points = sampler.changes_pwl(changes).split()
    pin = np.interp(t, [float(x) for x in points[0::2]], [float(x) for x in points[1::2]])
    phase_e = ((t - edges[0, 0]) % sampler.PERIOD) < sampler.UI
    clock_e = np.where(phase_e, VDD, 0.0)
    clock_e[t < edges[0, 0]] = 0.0
    clock_o = VDD - clock_e
    q = {}
    for index, (offset, aperture) in enumerate(((offset_even, aperture_even), (offset_odd, aperture_odd))):
        out = np.zeros_like(t)
        for edge in edges[:, index]:
            value = np.interp(edge + aperture, t, pin) - vref - offset
            out[t >= edge + 100e-12] = VDD if value > 0 else 0.0
        q[index] = out
    drains = np.full_like(t, VDD)
    for edge in edges[:, 0]:
        after = (t >= edge) & (t < edge + sampler.UI)
        drains[after] = np.clip(VDD - (t[after] - edge) * VDD / 100e-12, 0.0, VDD)
    return {
        "time": t, "v(clk_e)": clock_e, "v(clk_o)": clock_o, "v(pin)": pin, "v(q_e)": q[0], "v(q_o)": q[1],
        "v(xrx.xeven.pa)": drains, "v(xrx.xeven.pb)": drains,
    }


def test_pin_figures_known_answer():
    figures = sampler.pin_figures(pin_table(1.2e-3, -3e-3, 22e-12, 47e-12), 0.6, VDD)
    assert figures["offset_even_v"] == pytest.approx(1.5e-3, abs=0.3e-3)
    assert figures["offset_odd_v"] == pytest.approx(-3e-3, abs=1.1e-3)
    assert figures["aperture_even_s"] == pytest.approx(22e-12, abs=6e-12)
    assert figures["aperture_odd_s"] == pytest.approx(47e-12, abs=6e-12)
    assert figures["window_s"] == pytest.approx(50e-12, abs=1e-12)


def test_pin_figures_missing_column_raises():
    table = pin_table(0.0, 0.0, 20e-12, 20e-12)
    del table["v(xrx.xeven.pb)"]
    with pytest.raises(KeyError):
        sampler.pin_figures(table, 0.6, VDD)


def test_pin_figures_offset_out_of_range_raises():
    with pytest.raises(ValueError):
        sampler.pin_figures(pin_table(30e-3, 0.0, 20e-12, 20e-12), 0.6, VDD)


# input noise

def test_noise_known_answer_white():
    freq = np.geomspace(1e6, 100e9, 101)
    density = np.full_like(freq, 10e-9)
    assert sampler.noise_rms(freq, density, 50e-12) == pytest.approx(1e-3, rel=0.01)
    assert sampler.noise_rms(freq, density, 200e-12) == pytest.approx(0.5e-3, rel=0.01)


def test_noise_leaves_out_drift_below_the_band():
    freq = np.geomspace(1e3, 100e9, 161)
    density = 10e-9 * np.sqrt(1 + 1e6 / freq)
    white = sampler.noise_rms(freq, np.full_like(freq, 10e-9), 50e-12)
    assert sampler.noise_rms(freq, density, 50e-12) == pytest.approx(white, rel=0.05)


def test_noise_rejects_garbage():
    freq = np.geomspace(1e6, 100e9, 101)
    density = np.full_like(freq, 10e-9)
    with pytest.raises(ValueError):
        sampler.noise_rms(freq[::-1], density, 50e-12)
    with pytest.raises(ValueError):
        sampler.noise_rms(freq, np.where(freq > 1e9, np.nan, density), 50e-12)
    with pytest.raises(ValueError):
        sampler.noise_rms(freq, density, 0.0)
    with pytest.raises(ValueError):
        sampler.noise_rms(freq * 100, density, 50e-12)
    with pytest.raises(ValueError):
        sampler.noise_rms(freq[:50], density[:50], 50e-12)


def test_half_swing_delay_of_a_node_that_stops_short_of_mid_rail():
    from spodex.sampler import half_swing_delays

    t = np.linspace(0.0, 1e-9, 2001)
    rising = 0.1 + 0.5 * (1 - np.exp(-t / 100e-12))
    falling = 1.1 - 0.8 * (1 - np.exp(-t / 200e-12))
    assert half_swing_delays(t, rising, "rise", [0.0], 0.9e-9)[0] == pytest.approx(100e-12 * np.log(2), rel=0.02)
    assert half_swing_delays(t, falling, "fall", [0.0], 0.9e-9)[0] == pytest.approx(200e-12 * np.log(2), rel=0.03)
    with pytest.raises(ValueError):
        half_swing_delays(t, rising, "fall", [0.0], 0.9e-9)
    with pytest.raises(ValueError):
        half_swing_delays(t, np.full_like(t, 0.6), "rise", [0.0], 0.9e-9)


# time to a valid level

def test_valid_time_known_answer():
    # 40 ps edges: the rising output passes 80 % 16 ps after its mid-swing time, the falling one 20 % likewise
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    assert sampler.valid_time(T, CLK, q, qb, VDD, 0.0, 0.95e-9, 1) == pytest.approx(262e-12, abs=0.5e-12)


def test_valid_time_for_zero_takes_the_later_output():
    q, qb = outputs(T, 0.78e-9, 0.62e-9, 0)
    assert sampler.valid_time(T, CLK, q, qb, VDD, 0.0, 0.95e-9, 0) == pytest.approx(292e-12, abs=0.5e-12)
    q, qb = outputs(T, 0.62e-9, 0.78e-9, 0)
    assert sampler.valid_time(T, CLK, q, qb, VDD, 0.0, 0.95e-9, 0) == pytest.approx(292e-12, abs=0.5e-12)


def test_valid_time_is_later_than_the_mid_swing_time():
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    mid = sampler.decision_time(T, CLK, q, qb, VDD, 0.0, 1e-9, 1)
    assert sampler.valid_time(T, CLK, q, qb, VDD, 0.0, 0.95e-9, 1) == pytest.approx(mid + 12e-12, abs=0.5e-12)


def test_valid_time_swapped_decision_raises():
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    with pytest.raises(ValueError):
        sampler.valid_time(T, CLK, q, qb, VDD, 0.0, 0.95e-9, 0)


def test_valid_time_output_stuck_near_mid_rail_raises():
    q, _ = outputs(T, 0.70e-9, 0.75e-9, 1)
    qb = np.where(T < 0.75e-9, VDD, 0.45 * VDD)
    with pytest.raises(ValueError):
        sampler.valid_time(T, CLK, q, qb, VDD, 0.0, 0.95e-9, 1)


def test_valid_time_counts_from_the_last_entry_into_the_valid_band():
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    dip = (T > 0.80e-9) & (T < 0.82e-9)
    q = np.where(dip, 0.5 * VDD, q)
    assert sampler.valid_time(T, CLK, q, qb, VDD, 0.0, 0.95e-9, 1) == pytest.approx(320e-12, abs=0.5e-12)


def test_valid_time_invalid_at_the_read_time_raises():
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    q = np.where(T > 0.90e-9, 0.5 * VDD, q)
    with pytest.raises(ValueError):
        sampler.valid_time(T, CLK, q, qb, VDD, 0.0, 0.95e-9, 1)


def test_valid_time_missing_clock_edge_raises():
    q, qb = outputs(T, 0.70e-9, 0.75e-9, 1)
    with pytest.raises(ValueError):
        sampler.valid_time(T, np.zeros_like(T), q, qb, VDD, 0.0, 0.95e-9, 1)


# bisection table, hysteresis and the offset spread

def search_table(path, rows, header="name below above low high"):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_search_table_known_answer(tmp_path):
    path = search_table(tmp_path / "s.txt", ["a 0 1 0.001 0.00125", "b 0 1 -0.0025 -0.00225"])
    found = sampler.read_search_table(path, ["a", "b"], 0.004, 5)
    assert found["a"] == pytest.approx(1.125e-3)
    assert found["b"] == pytest.approx(-2.375e-3)


def test_search_table_threshold_outside_the_range_raises(tmp_path):
    path = search_table(tmp_path / "s.txt", ["a 0 0 0.00375 0.004"])
    with pytest.raises(ValueError):
        sampler.read_search_table(path, ["a"], 0.004, 5)
    path = search_table(tmp_path / "t.txt", ["a 1 1 -0.004 -0.00375"])
    with pytest.raises(ValueError):
        sampler.read_search_table(path, ["a"], 0.004, 5)


def test_search_table_wrong_bracket_missing_or_garbled_raises(tmp_path):
    with pytest.raises(ValueError):
        sampler.read_search_table(search_table(tmp_path / "a.txt", ["a 0 1 0.001 0.0015"]), ["a"], 0.004, 5)
    with pytest.raises(ValueError):
        sampler.read_search_table(search_table(tmp_path / "b.txt", ["a 0 1 0.001 0.00125"]), ["a", "b"], 0.004, 5)
    with pytest.raises(ValueError):
        sampler.read_search_table(search_table(tmp_path / "c.txt", ["a 0 1 0.001 0.00125", "a 0 1 0.001 0.00125"]),
                                  ["a"], 0.004, 5)
    with pytest.raises(ValueError):
        sampler.read_search_table(search_table(tmp_path / "d.txt", ["a 0 1 0.001Note: gmin 0.00125"]), ["a"], 0.004, 5)
    with pytest.raises(ValueError):
        sampler.read_search_table(search_table(tmp_path / "e.txt", ["a 0 1 0.001 0.00125"], header="a b c"),
                                  ["a"], 0.004, 5)
    with pytest.raises(ValueError):
        sampler.read_search_table(tmp_path / "none.txt", ["a"], 0.004, 5)


def test_search_table_without_bounds_known_answer(tmp_path):
    path = search_table(tmp_path / "s.txt", ["a 0.001 0.00125", "b -0.0025 -0.00225"], header="name low high")
    found = sampler.read_search_table(path, ["a", "b"], 0.004, 5, bounds=False)
    assert found["a"] == pytest.approx(1.125e-3)
    assert found["b"] == pytest.approx(-2.375e-3)


def test_search_table_without_bounds_at_an_end_of_the_range_raises(tmp_path):
    for row in ("a 0.00375 0.004", "a -0.004 -0.00375"):
        path = search_table(tmp_path / "s.txt", [row], header="name low high")
        with pytest.raises(ValueError):
            sampler.read_search_table(path, ["a"], 0.004, 5, bounds=False)
    # one bracket in from either end is still inside
    path = search_table(tmp_path / "t.txt", ["a 0.0035 0.00375", "b -0.00375 -0.0035"], header="name low high")
    assert sampler.read_search_table(path, ["a", "b"], 0.004, 5, bounds=False)["b"] == pytest.approx(-3.625e-3)


def test_search_table_without_bounds_garbled_or_wrong_header_raises(tmp_path):
    with pytest.raises(ValueError):
        sampler.read_search_table(search_table(tmp_path / "a.txt", ["a 0 1 0.001 0.00125"]), ["a"], 0.004, 5,
                                  bounds=False)
    with pytest.raises(ValueError):
        sampler.read_search_table(search_table(tmp_path / "b.txt", ["a 0.001 0.00125 0"], header="name low high"),
                                  ["a"], 0.004, 5, bounds=False)
    with pytest.raises(ValueError):
        sampler.read_search_table(search_table(tmp_path / "c.txt", ["a 0.001 x"], header="name low high"),
                                  ["a"], 0.004, 5, bounds=False)


def test_hysteresis_sign_in_both_orders():
    assert sampler.hysteresis(1.5e-3, -0.5e-3) == pytest.approx(2e-3)
    assert sampler.hysteresis(-0.5e-3, 1.5e-3) == pytest.approx(-2e-3)
    with pytest.raises(ValueError):
        sampler.hysteresis(np.nan, 0.0)


def test_offset_spread_known_answer():
    mean, sigma, differences = sampler.offset_spread([1e-3, -1e-3, 3e-3, 1e-3])
    assert mean == pytest.approx(1e-3)
    assert sigma == pytest.approx(np.sqrt(8e-6 / 3))
    assert differences == pytest.approx([2e-3, 2e-3])
    _, _, swapped = sampler.offset_spread([-1e-3, 1e-3, 1e-3, 3e-3])
    assert swapped == pytest.approx([-2e-3, -2e-3])


def test_offset_spread_rejects_garbage():
    with pytest.raises(ValueError):
        sampler.offset_spread([1e-3, 2e-3])
    with pytest.raises(ValueError):
        sampler.offset_spread([1e-3, 2e-3, 3e-3])
    with pytest.raises(ValueError):
        sampler.offset_spread([1e-3, np.nan, 3e-3, 4e-3])


# the header of the mismatch run

HEADER = """\
* tt
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
"""


def test_mismatch_header_loads_the_twins_with_the_fixed_seed():
    text = sampler.mismatch_header(HEADER.replace("mos_tt", "mos_ss"), 7)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "cornerRES.lib res_typ_mismatch\n" in text
    assert "cornerCAP.lib cap_typ_mismatch\n" in text
    assert "cornerHBT.lib hbt_typ_mismatch\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4\n" in text
    assert ".temp 27\n" in text


def test_mismatch_header_keeps_twins_already_loaded():
    once = sampler.mismatch_header(HEADER, 3)
    assert sampler.mismatch_header(once, 3) == once
    assert "mos_tt_mismatch_mismatch" not in once


def test_mismatch_header_without_mos_section_or_seed_raises():
    with pytest.raises(ValueError):
        sampler.mismatch_header(HEADER.replace("cornerMOSlv.lib mos_tt\n", ""), 1)
    with pytest.raises(ValueError):
        sampler.mismatch_header(HEADER.replace(".option seed=1 reltol=1e-4\n", ".option reltol=1e-4\n"), 1)
    with pytest.raises(ValueError):
        sampler.mismatch_header(HEADER, 0)


def test_search_script_brackets_every_instance():
    script = sampler.search_script(["a", "b"], lambda n: f"v(q_{n}) gt 0.6", 0.004, 5, "tran 2p 1n")
    assert "alter vtry_a dc = -0.004" in script and "alter vtry_b dc = 0.004" in script
    assert "repeat 5" in script
    assert 'echo "a $below_a $above_a $lo_a $hi_a"' in script
    assert script.count("tran 2p 1n") == 3


def test_search_script_without_bounds_runs_the_steps_alone():
    script = sampler.search_script(["a", "b"], lambda n: f"v(q_{n}) gt 0.6", 0.004, 5, "tran 2p 1n", bounds=False,
                                   table="other.txt")
    assert "alter vtry_a dc = -0.004" not in script and "$below_a" not in script
    assert script.count("tran 2p 1n") == 1 and "repeat 5" in script
    assert 'echo "name low high" > other.txt' in script and 'echo "b $lo_b $hi_b" >> other.txt' in script


# the mismatch run at three codes and the pins' offsets

def test_mismatch_codes_known_answer():
    volts = 0.3 + 0.0095 * np.arange(64)
    assert sampler.mismatch_codes(volts) == [0, 32, 63]
    # a slow corner's DAC (0.286 to 0.854 V) puts 0.9 V past its top code
    assert sampler.mismatch_codes(np.linspace(0.286, 0.854, 64)) == [2, 35, 63]
    assert sampler.mismatch_codes(volts, (0.45, 0.5, 0.55)) == [16, 21, 26]


def test_mismatch_codes_reject_garbage():
    with pytest.raises(ValueError):
        sampler.mismatch_codes([0.3, np.nan] + [0.5] * 62)
    with pytest.raises(ValueError):
        sampler.mismatch_codes(np.linspace(0.3, 0.4, 64), (0.6, 0.7, 0.9))    # all three at the top code
    with pytest.raises(ValueError):
        sampler.mismatch_codes([0.3, 0.6])


def test_mismatch_deck_steps_the_same_samplers_through_every_code():
    class Ctx:
        vdd = 1.2
        netlist = "cells.spice"
    volts = np.linspace(0.3, 0.9, 64)
    deck = sampler.mismatch_deck(Ctx(), "header.spice", [0, 32, 63], volts)
    assert deck.count(" rx_sampler\n") == 2 * sampler.MISMATCH_PAIRS
    for code in (0, 32, 63):
        assert f"alter vref_m15o dc = {volts[code]:.6g}" in deck
        assert f"> {sampler.mismatch_table(code)}" in deck
    assert deck.count("repeat 9") == 3
    assert f"pulse(0 1.2 {sampler.MISMATCH_DELAY:g} " in deck


def test_pin_offsets_take_draws_in_a_fixed_order():
    draws = np.arange(3 * 32, dtype=float).reshape(3, 32)    # draw k at point j is 32 j + k
    even, odd = sampler.pin_offsets(draws)
    assert even.shape == odd.shape == (9, 3)
    assert list(even[0]) == [0, 32, 64] and list(odd[0]) == [1, 33, 65]
    assert list(even[8]) == [16, 48, 80] and list(odd[8]) == [17, 49, 81]
    assert list(even[:, 1]) == [32 + 2 * p for p in range(9)]


def test_pin_offsets_reject_too_few_draws_or_garbage():
    with pytest.raises(ValueError):
        sampler.pin_offsets(np.zeros((3, 16)))
    with pytest.raises(ValueError):
        sampler.pin_offsets(np.zeros(32))
    bad = np.zeros((3, 32))
    bad[1, 4] = np.nan
    with pytest.raises(ValueError):
        sampler.pin_offsets(bad)


def hysteresis_table(times, thresholds, inputs=None, prefix="h", histories=None):
    """Made-up waveforms of a hysteresis deck: each instance decides its history in the first
    period and the other way in the second, its outputs at mid-swing times[name] after the edge.
    Where histories are given, each is the PWL points (V from ref) added to the input."""
    t = np.arange(0.0, sampler.hysteresis_stop() + sampler.READ_MARGIN, 1e-12)
    first = sampler.CLK_DELAY + sampler.EDGE / 2
    clock = ramp(t, first, rise=True) - ramp(t, first + sampler.UI, rise=True) + ramp(t, first + sampler.PERIOD, rise=True)
    table = {"time": t}
    for name, ref, previous in sampler.hysteresis_names(prefix):
        at = first + sampler.PERIOD + times[name]
        before = first + 100e-12
        q = ramp(t, before, rise=bool(previous)) if previous else np.zeros_like(t)
        q = np.where(t < at - 50e-12, q, ramp(t, at, rise=not previous))
        table[f"v(clk_{name})"] = clock
        table[f"v(q_{name})"] = q
        table[f"v(qb_{name})"] = VDD - q
        wanted = thresholds[name] + (-sampler.TEST_INPUT if previous else sampler.TEST_INPUT)
        applied = wanted if inputs is None else inputs[name]
        history = 0.0 if histories is None else np.interp(t, *zip(*histories[name]))
        base = 0.0 if histories is None else ref
        table[f"v(try_{name})"] = base + applied + history
        table[f"v(ref_src_{name})"] = np.full_like(t, base)
    return table


def hysteresis_case():
    names = [name for name, _, _ in sampler.hysteresis_names()]
    thresholds = {name: 1e-3 * k for k, name in enumerate(names)}
    times = {name: 200e-12 for name in names}
    return thresholds, times


def test_hysteresis_figures_known_answer_and_the_slower_decision():
    thresholds, times = hysteresis_case()
    thresholds["h01"], thresholds["h00"] = 2.5e-3, 1.0e-3
    times["h01"], times["h00"] = 300e-12, 250e-12
    found = sampler.hysteresis_figures(thresholds, hysteresis_table(times, thresholds), VDD)
    assert [ref for ref, _, _ in found] == list(sampler.HYSTERESIS_REFS)
    assert found[0][1] == pytest.approx(1.5e-3)
    assert found[0][2] == pytest.approx(312e-12, abs=1e-12)
    times["h01"], times["h00"] = 250e-12, 300e-12
    found = sampler.hysteresis_figures(thresholds, hysteresis_table(times, thresholds), VDD)
    assert found[0][2] == pytest.approx(312e-12, abs=1e-12)


def test_hysteresis_figures_wrong_input_or_missing_column_raises():
    thresholds, times = hysteresis_case()
    inputs = {name: thresholds[name] for name in thresholds}
    with pytest.raises(ValueError):
        sampler.hysteresis_figures(thresholds, hysteresis_table(times, thresholds, inputs), VDD)
    table = hysteresis_table(times, thresholds)
    del table["v(qb_h10)"]
    with pytest.raises(KeyError):
        sampler.hysteresis_figures(thresholds, table, VDD)


def rail_case():
    names = [name for name, _, _ in sampler.rail_names()]
    thresholds = {name: 1e-3 * k for k, name in enumerate(names)}
    times = {name: 200e-12 for name in names}
    histories = {name: sampler.rail_points(ref, previous, VDD) for name, ref, previous in sampler.rail_names()}
    return thresholds, times, histories


def test_rail_history_known_answer():
    assert sampler.rail_history(0.9, 0, 1.14) == pytest.approx(-0.9)
    assert sampler.rail_history(0.9, 1, 1.14) == pytest.approx(0.24)
    assert sampler.rail_history(0.3, 1, 1.2) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        sampler.rail_history(0.6, 2, 1.2)
    with pytest.raises(ValueError):
        sampler.rail_history(1.3, 1, 1.2)


def test_rail_edge_is_the_fastest_far_end_edge():
    assert sampler.RAIL_EDGE * 0.6 == pytest.approx(34e-12)
    assert sampler.RAIL_LEAD == pytest.approx(250e-12)
    # the deciding edge is at 1.52 ns, so the input arrives at 1.27 ns
    assert sampler.rail_arrival() == pytest.approx(1.27e-9)
    # 0.9 V from 0 V is 0.9 / 1.14 of the rail-to-rail edge, 44.7 ps; 0.24 V from 1.14 V is 11.9 ps
    assert sampler.rail_departure(0.9, 0, 1.14) == pytest.approx(44.74e-12, abs=0.01e-12)
    assert sampler.rail_departure(0.9, 1, 1.14) == pytest.approx(11.93e-12, abs=0.01e-12)


class FakeContext:
    vdd = 1.14

    def includes(self, *levels):
        return ".include header\n.include cells"


def test_rail_deck_leaves_each_rail_on_the_lane_edge():
    deck = sampler.rail_deck(FakeContext())
    assert "Vhist_r20 hist_r20 ref_src_r20 pwl(0 -0.9 1.22526e-09 -0.9 1.27e-09 0)" in deck
    assert "Vhist_r21 hist_r21 ref_src_r21 pwl(0 0.24 1.25807e-09 0.24 1.27e-09 0)" in deck
    assert "Vhist_r01 hist_r01 ref_src_r01 pwl(0 0.84 " in deck
    assert "Vhist_r00 hist_r00 ref_src_r00 pwl(0 -0.3 " in deck
    assert f"repeat {sampler.RAIL_SEARCH_STEPS}" in deck
    assert f"alter vtry_r10 dc = {-sampler.RAIL_SEARCH_RANGE:g}" in deck


def test_small_history_deck_keeps_its_timing():
    end = sampler.history_end()
    assert end == pytest.approx(1.02e-9)
    small = sampler.hysteresis_deck(FakeContext())
    assert "Vhist_h20 hist_h20 ref_src_h20 pwl(0 -0.02 1e-09 -0.02 1.04e-09 0)" in small
    assert "Vhist_h01 hist_h01 ref_src_h01 pwl(0 0.02 1e-09 0.02 1.04e-09 0)" in small


def test_rail_search_resolves_a_quarter_millivolt():
    assert 2 * sampler.RAIL_SEARCH_RANGE / 2 ** sampler.RAIL_SEARCH_STEPS <= 0.25e-3


def test_rail_figures_known_answer():
    thresholds, times, histories = rail_case()
    thresholds["r21"], thresholds["r20"] = 3.0e-3, 7.5e-3
    times["r21"], times["r20"] = 250e-12, 310e-12
    found = sampler.rail_figures(thresholds, hysteresis_table(times, thresholds, prefix="r", histories=histories), VDD)
    assert [ref for ref, _, _ in found] == list(sampler.HYSTERESIS_REFS)
    assert found[2][1] == pytest.approx(-4.5e-3)
    assert found[2][2] == pytest.approx(322e-12, abs=1e-12)
    assert found[0][1] == pytest.approx(-1e-3)
    thresholds["r21"], thresholds["r20"] = 7.5e-3, 3.0e-3
    found = sampler.rail_figures(thresholds, hysteresis_table(times, thresholds, prefix="r", histories=histories), VDD)
    assert found[2][1] == pytest.approx(4.5e-3)


def test_rail_figures_history_off_the_rail_raises():
    thresholds, times, histories = rail_case()
    histories["r20"] = [(0.0, -0.02), (1.2e-9, -0.02), (sampler.rail_arrival(), 0.0)]
    with pytest.raises(ValueError):
        sampler.rail_figures(thresholds, hysteresis_table(times, thresholds, prefix="r", histories=histories), VDD)
    histories = {name: [(at, -value) for at, value in points] for name, points in rail_case()[2].items()}
    with pytest.raises(ValueError):
        sampler.rail_figures(thresholds, hysteresis_table(times, thresholds, prefix="r", histories=histories), VDD)


def shifted(points, by, stretch=1.0):
    """Rail points with the edge moved later by by and its length times stretch."""
    (_, rail), (leave, _), (arrive, _) = points
    return [(0.0, rail), (arrive + by - stretch * (arrive - leave), rail), (arrive + by, 0.0)]


@pytest.mark.parametrize("by, stretch", [
    (-250e-12, 1.0),     # arrives a whole UI before the edge, as the small history leaves
    (10e-12, 1.0),       # arrives late
    (0.0, 2.0),          # half the lane's slope
    (0.0, 0.5),          # twice the lane's slope
    (0.0, 1e-3),         # a step at the arrival
])
def test_rail_figures_edge_off_the_lane_timing_raises(by, stretch):
    thresholds, times, histories = rail_case()
    histories["r21"] = shifted(histories["r21"], by, stretch)
    with pytest.raises(ValueError):
        sampler.rail_figures(thresholds, hysteresis_table(times, thresholds, prefix="r", histories=histories), VDD)


def test_rail_figures_missing_column_raises():
    thresholds, times, histories = rail_case()
    table = hysteresis_table(times, thresholds, prefix="r", histories=histories)
    del table["v(try_r11)"]
    with pytest.raises(KeyError):
        sampler.rail_figures(thresholds, table, VDD)
    del thresholds["r00"]
    with pytest.raises(KeyError):
        sampler.rail_figures(thresholds, hysteresis_table(times, rail_case()[0], prefix="r", histories=histories), VDD)


def test_worst_hysteresis_keeps_the_sign_in_both_orders():
    assert sampler.worst_hysteresis([-3e-3, 1e-3]) == pytest.approx(-3e-3)
    assert sampler.worst_hysteresis([1e-3, -3e-3]) == pytest.approx(-3e-3)
    assert sampler.worst_hysteresis([4e-3, -3e-3, 0.0]) == pytest.approx(4e-3)
    assert sampler.worst_hysteresis([0.0, -3e-3, 4e-3]) == pytest.approx(4e-3)
    with pytest.raises(ValueError):
        sampler.worst_hysteresis([])
    with pytest.raises(ValueError):
        sampler.worst_hysteresis([1e-3, np.nan])


# the hold periods

def hold_waves(decisions, flip_at=None):
    """A made-up lone sampler over the hold periods: q takes each decision 200 ps after its edge,
    and where flip_at is given, the decision of that period flips back 600 ps after the edge."""
    start = sampler.hold_start()
    t = np.arange(start * sampler.PERIOD, (start + len(decisions) + 1) * sampler.PERIOD, 1e-12)
    clock = np.zeros_like(t)
    q = np.zeros_like(t)
    for k, value in enumerate(decisions + [decisions[-1]]):
        edge = sampler.CLK_DELAY + sampler.EDGE / 2 + (start + k) * sampler.PERIOD
        clock += ramp(t, edge, rise=True) - ramp(t, edge + sampler.UI, rise=True)
        q = np.where(t >= edge + 200e-12, VDD * value, q)
        if k == flip_at:
            q = np.where(t >= edge + 600e-12, VDD * (1 - value), q)
    return t, clock, q


def test_hold_errors_known_answer():
    _, expected = sampler.hold_points(0.6)
    t, clock, q = hold_waves(list(expected))
    assert sampler.hold_errors(t, clock, q, VDD, sampler.hold_start(), expected) == 0
    t, clock, q = hold_waves(list(expected), flip_at=3)
    assert sampler.hold_errors(t, clock, q, VDD, sampler.hold_start(), expected) == 1
    t, clock, q = hold_waves([1 - e for e in expected])
    assert sampler.hold_errors(t, clock, q, VDD, sampler.hold_start(), expected) == len(expected)


def test_hold_errors_missing_edge_or_garbage_raises():
    _, expected = sampler.hold_points(0.6)
    t, clock, q = hold_waves(list(expected))
    with pytest.raises(ValueError):
        sampler.hold_errors(t, np.zeros_like(t), q, VDD, sampler.hold_start(), expected)
    with pytest.raises(ValueError):
        sampler.hold_errors(t, clock, q, VDD, sampler.hold_start(), [2] + expected[1:])


def test_hold_input_swings_after_each_edge():
    points, expected = sampler.hold_points(0.62)
    times = [time for time, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    for k, wanted in enumerate(expected):
        edge = sampler.CLK_DELAY + sampler.EDGE / 2 + (sampler.hold_start() + k) * sampler.PERIOD
        level_at = lambda when: np.interp(when, times, [level for _, level in points])
        assert (level_at(edge) > sampler.HOLD_REF) == bool(wanted)
        assert (level_at(edge + 0.4 * sampler.PERIOD) > sampler.HOLD_REF) != bool(wanted)


# the schematic's wire loads

SAMPLER_NODES = ("oa", "ob", "pa", "pb", "tp", "tn", "set", "clr", "setb", "clrb", "q", "qb")


def test_every_internal_node_of_the_sampler_carries_a_wire_load():
    from pathlib import Path

    netlist = Path(__file__).resolve().parents[1] / "build" / "sch" / "rx_sampler.spice"
    assert netlist.exists(), "build/sch/rx_sampler.spice is missing: run make netlists"
    loads = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[3] == "cparasitic":
            assert fields[2] == "vss", line
            loads.setdefault(fields[1], []).append(float(fields[4].removeprefix("C=").removesuffix("f")))
    for node in SAMPLER_NODES:
        assert len(loads.get(node, [])) == 1, f"{node} carries {len(loads.get(node, []))} wire loads"
        assert 0.5 <= loads[node][0] <= 5, f"{node}: {loads[node][0]} fF"
