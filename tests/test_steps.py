"""Steps bench measurements: far-end steps, crosstalk, the strobe's arrival and the pulse check."""

import numpy as np
import pytest

from spodex import ngspice, steps

UI = steps.UI
TAU = 40e-12
DELAY = 520e-12
LOW, HIGH = 0.01, 1.19
XT = {"agg1": 0.020, "agg2": -0.007}


def single_pole(t, start, tau=TAU):
    x = np.clip(t - start, 0, None)
    return np.where(t > start, 1 - np.exp(-x / tau), 0.0)


def bump(t, start, tau=TAU):
    """Crosstalk shape that peaks near tau and returns to zero, peak 1."""
    x = np.clip(t - start, 0, None) / tau
    return np.where(t > start, x * np.exp(1 - x), 0.0)


def synthetic_table(swap=False, vstrobe_phase=None):
    t = np.arange(0, steps.stop_time() + UI, 1e-12)
    v = np.full_like(t, LOW)
    for slot, kind in steps.VICTIM_STEPS:
        sign = 1 if kind == "rise" else -1
        v += sign * (HIGH - LOW) * single_pole(t, steps.SLOT_ZERO + slot * UI + DELAY)
    for name, transitions in steps.AGGRESSOR_STEPS.items():
        amplitude = XT["agg2" if swap and name == "agg1" else "agg1" if swap else name]
        for slot, kind in transitions:
            sign = 1 if kind == "rise" else -1
            v += sign * amplitude * bump(t, steps.SLOT_ZERO + slot * UI + 30e-12)
    return {"time": t, "v(dq_rx)": v}


def test_victim_bits_put_each_transition_on_an_even_input():
    bits = steps.victim_bits()
    change = np.flatnonzero(np.diff(np.concatenate(([0], bits))))
    assert list(change) == [slot for slot, _ in steps.VICTIM_STEPS]
    assert sorted(slot % 8 for slot in change) == [0, 2, 4, 6]
    runs = np.diff(change)
    assert runs.min() >= 8


def test_data_sources_carry_d0_first():
    bits = np.zeros(24, dtype=np.uint8)
    bits[8] = 1
    text = steps.data_sources(bits, 1.2)
    d0 = next(line for line in text.splitlines() if line.startswith("vd0 "))
    d1 = next(line for line in text.splitlines() if line.startswith("vd1 "))
    assert "1.2" in d0 and "1.2" not in d1


def test_settle_tail_ends_exactly_and_keeps_the_front():
    step = np.linspace(0, 1.003, 100)
    bent, miss = steps.settle_tail(step, 1.0, 0.01)
    assert miss == pytest.approx(0.003)
    assert bent[-1] == pytest.approx(1.0)
    assert np.array_equal(bent[:50], step[:50])


def test_settle_tail_refuses_an_unsettled_step():
    with pytest.raises(ValueError):
        steps.settle_tail(np.linspace(0, 0.9, 100), 1.0, 0.01)
    with pytest.raises(ValueError):
        steps.settle_tail(np.full(10, np.nan), 1.0, 0.01)


def test_first_crossing_rising_and_falling():
    dt = 5e-12
    ramp = np.arange(100) * 0.01
    assert steps.first_crossing(ramp, dt, 0.5) == pytest.approx(50 * dt)
    assert steps.first_crossing(-ramp, dt, -0.25) == pytest.approx(25 * dt)
    with pytest.raises(ValueError):
        steps.first_crossing(ramp, dt, -0.5)


def test_largest_miss_either_order():
    assert steps.largest_miss([0.001, -0.004, 0.002]) == -0.004
    assert steps.largest_miss([-0.002, 0.001, 0.005]) == 0.005
    with pytest.raises(ValueError):
        steps.largest_miss([])


def test_analyse_known_single_pole_steps():
    found = steps.analyse(synthetic_table(), 1.2)
    assert found.dq_low_v == pytest.approx(LOW, abs=1e-6)
    assert found.dq_high_v == pytest.approx(HIGH, abs=1e-6)
    assert found.rise_50_s == pytest.approx(DELAY + TAU * np.log(2), abs=0.2e-12)
    assert found.fall_50_s == pytest.approx(DELAY + TAU * np.log(2), abs=0.2e-12)
    assert found.dq_rise_v[-1] == pytest.approx(HIGH - LOW)
    assert found.dq_fall_v[-1] == pytest.approx(LOW - HIGH)
    k = int(round((DELAY + TAU) / steps.STEP_DT))
    assert found.dq_rise_v[k] == pytest.approx((HIGH - LOW) * (1 - np.exp(-1)), abs=2e-3)
    peaks = [xt[np.argmax(np.abs(xt))] for xt in found.xt_rise_v]
    assert peaks == pytest.approx([XT["agg1"], XT["agg2"]], abs=2e-4)
    falls = [xt[np.argmax(np.abs(xt))] for xt in found.xt_fall_v]
    assert falls == pytest.approx([-XT["agg1"], -XT["agg2"]], abs=2e-4)


def test_analyse_keeps_each_aggressor_apart():
    found = steps.analyse(synthetic_table(swap=True), 1.2)
    peaks = [xt[np.argmax(np.abs(xt))] for xt in found.xt_rise_v]
    assert peaks == pytest.approx([XT["agg2"], XT["agg1"]], abs=2e-4)


def test_analyse_refuses_bad_tables():
    table = synthetic_table()
    with pytest.raises(ngspice.SimulationError):
        steps.analyse({"time": table["time"]}, 1.2)
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(ngspice.SimulationError):
        steps.analyse(short, 1.2)
    flat = dict(table, **{"v(dq_rx)": np.full_like(table["time"], 0.6)})
    with pytest.raises(ValueError):
        steps.analyse(flat, 1.2)


def test_strobe_far_takes_the_period_of_the_data_edge():
    t = np.arange(0, steps.STROBE_STOP, 1e-12)
    phase = 530e-12
    table = {"time": t, "vstrobe": np.sin(2 * np.pi * (t - steps.SLOT_ZERO - phase) / steps.STROBE_PERIOD)}
    assert steps.strobe_far(table, 520e-12) == pytest.approx(phase, abs=0.5e-12)
    assert steps.strobe_far(table, 1450e-12) == pytest.approx(phase + 1e-9, abs=0.5e-12)
    with pytest.raises(ngspice.SimulationError):
        steps.strobe_far({"time": t}, 520e-12)


def test_fold_to_refuses_wandering_edges():
    with pytest.raises(ValueError):
        steps.fold_to(np.array([0.0, 1.3e-9, 2.5e-9, 3.1e-9]), 1e-9, 0.0, 0.0)
    with pytest.raises(ValueError):
        steps.fold_to(np.array([0.5e-9]), 1e-9, 0.0, 0.0)


def test_aggressor_origin_counts_from_slot_zero():
    assert steps.aggressor_origin(490e-12) == pytest.approx(490e-12 - 7 * UI)


def test_pulse_figures_known_answers():
    grid = np.arange(400) * 5e-12
    pulse = single_pole(grid, 100e-12) - single_pole(grid, 600e-12)
    zero = steps.pulse_figures(grid, pulse, pulse)
    assert zero["peak_error"] == 0 and zero["width_error_s"] == 0 and zero["worst_error"] == 0
    scaled = steps.pulse_figures(grid, pulse, 1.1 * pulse)
    assert scaled["peak_error"] == pytest.approx(0.1)
    late = single_pole(grid, 100e-12) - single_pole(grid, 650e-12)
    assert steps.pulse_figures(grid, pulse, late)["width_error_s"] == pytest.approx(50e-12, abs=5e-12)
    with pytest.raises(ValueError):
        steps.pulse_figures(grid, pulse, single_pole(grid, 100e-12))
