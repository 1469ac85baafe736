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


def code_log(codes=64, step=0.0095, skip=(), extra=""):
    lines = ["Circuit: rx_vref at every code"]
    for code in range(codes):
        if code in skip:
            continue
        lines.append(f"vref_code {code} {0.3 + step * code:.6g} -2.9125E-05")
    return "\n".join(lines) + extra


def test_vref_figures_known_answer():
    figures = sampler.vref_figures(*sampler.vref_codes(code_log()))
    assert figures["vref_lsb_mv"] == pytest.approx(9.5)
    assert figures["vref_min_v"] == pytest.approx(0.3)
    assert figures["vref_max_v"] == pytest.approx(0.3 + 63 * 0.0095)
    assert figures["vref_current_ua"] == pytest.approx(29.125)


def test_vref_missing_code_raises():
    with pytest.raises(ValueError):
        sampler.vref_codes(code_log(skip=(17,)))


def test_vref_garbled_line_raises():
    with pytest.raises(ValueError):
        sampler.vref_codes(code_log(extra="\nvref_code 5 0.35 nonsense"))


def test_vref_failed_operating_point_raises():
    with pytest.raises(ValueError):
        sampler.vref_codes(code_log(extra="\nop simulation(s) aborted"))


def test_vref_current_sign_raises():
    with pytest.raises(ValueError):
        sampler.vref_figures([0.3, 0.9], [2.9e-5, 2.9e-5])


def test_input_charge_known_answer():
    t = np.linspace(0.0, 1e-9, 1001)
    current = np.where((t > 0.2e-9) & (t < 0.4e-9), -1e-4, 0.0)
    assert sampler.input_charge(t, current, 0.0, 1e-9) == pytest.approx(20e-15, rel=0.02)
