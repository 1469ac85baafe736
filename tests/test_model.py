"""The link model: parameters, their file, the received value and the PRBS eye."""

import numpy as np
import pytest

from spodex import linkmodel, model, timing
from spodex.linkmodel import UI, BlockParams

DT = 5e-12
POINTS = 400
SWING = 1.2


def single_pole(tau, delay=0.0, points=POINTS):
    t = np.arange(points) * DT
    return SWING * np.where(t >= delay, 1 - np.exp(-np.clip(t - delay, 0, None) / tau), 0.0)


def make_params(rise=None, xt=(0.0, 0.0), **changes):
    rise = single_pole(UI / 4) if rise is None else rise
    t = np.arange(rise.size) * DT
    bumps = [a * (t / 50e-12) * np.exp(1 - t / 50e-12) for a in xt]
    values = dict(
        ui_s=UI, step_dt_s=DT, dq_rise_v=rise, dq_fall_v=-rise, dq_low_v=0.0, dq_high_v=SWING,
        even_width_s=UI, odd_width_s=UI, xt_rise_v=tuple(bumps), xt_fall_v=tuple(-b for b in bumps),
        xt_origin_s=-3e-9, dqs_far_s=0.6 * UI, dline_s=np.zeros(128), duty_pct=50.0,
        vref_v=np.linspace(0.3, 0.9, 64), offset_even_v=0.0, offset_odd_v=0.0, aperture_s=0.0,
        noise_v_rms=1e-3, rj_s_rms=1e-12,
    )
    values.update(changes)
    return BlockParams(**values)


# parameters and their file

def test_file_round_trip(tmp_path):
    params = make_params(xt=(0.02, -0.01), offset_even_v=0.004, offset_odd_v=-0.002, even_width_s=501e-12,
                         odd_width_s=499e-12, dline_s=np.arange(128) * 14e-12 + 600e-12, seed=7)
    path = tmp_path / "params.txt"
    linkmodel.write_params(path, params, "test run")
    back = linkmodel.read_params(path)
    assert path.read_text().startswith("# test run\n")
    assert path.read_text().rstrip().endswith("end 0")
    assert np.allclose(back.dq_rise_v, params.dq_rise_v, rtol=1e-8)
    assert np.allclose(back.xt_rise_v[1], params.xt_rise_v[1], rtol=1e-8, atol=1e-15)
    assert np.all(back.offset_even_v == pytest.approx(0.004)) and np.all(back.offset_odd_v == pytest.approx(-0.002))
    assert back.odd_shift_s == pytest.approx(1e-12)
    assert back.dline_s[5] == pytest.approx(670e-12)
    assert back.seed == 7


def test_file_carries_the_hysteresis_in_volts(tmp_path):
    path = tmp_path / "params.txt"
    linkmodel.write_params(path, make_params(hysteresis_v=[-3.5e-3, -1e-3, 2e-3], hysteresis_vref_v=[0.31, 0.6, 0.89]),
                           "hysteresis")
    entries = linkmodel.read_entries(path)
    assert list(entries["hysteresis"]) == pytest.approx([-3.5e-3, -1e-3, 2e-3])
    assert list(entries["hysteresis_vref"]) == pytest.approx([0.31, 0.6, 0.89])
    back = linkmodel.read_params(path)
    assert list(back.hysteresis_v) == pytest.approx([-3.5e-3, -1e-3, 2e-3])
    assert list(back.hysteresis_vref_v) == pytest.approx([0.31, 0.6, 0.89])
    with pytest.raises(ValueError):
        make_params(hysteresis_v=np.nan)
    with pytest.raises(ValueError):
        make_params(hysteresis_v=[1e-3, 2e-3])


def pin_table(scale=1e-3):
    """A distinct offset for every pin and point: pin p at point j is (10 p + j) * scale."""
    return scale * (10 * np.arange(9)[:, None] + np.arange(3)[None, :])


def test_file_carries_each_pin_s_offsets_at_the_vref_points(tmp_path):
    path = tmp_path / "params.txt"
    params = make_params(offset_even_v=pin_table(), offset_odd_v=-pin_table(), offset_vref_v=[0.3, 0.62, 0.88])
    linkmodel.write_params(path, params, "offsets")
    entries = linkmodel.read_entries(path)
    # pin-major: pin p's three points together
    assert list(entries["offset_even"][:6]) == pytest.approx([0, 1e-3, 2e-3, 10e-3, 11e-3, 12e-3])
    assert entries["offset_odd"][3 * 8 + 2] == pytest.approx(-82e-3)
    assert list(entries["offset_vref"]) == pytest.approx([0.3, 0.62, 0.88])
    back = linkmodel.read_params(path)
    assert np.allclose(back.offset_even_v, pin_table()) and np.allclose(back.offset_odd_v, -pin_table())
    assert list(back.offset_vref_v) == pytest.approx([0.3, 0.62, 0.88])


def test_params_refuse_bad_offset_tables():
    for bad in (np.zeros((9, 2)), np.zeros(27), np.full((9, 3), np.inf), "x"):
        with pytest.raises(ValueError):
            make_params(offset_even_v=bad)
    for points in ([0.3, 0.6], [0.3, 0.9, 0.6], [0.3, 0.3, 0.9]):
        with pytest.raises(ValueError):
            make_params(offset_vref_v=points)
        with pytest.raises(ValueError):
            make_params(hysteresis_vref_v=points)


def test_interpolation_in_vref_known_answers():
    points, values = [0.3, 0.6, 0.9], [10e-3, -20e-3, 40e-3]
    assert linkmodel.at_vref(points, values, 0.6) == pytest.approx(-20e-3)
    assert linkmodel.at_vref(points, values, 0.4) == pytest.approx(0.0)
    assert linkmodel.at_vref(points, values, 0.75) == pytest.approx(10e-3)
    # flat outside the points
    assert linkmodel.at_vref(points, values, 0.1) == pytest.approx(10e-3)
    assert linkmodel.at_vref(points, values, 1.1) == pytest.approx(40e-3)
    assert list(linkmodel.at_vref(points, values, [0.2, 0.45, 0.95])) == pytest.approx([10e-3, -5e-3, 40e-3])
    with pytest.raises(ValueError):
        linkmodel.at_vref([0.3, 0.9, 0.6], values, 0.5)
    with pytest.raises(ValueError):
        linkmodel.at_vref(points, values[:2], 0.5)
    with pytest.raises(ValueError):
        linkmodel.at_vref(points, values, np.nan)


def test_offsets_and_hysteresis_follow_vref_on_each_pin():
    params = make_params(offset_even_v=pin_table(), offset_odd_v=-pin_table(), hysteresis_v=[-8e-3, 0.0, 4e-3])
    assert params.offsets_at(4, 0.45) == pytest.approx((40.5e-3, -40.5e-3))
    assert params.offsets_at(7, 0.2) == pytest.approx((70e-3, -70e-3))
    assert params.offsets_at(7, 1.0) == pytest.approx((72e-3, -72e-3))
    assert params.hysteresis_at(0.45) == pytest.approx(-4e-3)
    assert params.hysteresis_at(0.95) == pytest.approx(4e-3)


def test_file_units_are_picoseconds_and_volts(tmp_path):
    path = tmp_path / "params.txt"
    linkmodel.write_params(path, make_params(dqs_far_s=523e-12, rj_s_rms=0.8e-12), "units")
    entries = linkmodel.read_entries(path)
    assert entries["dqs_far_ps"][0] == pytest.approx(523.0)
    assert entries["rj_ps_rms"][0] == pytest.approx(0.8)
    assert entries["ui_ps"][0] == pytest.approx(500.0)
    assert entries["noise_rms"][0] == pytest.approx(1e-3)
    assert list(entries)[:3] == ["ui_ps", "step_dt_ps", "dq_rise"]


@pytest.mark.parametrize("damage", [
    lambda text: text.split("\n", 1)[1],                                   # no title
    lambda text: text.replace("end 0", ""),                                # no end
    lambda text: text + "seed 1 1\n",                                      # text after end
    lambda text: text.replace("end 0", "end 1"),
    lambda text: text.replace("dline_ps 128", "dline_ps 127"),             # wrong count
    lambda text: text.replace("duty_pct 1 50", "duty_pct 1 fifty"),        # not a number
    lambda text: text.replace("duty_pct 1 50", "duty_pct 1 nan"),
    lambda text: text.replace("seed 1 1", "seed 1 1.5"),
    lambda text: text.replace("aperture_ps 1 0", "aperture_ps 1 0\nduty_pct 1 50"),  # twice
    lambda text: text.replace("aperture_ps 1 0", "aperture_ps 1 0\nextra 1 3"),      # unknown
    lambda text: text.replace("aperture_ps 1 0\n", ""),                               # missing
    lambda text: text.replace("dq_fall 400", "dq_fall 399"),               # steps of unequal length
    lambda text: text.replace("hysteresis 3 0 0 0\n", ""),                 # no hysteresis
    lambda text: text.replace("hysteresis 3 0 0 0", "hysteresis 3 0 0 -"),
    lambda text: text.replace("hysteresis 3 0 0 0", "hysteresis 1 0"),      # one figure for three points
    lambda text: text.replace("hysteresis_vref 3 0.3 0.6 0.9\n", ""),
    lambda text: text.replace("offset_vref 3 0.3 0.6 0.9\n", ""),          # no Vref points
    lambda text: text.replace("offset_vref 3 0.3 0.6 0.9", "offset_vref 3 0.3 0.9 0.6"),   # points out of order
    lambda text: text.replace("offset_vref 3 0.3 0.6 0.9", "offset_vref 2 0.3 0.6"),
    lambda text: text.replace("offset_even 27 0 0 0", "offset_even 26 0 0"),  # a pin short
    lambda text: text.replace("offset_odd 27 0 0 0", "offset_odd 27 0 x 0"),
    lambda text: text.replace("offset_odd 27", "offset_odd 1 0\nodd_tail 26"),
])
def test_garbled_file_raises(tmp_path, damage):
    path = tmp_path / "params.txt"
    linkmodel.write_params(path, make_params(), "good")
    path.write_text(damage(path.read_text()))
    with pytest.raises(ValueError):
        linkmodel.read_params(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        linkmodel.read_params(tmp_path / "none.txt")


def test_params_refuse_bad_figures():
    with pytest.raises(ValueError):
        make_params(dline_s=np.zeros(127))
    with pytest.raises(ValueError):
        make_params(vref_v=np.full(64, np.nan))
    with pytest.raises(ValueError):
        make_params(dq_low_v=1.3)
    with pytest.raises(ValueError):
        make_params(noise_v_rms=-1e-3)
    with pytest.raises(ValueError):
        make_params(xt_rise_v=(np.zeros(POINTS),))


# received value

def test_far_end_single_pole_known_answer():
    params = make_params()
    bits = np.array([0, 1, 1, 0, 0, 0])
    times = np.array([1.5 * UI, 3 * UI, 3 * UI + 100e-12])
    v = linkmodel.far_end(params, bits, (np.zeros(6), np.zeros(6)), times)
    tau = UI / 4
    high = SWING * (1 - np.exp(-2 * UI / tau))
    assert v[0] == pytest.approx(SWING * (1 - np.exp(-0.5 * UI / tau)), rel=1e-6)
    assert v[1] == pytest.approx(high, rel=1e-6)
    assert v[2] == pytest.approx(high * np.exp(-100e-12 / tau), rel=1e-3)


def test_far_end_odd_slots_start_late():
    params = make_params(even_width_s=520e-12, odd_width_s=480e-12)
    quiet = (np.zeros(3), np.zeros(3))
    at = UI + 20e-12 + 50e-12
    expected = SWING * (1 - np.exp(-50e-12 / (UI / 4)))
    assert linkmodel.far_end(params, np.array([0, 1, 1]), quiet, [at])[0] == pytest.approx(expected, rel=1e-3)
    at = 2 * UI + 50e-12
    assert linkmodel.far_end(params, np.array([0, 0, 1]), quiet, [at])[0] == pytest.approx(expected, rel=1e-3)


def test_far_end_adds_each_aggressor_at_its_origin():
    params = make_params(xt=(0.02, -0.01), xt_origin_s=-200e-12)
    victim = np.zeros(8, dtype=int)
    first = np.array([0, 0, 1, 1, 1, 1, 1, 1])
    second = np.zeros(8, dtype=int)
    peak = 2 * UI - 200e-12 + 50e-12
    v = linkmodel.far_end(params, victim, (first, second), [peak])[0]
    assert v == pytest.approx(0.02, rel=1e-3)
    v = linkmodel.far_end(params, victim, (second, first), [peak])[0]
    assert v == pytest.approx(-0.01, rel=1e-3)
    with pytest.raises(ValueError):
        linkmodel.far_end(params, victim, (first,), [peak])


def test_clock_edges_and_sampling_times():
    params = make_params(dqs_far_s=520e-12, dline_s=np.arange(128) * 10e-12, duty_pct=48.0, aperture_s=15e-12,
                         pin_skew_s=np.array([0, 30e-12, 0, 0, 0, 0, 0, 0, 0]))
    even, odd = linkmodel.clock_edges(params, 3, [0, 1])
    assert even == pytest.approx([550e-12, 1550e-12])
    assert odd == pytest.approx([550e-12 + 480e-12, 1550e-12 + 480e-12])
    even, _ = linkmodel.clock_edges(params, 3, [0], pin=1)
    assert even[0] == pytest.approx(520e-12)
    te, to = linkmodel.sampling_times(params, 3, [0])
    assert te[0] == pytest.approx(565e-12) and to[0] == pytest.approx(1045e-12)
    with pytest.raises(ValueError):
        linkmodel.clock_edges(params, 128, [0])


def test_thresholds_take_each_pin_s_offsets_at_its_vref_code():
    params = make_params(offset_even_v=pin_table(), offset_odd_v=-pin_table(), vref_v=0.3 + 0.0095 * np.arange(64),
                         pin_offset_v=np.arange(9) * 1e-4)
    # code 16 is 0.452 V, 0.507 of the way from 0.3 to 0.6 V
    fraction = 0.152 / 0.3
    even, odd = linkmodel.thresholds(params, 16, pin=3)
    assert even == pytest.approx(0.452 + 3e-4 + 30e-3 + fraction * 1e-3)
    assert odd == pytest.approx(0.452 + 3e-4 - 30e-3 - fraction * 1e-3)
    even, _ = linkmodel.thresholds(params, 63, pin=8)
    assert even == pytest.approx(0.8985 + 8e-4 + 81e-3 + (0.2985 / 0.3) * 1e-3)


def test_threshold_shift_is_half_the_hysteresis_either_way():
    assert list(linkmodel.threshold_shift([1, 0], -4e-3)) == pytest.approx([-2e-3, 2e-3])
    assert list(linkmodel.threshold_shift([0, 1], 4e-3)) == pytest.approx([-2e-3, 2e-3])
    assert list(linkmodel.threshold_shift([1, 1], [2e-3, -6e-3])) == pytest.approx([1e-3, -3e-3])
    with pytest.raises(ValueError):
        linkmodel.threshold_shift([2], 1e-3)
    with pytest.raises(ValueError):
        linkmodel.threshold_shift([1], np.inf)


def test_thresholds_keep_each_sampler_offset_in_either_order():
    params = make_params(offset_even_v=0.005, offset_odd_v=-0.003)
    even, odd = linkmodel.thresholds(params, 32)
    assert even - params.vref_v[32] == pytest.approx(0.005)
    assert odd - params.vref_v[32] == pytest.approx(-0.003)
    params = make_params(offset_even_v=-0.003, offset_odd_v=0.005)
    even, odd = linkmodel.thresholds(params, 32)
    assert (even, odd) == pytest.approx((params.vref_v[32] - 0.003, params.vref_v[32] + 0.005))
    with pytest.raises(ValueError):
        linkmodel.thresholds(params, 64)


def test_decide_moves_the_threshold_with_the_bit_on_the_line_before():
    # -4 mV: 2 mV lower after a 1 on the line and 2 mV higher after a 0
    values = [0.6015, 0.6015, 0.5985, 0.5985, 0.6025, 0.5975]
    previous = [1, 0, 1, 0, 0, 1]
    limits = np.full(6, 0.6)
    assert list(linkmodel.decide(values, limits, previous, -4e-3)) == [1, 0, 1, 0, 1, 0]
    # +4 mV moves it the other way
    assert list(linkmodel.decide(values, limits, previous, 4e-3)) == [0, 1, 0, 1, 1, 0]
    assert list(linkmodel.decide(values, limits, previous, 0.0)) == [1, 1, 0, 0, 1, 0]
    # half the hysteresis, not all of it: 2.5 mV moves the threshold 1.25 mV, short of 1.5 mV
    assert list(linkmodel.decide(values, limits, previous, -2.5e-3)) == [1, 1, 0, 0, 1, 0]


def test_decide_refuses_garbage():
    with pytest.raises(ValueError):
        linkmodel.decide([0.6, 0.6], np.full(3, 0.6), [0, 1], 0.0)
    with pytest.raises(ValueError):
        linkmodel.decide([0.6, 0.6], np.full(2, 0.6), [0, 2], 0.0)
    with pytest.raises(ValueError):
        linkmodel.decide([0.6, 0.6], np.full(2, 0.6), [0], 0.0)
    with pytest.raises(ValueError):
        linkmodel.decide([0.6, 0.6], np.full(2, 0.6), [0, 1], np.nan)


def test_line_before_is_one_slot_back():
    sent = np.array([1, 1, 0, 1, 0, 0, 1, 1], dtype=np.uint8)
    assert list(linkmodel.line_before(sent, 2, 4)) == [1, 0, 1, 0]
    assert list(linkmodel.line_before(sent, 3, 3)) == [0, 1, 0]
    # the line sits at 0 before the first sent bit
    assert list(linkmodel.line_before(sent, 0, 3)) == [0, 1, 1]
    with pytest.raises(ValueError):
        linkmodel.line_before(sent, -1, 2)
    with pytest.raises(ValueError):
        linkmodel.line_before(sent, 5, 4)
    with pytest.raises(ValueError):
        linkmodel.line_before(np.array([0, 2, 1]), 0, 2)


# the PRBS eye

def test_lane_eye_of_a_single_pole_step():
    """Lowest 1 is a lone 1 after zeros, highest 0 a lone 0 after ones, so the best
    opening is SWING (1 - 2 exp(-UI / tau)) just before the next transition."""
    for tau in (UI / 4, UI / 2):
        eye = linkmodel.lane_eye(make_params(single_pole(tau)), 0, 32)
        assert eye.errors == 0
        assert eye.compared >= 127
        assert eye.height_v == pytest.approx(SWING * (1 - 2 * np.exp(-UI / tau)), abs=0.004)


def test_lane_eye_width_shrinks_with_a_slow_edge():
    fast = linkmodel.lane_eye(make_params(single_pole(UI / 10)), 0, 32)
    slow = linkmodel.lane_eye(make_params(single_pole(UI / 2)), 0, 32)
    assert fast.width_ui > 0.97
    assert slow.width_ui < fast.width_ui - 0.05


def test_lane_eye_sees_crosstalk():
    """Crosstalk that holds 50 mV while an aggressor is high: a 1 with both aggressors low
    and a 0 with both high close the eye by 100 mV."""
    fast = single_pole(UI / 10)
    held = 0.05 * fast / SWING
    clean = linkmodel.lane_eye(make_params(fast), 0, 32)
    noisy = linkmodel.lane_eye(make_params(fast, xt_rise_v=(held, held), xt_fall_v=(-held, -held)), 0, 32)
    assert clean.height_v - noisy.height_v == pytest.approx(0.1, abs=0.005)


def test_strobe_path_delays_place_the_sweep():
    line = 100.0 + 14.0 * np.arange(128)
    path = model.strobe_path_delays(line, 637.0)
    assert path[0] == pytest.approx(637e-12)
    assert path[10] == pytest.approx(777e-12)
    with pytest.raises(ValueError):
        model.strobe_path_delays(line[:127], 637.0)
    with pytest.raises(ValueError):
        model.strobe_path_delays(np.full(128, np.nan), 637.0)


def test_required_figures():
    assert model.required({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]
    with pytest.raises(Exception):
        model.required({"a": 1.0}, "a", "b")


def test_keep_names_the_run(tmp_path):
    source = tmp_path / "params.txt"
    linkmodel.write_params(source, make_params(), "spodex.model at tt")
    kept = tmp_path / "kept.txt"
    model.keep(source, kept, "signoff sim of the model bench")
    assert kept.read_text().split("\n", 1)[0] == "# spodex.model at tt; signoff sim of the model bench"
    assert linkmodel.read_params(kept).dqs_far_s == pytest.approx(0.6 * UI)
    with pytest.raises(ValueError):
        model.keep(tmp_path / "none.txt", kept, "run")


def lane_table(params, dly_code, vref_code, vdd=1.2, dt=1e-12):
    """What the lane's transient would write if the transistors were the model."""
    patterns = linkmodel.LanePatterns.of_lane()
    zero = linkmodel.slot_zero()
    t = np.arange(0.0, patterns.stop_s, dt)
    v = linkmodel.far_end(params, patterns.sent, patterns.aggressors, t - zero)

    pairs = np.arange(-8, int(patterns.stop_s / (2 * UI)) + 8)
    even, odd = (edges + zero for edges in linkmodel.clock_edges(params, dly_code, pairs))
    order = np.argsort(np.concatenate((even, odd)))
    edges = np.concatenate((even, odd))[order]
    level = np.concatenate((np.ones_like(even), np.zeros_like(odd)))[order]
    clk = vdd * level[np.clip(np.searchsorted(edges, t) - 1, 0, None)]

    limits = linkmodel.thresholds(params, vref_code)
    table = {"time": t, "v(dq_rx)": v, "v(clk_e)": clk, "v(xrx.vref)": np.full_like(t, params.vref_v[vref_code])}
    for name, times, limit in (("v(q_e)", even, limits[0]), ("v(q_o)", odd, limits[1])):
        decided = linkmodel.far_end(params, patterns.sent, patterns.aggressors, times - zero + params.aperture_s) > limit
        index = np.clip(np.searchsorted(times + 100e-12, t) - 1, 0, None)
        table[name] = vdd * decided[index]
    for source in ("i(vtxdq)", "i(vrxdq)", "i(vtxdqs)", "i(vrxdqs)"):
        table[source] = np.full_like(t, -1e-3)
    return patterns, table


def test_lane_eye_measures_as_the_lane_does():
    from spodex import lane

    params = make_params(single_pole(UI / 5), xt=(0.03, -0.02), dqs_far_s=520e-12,
                         dline_s=600e-12 + 14e-12 * np.arange(128), aperture_s=40e-12)
    for code in (3, 20):
        patterns, table = lane_table(params, code, 30)
        transistors = lane.analyse(table, patterns.sent, 1.2, settle=timing.SETTLE_TIME)
        model_eye = linkmodel.lane_eye(params, code, 30)
        assert transistors.bits_compared == model_eye.compared
        later = lane.analyse(table, patterns.sent, 1.2, settle=timing.SETTLE_TIME + 3e-9)
        assert linkmodel.lane_eye(params, code, 30, settle_s=timing.SETTLE_TIME + 3e-9).compared == later.bits_compared
        assert model_eye.errors == transistors.bit_errors == 0
        assert model_eye.height_v * 1e3 == pytest.approx(transistors.eye_height_mv, abs=1.0)
        assert model_eye.width_ui == pytest.approx(transistors.eye_width_ui, abs=0.005)


def test_committed_parameter_set_reads():
    path = linkmodel.Path(__file__).parent / "cases" / "params_tt.txt"
    params = linkmodel.read_params(path)
    assert path.read_text().startswith("# spodex.model from the schematic block benches at tt")
    assert params.dq_high_v - params.dq_low_v > 1.0
    assert np.all(np.diff(params.dline_s) > 0)


# the model bench's window and jitter, with the block benches and training stood in for

class FakeContext:
    corner, vdd, temp = "tt", 1.2, 27.0

    def __init__(self, workdir):
        self.workdir = workdir
        self.figures = {}
        self.printed = []

    def report(self, name, value):
        self.figures[name] = value
        self.printed.append(name)


def bench_run(tmp_path, monkeypatch, trained_rj, window=None, missing=None):
    from spodex import jitter, ngspice, stateye

    params = make_params(single_pole(UI / 6), rj_s_rms=1e-12)
    training = {"train_time_us": 33.0, "dly_code": 5, "vref_codes": [32] * 9, "status": "done",
                "codes_path": tmp_path / "codes.txt"}
    prepared = model.Prepared(params, tmp_path / "params.txt", training, model.CpuLog())
    monkeypatch.setattr(model, "prepare", lambda ctx, full_sweep: prepared)
    monkeypatch.setattr(model, "scan_offset_mv", lambda prepared: 0.5)
    seen = {}

    def run_trained(ctx, code, path_s):
        seen["code"], seen["path"] = code, path_s
        return trained_rj

    monkeypatch.setattr(jitter, "run_trained", run_trained)
    if window is not None:
        monkeypatch.setattr(stateye, "window", window)
    ctx = FakeContext(tmp_path)
    # the sweep at both sampler clocks prints the delay line's rows before the model runs
    ctx.figures.update(dline_span_ps=1900.0, dline_min_step_ps=10.0, dline_max_step_ps=21.0)
    if missing:
        del ctx.figures[missing]
    try:
        model.run(ctx)
    except ngspice.SimulationError as exc:
        return ctx, seen, exc
    return ctx, seen, None


@pytest.mark.parametrize("missing", ["dline_span_ps", "dline_min_step_ps", "dline_max_step_ps"])
def test_bench_stops_without_the_sweeps_rows(tmp_path, monkeypatch, missing):
    ctx, _, failed = bench_run(tmp_path, monkeypatch, 1e-12, missing=missing)
    assert failed is not None and missing in str(failed)


@pytest.mark.parametrize("trained_rj", [3e-12, 0.5e-12])
def test_window_takes_the_larger_jitter_in_either_order(tmp_path, monkeypatch, trained_rj):
    ctx, seen, failed = bench_run(tmp_path, monkeypatch, trained_rj)
    assert failed is None
    assert seen == {"code": 5, "path": 1e-12}
    assert ctx.figures["rj_ps_rms"] == pytest.approx(max(1.0, trained_rj * 1e12))
    assert linkmodel.read_params(tmp_path / model.WINDOW_PARAMS_FILE).rj_s_rms == pytest.approx(max(1e-12, trained_rj))
    assert ctx.figures["window_ui"] < ctx.figures["model_eye_width_ui"]
    assert ctx.figures["window_bits"] == 254
    # the eye is open over 1.2 V and the DAC reaches 0.3 to 0.9 V
    assert ctx.figures["window_mv_clipped_by_dac"] == 1
    assert ctx.figures["window_mv"] == pytest.approx(600.0, abs=1e-6)


def test_wider_jitter_narrows_the_window_by_its_tails(tmp_path, monkeypatch):
    """Each edge loses about 7 sigma of jitter more, so going from 1 to 3 ps costs some 28 ps."""
    widths = []
    for trained_rj in (1e-12, 3e-12):
        ctx, _, failed = bench_run(tmp_path, monkeypatch, trained_rj)
        assert failed is None
        widths.append(ctx.figures["window_ui"])
    assert (widths[0] - widths[1]) * UI == pytest.approx(2 * 7.0 * 2e-12, rel=0.15)


def test_bench_fails_where_the_window_is_wider_than_the_eye(tmp_path, monkeypatch):
    import dataclasses

    from spodex import stateye

    real = stateye.window

    def too_wide(params, dly_code, vref_code, **options):
        found = real(params, dly_code, vref_code, **options)
        return dataclasses.replace(found, width_ui=found.model_eye.width_ui + 0.01)

    ctx, _, failed = bench_run(tmp_path, monkeypatch, 1e-12, too_wide)
    assert failed is not None and "wide" in str(failed)
    assert {"window_ui", "window_mv", "model_eye_width_ui", "model_eye_height_mv"} <= set(ctx.printed)
    assert "cpu_s" not in ctx.figures
