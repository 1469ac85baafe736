"""Strobe bench measurements: delay, complement skew, duty and dcc settling."""

import numpy as np
import pytest

from spodex import strobe

PERIOD = 1e-9


def square(t, start, delay, duty, period=PERIOD, vdd=1.2, edge=20e-12):
    """Clock that starts at start + delay, with linear edges."""
    phase = np.mod(t - start - delay, period)
    high = duty * period
    v = np.where(phase < high, vdd, 0.0)
    rise = phase < edge
    v = np.where(rise, vdd * phase / edge, v)
    fall = (phase >= high) & (phase < high + edge)
    v = np.where(fall, vdd * (1 - (phase - high) / edge), v)
    return np.where(t < start + delay, 0.0, v)


def table(delay=300e-12, duty=0.5, skew=0.0, start=1e-9, stop=20e-9):
    t = np.arange(0, stop, 1e-12)
    vin = square(t, start, 0.0, 0.5) - 0.6
    clk_e = square(t, start, delay, duty)
    clk_o = 1.2 - square(t, start, delay + skew, duty)
    clk_o[t < start + delay + skew] = 1.2
    return {"time": t, "vin": vin, "v(clk_e)": clk_e, "v(clk_o)": clk_o, "i(vdd_path)": np.full(t.shape, -5e-3)}


def test_known_clock():
    f = strobe.figures(table(delay=300e-12, duty=0.45), 1.2, start=1e-9, stop=20e-9)
    assert f["duty_pct"] == pytest.approx(45.0, abs=0.1)
    assert f["strobe_delay_ps"] == pytest.approx(300.0, abs=1.0)
    assert f["supply_ma"] == pytest.approx(5.0)


def test_delay_past_one_period():
    f = strobe.figures(table(delay=2300e-12), 1.2, start=1e-9, stop=20e-9)
    assert f["strobe_delay_ps"] == pytest.approx(2300.0, abs=1.0)


@pytest.mark.parametrize("skew", [6e-12, -6e-12])
def test_skew_sign(skew):
    f = strobe.figures(table(skew=skew), 1.2, start=1e-9, stop=20e-9)
    assert f["clk_skew_ps"] == pytest.approx(-1e12 * skew, abs=0.5)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_skew_worst_in_both_orders(order):
    rises = np.arange(10) * PERIOD
    falls = rises + 0.5 * PERIOD
    offsets = [2e-12, -7e-12]
    o_falls = rises - offsets[order[0]]
    o_rises = falls - offsets[order[1]]
    skew = strobe.complement_skew(rises, falls, o_rises, o_falls, (0, 10 * PERIOD))
    assert skew == pytest.approx(-7e-12)


def test_settle_time():
    rises = np.arange(12) * PERIOD
    duties = [0.6, 0.58, 0.55, 0.52, 0.503, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5]
    falls = rises[:-1] + np.array(duties) * PERIOD
    settle = strobe.settle_time(rises, falls, 0.0, 50.0, 0.5)
    assert settle == pytest.approx(4 * PERIOD)


def test_settle_never():
    rises = np.arange(6) * PERIOD
    falls = rises[:-1] + np.array([0.5, 0.5, 0.5, 0.5, 0.56]) * PERIOD
    with pytest.raises(ValueError):
        strobe.settle_time(rises, falls, 0.0, 50.0, 0.5)


def test_missing_clock_fails():
    data = table()
    data["v(clk_e)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        strobe.figures(data, 1.2, start=1e-9, stop=20e-9)


def test_missing_column_fails():
    data = table()
    del data["v(clk_o)"]
    with pytest.raises(KeyError):
        strobe.figures(data, 1.2, start=1e-9, stop=20e-9)


def test_code_sources():
    lines = strobe.code_sources(64, 1.2).splitlines()
    assert lines[0] == "Vcode6 code6 0 1.2"
    assert all(line.endswith(" 0") for line in lines[1:])
    with pytest.raises(ValueError):
        strobe.code_sources(128, 1.2)


def test_sampler_loads():
    real = strobe.sampler_loads(".SUBCKT rx_sampler in ref clk q qb vdd vss\n", 1.2)
    assert real.count(" rx_sampler") == 18
    assert "clk_e q_e8" in real and "clk_o q_o0" in real
    estimate = strobe.sampler_loads(".subckt dcc clk_e clk_o trim vdd vss\n", 1.2)
    assert "Cload_e clk_e 0 1.53e-13" in estimate and "rx_sampler" not in estimate
