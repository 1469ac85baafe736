"""Strobe jitter from noise: band integration, edge slopes and the slower edge."""

import numpy as np
import pytest

from spodex import jitter


def single_pole(freq, white, corner):
    return white / np.sqrt(1 + (freq / corner) ** 2)


def test_rms_noise_known_answer_single_pole():
    freq = np.geomspace(1e6, 1e13, 1401)
    density = single_pole(freq, 10e-9, 1e9)
    # a single pole's noise bandwidth is pi/2 times its corner
    assert jitter.rms_noise(freq, density) == pytest.approx(10e-9 * np.sqrt(np.pi / 2 * 1e9), rel=0.01)


def test_rms_noise_leaves_out_drift_below_the_band():
    freq = np.geomspace(1e3, 1e13, 2001)
    inside = jitter.rms_noise(freq, single_pole(freq, 10e-9, 1e9))
    assert inside == pytest.approx(jitter.rms_noise(freq, single_pole(freq, 10e-9, 1e9) + 1e-6 * (freq < 1e6)))


def test_rms_noise_rejects_a_cut_band_and_garbage():
    freq = np.geomspace(1e6, 1e9, 61)
    with pytest.raises(ValueError):
        jitter.rms_noise(freq, np.full_like(freq, 1e-8))
    with pytest.raises(ValueError):
        jitter.rms_noise(freq[::-1], single_pole(freq, 1e-8, 1e7)[::-1])
    with pytest.raises(ValueError):
        jitter.rms_noise(freq * 10, single_pole(freq, 1e-8, 1e7))
    with pytest.raises(ValueError):
        jitter.rms_noise(freq, np.where(freq > 1e8, np.nan, 1e-8))


def clock(t, rise, fall, period=1e-9, vdd=1.2):
    """Trapezoid clock with the given 0-to-vdd rise and fall times."""
    phase = t % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return vdd * np.where(phase < period / 2, up, 1 - down)


def test_edge_slopes_known_answer_and_sign():
    t = np.arange(0, 5e-9, 1e-12)
    v = clock(t, 60e-12, 120e-12)
    slopes = jitter.edge_slopes(t, v, 0.6, 2e-9)
    assert slopes["rise"] == pytest.approx(1.2 / 60e-12, rel=0.01)
    assert slopes["fall"] == pytest.approx(-1.2 / 120e-12, rel=0.01)


def test_edge_slopes_reject_a_missing_edge():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ValueError):
        jitter.edge_slopes(t, np.full_like(t, 1.2), 0.6, 2e-9)


def test_jitter_takes_the_slower_edge_in_both_orders():
    assert jitter.jitter(1e-3, {"rise": 20e9, "fall": -10e9}) == pytest.approx(100e-15)
    assert jitter.jitter(1e-3, {"rise": 10e9, "fall": -20e9}) == pytest.approx(100e-15)
    with pytest.raises(ValueError):
        jitter.jitter(np.nan, {"rise": 10e9, "fall": -20e9})
    with pytest.raises(ValueError):
        jitter.jitter(1e-3, {"rise": 0.0, "fall": -20e9})


def test_read_crossing(tmp_path):
    path = tmp_path / "crossing.txt"
    path.write_text("crossing trim\n0.5731 0.5902\n")
    assert jitter.read_crossing(path) == pytest.approx((0.5731, 0.5902))
    path.write_text("crossing trim\n0.5731\n")
    with pytest.raises(ValueError):
        jitter.read_crossing(path)
    path.write_text("crossing trim\n0.57Note: Starting dynamic gmin stepping 0.59\n")
    with pytest.raises(ValueError):
        jitter.read_crossing(path)
    with pytest.raises(ValueError):
        jitter.read_crossing(tmp_path / "none.txt")


# one buffer's own noise, and the path at the trained code

def band(points=1401):
    return np.geomspace(1e6, 1e13, points)


def test_own_noise_known_answer():
    """Output = own + gain x input, each a single pole: the input's part is taken out whole."""
    freq = band()
    own = single_pole(freq, 10e-9, 1e9)
    into = single_pole(freq, 30e-9, 2e9)
    gain = 2.0 / np.sqrt(1 + (freq / 3e9) ** 2)
    out = np.sqrt(own ** 2 + (gain * into) ** 2)
    expected = 10e-9 * np.sqrt(np.pi / 2 * 1e9)
    assert jitter.own_noise(freq, out, into, gain) == pytest.approx(expected, rel=0.01)
    # half the gain leaves three quarters of the input's power in, which a factor of 2 would show
    assert jitter.own_noise(freq, out, into, gain / 2) > 1.5 * expected


def test_own_noise_counts_the_whole_output_where_the_gain_overshoots():
    freq = band()
    own = single_pole(freq, 10e-9, 1e9)
    into = single_pole(freq, 10e-9, 1e9)
    gain = np.where((freq > 1e8) & (freq < 1e9), 3.0, 1.0)
    out = np.sqrt(own ** 2 + into ** 2)
    inside = (freq > 1e8) & (freq < 1e9)
    power = np.where(inside, out ** 2, own ** 2)
    assert jitter.own_noise(freq, out, into, gain) == pytest.approx(np.sqrt(np.trapezoid(power, freq)), rel=1e-6)


def test_own_noise_rejects_garbage():
    freq = band(201)
    out = single_pole(freq, 20e-9, 1e9)
    into = single_pole(freq, 10e-9, 1e9)
    gain = np.ones_like(freq)
    with pytest.raises(ValueError):
        jitter.own_noise(freq, out, into[:-1], gain)
    with pytest.raises(ValueError):
        jitter.own_noise(freq, out, into, np.where(freq > 1e9, np.nan, 1.0))
    with pytest.raises(ValueError):
        jitter.own_noise(freq, out, into, -gain)
    with pytest.raises(ValueError):
        jitter.own_noise(freq, out, np.where(freq > 1e9, np.inf, into), gain)
    with pytest.raises(ValueError):
        jitter.own_noise(freq, np.zeros_like(freq), into, gain)


def test_trained_jitter_adds_a_buffer_for_each_tap():
    # code 33 is tap 8: eight buffers beyond code 0's one
    assert jitter.trained_jitter(1e-12, 0.5e-12, 33) == pytest.approx(np.sqrt(3) * 1e-12)
    assert jitter.trained_jitter(1e-12, 0.5e-12, 35) == pytest.approx(np.sqrt(3) * 1e-12)
    assert jitter.trained_jitter(1e-12, 0.5e-12, 3) == pytest.approx(1e-12)
    # unequal path and buffer figures in both orders: tap 2 counts the buffer twice, the path once
    assert jitter.trained_jitter(0.5e-12, 1e-12, 8) == pytest.approx(1.5e-12, rel=1e-9)
    assert jitter.trained_jitter(1e-12, 0.5e-12, 8) == pytest.approx(np.sqrt(1.5) * 1e-12, rel=1e-9)
    for path, buffer, code in ((0.0, 1e-12, 4), (1e-12, np.nan, 4), (1e-12, 1e-12, 128), (1e-12, 1e-12, -1)):
        with pytest.raises(ValueError):
            jitter.trained_jitter(path, buffer, code)


def write_buffer_run(folder, own=10e-9, slope=7e9, shift=1.0):
    """What a deck run with the buffer set writes, with a known own noise and edge slope."""
    folder.mkdir(parents=True, exist_ok=True)
    freq = np.geomspace(1e6, 1e11, 101)
    into = single_pole(freq, 30e-9, 1e9)
    gain = np.full_like(freq, 2.0)
    out = np.sqrt(single_pole(freq, own, 2e9) ** 2 + (gain * into) ** 2)
    for name, column, values in ((jitter.TAP_OUT_TABLE, "onoise_spectrum", out),
                                 (jitter.TAP_IN_TABLE, "onoise_spectrum", into),
                                 (jitter.GAIN_TABLE, "tap_gain", gain)):
        scale = shift if name == jitter.GAIN_TABLE else 1.0
        rows = "\n".join(f" {f * scale:.7e} {v:.7e}" for f, v in zip(freq, values))
        (folder / name).write_text(f" frequency {column}\n{rows}\n")
    tap, _ = jitter.buffer_nodes()
    t = np.arange(0, jitter.STOP, 1e-12)
    swing = 0.6
    phase = (t % jitter.PERIOD) / jitter.PERIOD
    v = np.clip(np.where(phase < 0.5, (phase - 0.25), (0.75 - phase)) * jitter.PERIOD * slope, -swing, swing)
    rows = "\n".join(f" {a:.7e} 0 0 0 {b / 2:.7e} {-b / 2:.7e}" for a, b in zip(t, v))
    (folder / jitter.TRAN_TABLE).write_text(
        f" time v({jitter.NODE}) v(clk_e) v(xpath.trim) v({tap}p) v({tap}n)\n{rows}\n")
    band_power = np.trapezoid(single_pole(freq, own, 2e9) ** 2, freq)
    return np.sqrt(band_power) / slope


def test_buffer_jitter_reads_a_run(tmp_path):
    from spodex import ngspice

    expected = write_buffer_run(tmp_path / "good")
    rj, noise = jitter.buffer_jitter(tmp_path / "good")
    assert rj == pytest.approx(expected, rel=0.01)
    assert noise == pytest.approx(expected * 7e9, rel=0.01)

    write_buffer_run(tmp_path / "shifted", shift=1.5)
    with pytest.raises(ngspice.SimulationError):
        jitter.buffer_jitter(tmp_path / "shifted")
    write_buffer_run(tmp_path / "missing")
    (tmp_path / "missing" / jitter.GAIN_TABLE).unlink()
    with pytest.raises(ngspice.SimulationError):
        jitter.buffer_jitter(tmp_path / "missing")
    write_buffer_run(tmp_path / "garbled")
    path = tmp_path / "garbled" / jitter.TAP_IN_TABLE
    path.write_text(path.read_text().replace("e-08", "eNote: -08", 1))
    with pytest.raises(ngspice.SimulationError):
        jitter.buffer_jitter(tmp_path / "garbled")


def test_buffer_nodes_and_deck_flags():
    assert jitter.buffer_nodes() == ("xpath.xdline.tap1", "xpath.xdline.tap0")
    with pytest.raises(ValueError):
        jitter.buffer_nodes(0)

    class Ctx:
        vdd = 1.2

        @staticmethod
        def template(name):
            return (jitter.ngspice.ROOT / "benches" / f"{name}.sp").read_text()

        @staticmethod
        def includes(*levels):
            return "* includes"

    text = jitter.deck(Ctx, 33, path=False, buffer=True)
    assert "if 0\n  noise v(xpath.d2s)" in text
    assert "if 1\n  noise v(xpath.xdline.tap1p, xpath.xdline.tap1n)" in text
    assert "Vcode5 code5 0 1.2" in text and "Vcode0 code0 0 1.2" in text and "Vcode1 code1 0 0" in text
    assert "if 1\n  noise v(xpath.d2s)" in jitter.deck(Ctx)
