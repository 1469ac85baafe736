"""Transmitter bench measurements: skew, latency, edges and bit widths."""

import numpy as np
import pytest

from spodex import ngspice, tx
from spodex.prbs import prbs7


def prbs_bits(count):
    return [int(bit) for bit in prbs7(count)]


def ramp_wave(edges, vdd=1.2, rise=100e-12, stop=10e-9, step=1e-12):
    """Piecewise-linear wave toggling at the given 50% times with linear edges."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    level = 0.0
    for centre in edges:
        target = vdd - level
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        wave = np.where(time >= centre - rise / 2, level + (target - level) * ramp, wave)
        level = target
    return time, wave


def test_crossings_time_and_sign():
    time, wave = ramp_wave([1e-9, 3e-9])
    t, sign = tx.crossings(time, wave, 0.6)
    assert np.allclose(t, [1e-9, 3e-9], atol=1e-13)
    assert list(sign) == [1, -1]


def test_edge_time_known_answer():
    time, wave = ramp_wave([1e-9, 3e-9], rise=100e-12)
    t, _ = tx.crossings(time, wave, 0.6)
    edges = tx.edge_times(time, wave, 0.24, 0.96, t, 500e-12)
    assert np.allclose(edges, 60e-12, atol=1e-12)


def test_edge_that_misses_a_level_fails():
    time = np.arange(0, 4e-9, 1e-12)
    wave = 0.6 + 0.2 * np.sin(2 * np.pi * time / 1e-9)
    t, _ = tx.crossings(time, wave, 0.6)
    with pytest.raises(ngspice.SimulationError):
        tx.edge_times(time, wave, 0.24, 0.96, t[1:3], 500e-12)


def test_nearest_offsets_sign():
    refs = np.array([0.0, 1e-9, 2e-9])
    offsets = tx.nearest_offsets(np.array([1.02e-9, 1.97e-9]), refs)
    assert np.allclose(offsets, [20e-12, -30e-12])


def test_worst_absolute_either_order():
    assert tx.worst_absolute([5.0, -12.0, 3.0]) == -12.0
    assert tx.worst_absolute([-12.0, 5.0, 13.0]) == 13.0


def prbs_edges(even, odd, rise_delay=0.0):
    """Serial PRBS7 with even and odd slot widths; rising edges delayed by rise_delay."""
    bits = prbs_bits(127)
    slots = 1e-9 + np.cumsum([0] + [even, odd] * 63)
    edges, signs = [], []
    for k in range(1, 127):
        if bits[k] != bits[k - 1]:
            rising = bits[k] == 1
            edges.append(slots[k] + (rise_delay if rising else 0.0))
            signs.append(1 if rising else -1)
    return np.array(edges), np.array(signs), slots


def test_bit_widths_even_and_odd():
    edges, signs, slots = prbs_edges(520e-12, 480e-12)
    assert tx.bit_widths(edges, signs, slots, 0) == pytest.approx(520e-12, abs=1e-13)
    assert tx.bit_widths(edges, signs, slots, 1) == pytest.approx(480e-12, abs=1e-13)
    edges, signs, slots = prbs_edges(480e-12, 520e-12)
    assert tx.bit_widths(edges, signs, slots, 0) == pytest.approx(480e-12, abs=1e-13)
    assert tx.bit_widths(edges, signs, slots, 1) == pytest.approx(520e-12, abs=1e-13)


def test_bit_widths_drop_the_rise_fall_difference():
    edges, signs, slots = prbs_edges(500e-12, 500e-12, rise_delay=10e-12)
    assert tx.bit_widths(edges, signs, slots, 0) == pytest.approx(500e-12, abs=1e-13)
    assert tx.bit_widths(edges, signs, slots, 1) == pytest.approx(500e-12, abs=1e-13)


def test_bit_widths_need_isolated_bits():
    edges = 1e-9 + np.arange(4) * 2e-9
    with pytest.raises(ngspice.SimulationError):
        tx.bit_widths(edges, np.array([1, -1, 1, -1]), 1e-9 + np.arange(16) * 500e-12, 0)


def test_missing_input_fails():
    with pytest.raises(ngspice.SimulationError):
        tx.nearest_offsets(np.array([]), np.array([1.0]))
    with pytest.raises(ngspice.SimulationError):
        tx.worst_absolute([])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table("/nonexistent/tx_skew.txt")


def test_lag_fraction_wraps_across_the_launch():
    launches = np.arange(20) * 500e-12
    edges = launches + np.where(np.arange(20) % 2, 498e-12, 502e-12 - 500e-12)
    assert tx.lag_fraction(edges, launches) == pytest.approx(0.0, abs=1e-12) or \
        tx.lag_fraction(edges, launches) == pytest.approx(500e-12, abs=1e-12)
    assert tx.lag_fraction(launches + 120e-12, launches) == pytest.approx(120e-12, abs=1e-13)


def test_lock_latency_finds_whole_uis_and_rejects_wrong_bits():
    bits = prbs_bits(127)
    launches = 1e-9 + np.arange(127) * 500e-12
    time = np.arange(0, 70e-9, 5e-12)
    index = np.floor((time - launches[0] - 620e-12) / 500e-12).astype(int)
    wave = np.where((index >= 0) & (index < 127), np.array(bits + [0])[np.clip(index, 0, 127)], 0) * 1.2
    assert tx.lock_latency(time, wave, 0.6, launches, bits, 120e-12) == pytest.approx(620e-12)
    flipped = list(bits)
    flipped[40] ^= 1
    with pytest.raises(ngspice.SimulationError):
        tx.lock_latency(time, wave, 0.6, launches, flipped, 120e-12)


def test_analyse_rejects_a_table_without_the_pads():
    with pytest.raises(ngspice.SimulationError):
        tx.analyse({"time": np.arange(10.0)}, 1.2, prbs_bits(127))


def test_pattern_changes_on_half_the_boundaries():
    bits = tx.pattern()
    assert len(bits) == 8 * tx.WORDS
    changes = sum(bits[k] != bits[(k + 1) % len(bits)] for k in range(len(bits)))
    assert changes == len(bits) // 2
