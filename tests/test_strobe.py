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


@pytest.mark.parametrize("drift", [0.08, -0.08])
def test_cold_start_unsettled_fails(drift):
    data = table(duty=0.5)
    t = data["time"]
    # duty drifts by drift % a ns over the whole record
    falls = 1e-9 + 300e-12 + np.arange(0, 19) * PERIOD + 0.5 * PERIOD
    rises = 1e-9 + 300e-12 + np.arange(0, 20) * PERIOD
    falls = falls + drift * 1e-2 * PERIOD * (falls * 1e9)
    data["v(clk_e)"] = clock(t, rises, falls)
    with pytest.raises(ValueError, match="not settled"):
        strobe.figures(data, 1.2, start=1e-9, stop=20e-9)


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
    assert real.count(" rx_sampler m=9") == 2
    assert "load_ref clk_e q_e" in real and "load_ref clk_o q_o" in real
    estimate = strobe.sampler_loads(".subckt dcc clk_e clk_o trim vdd vss\n", 1.2)
    assert "Cload_e clk_e 0 1.53e-13" in estimate and "rx_sampler" not in estimate


# stepped run

def clock(t, rises, falls, low=0.0, high=1.2, edge=20e-12):
    """Waveform crossing mid-level exactly at the given rises and falls."""
    events = sorted([(x, high) for x in rises] + [(x, low) for x in falls])
    level = high if events[0][1] == low else low
    points_t, points_v = [t[0]], [level]
    for time, new in events:
        points_t += [time - edge / 2, time + edge / 2]
        points_v += [level, new]
        level = new
    points_t.append(t[-1])
    points_v.append(level)
    return np.interp(t, points_t, points_v)


def alternating(events):
    """Drop events that repeat the level before them."""
    kept = []
    for time, level in sorted(events):
        if not kept or kept[-1][1] != level:
            kept.append((time, level))
    return kept


def strobe_edges(start, stop, period=PERIOD):
    rises = np.arange(start, stop, period)
    return rises, rises + period / 2


def stepped_table(holds, delays, duty=0.5, skew=0.0, trim_slope=0.0, drift_duty=0.0, period=PERIOD):
    """Input strobe and sampler clocks for a run through holds, code k delayed by delays[k].

    The path switches a quarter period after each step; duty drifts linearly by drift_duty (%) a ns.
    The strobe leaves out the pulses at the holds' markers."""
    stop = holds[-1].end
    t = np.arange(0, stop, 1e-12)
    in_rises, in_falls = strobe_edges(strobe.RUN_START, stop)
    for hold in holds:
        if hold.marker is not None:
            keep = np.abs(in_rises - hold.marker) > period / 4
            in_rises, in_falls = in_rises[keep], in_falls[keep]
    events = sorted([(x, 1) for x in in_rises] + [(x, 0) for x in in_falls])
    switches = [h.begin + 0.25 * period for h in holds[1:]]
    out = []
    for time, level in events:
        for index, delay in enumerate(delays):
            lo = switches[index - 1] if index else -1.0
            hi = switches[index] if index < len(switches) else 1.0
            shifted = time + delay
            if lo <= shifted < hi:
                if level == 0:
                    shifted -= (0.5 - duty) * period + drift_duty * 1e-2 * period * (shifted * 1e9)
                out.append((shifted, level))
    out = alternating(out)
    e_rises = [x for x, level in out if level == 1]
    e_falls = [x for x, level in out if level == 0]
    return {
        "time": t,
        "vin": clock(t, in_rises, in_falls, -0.6, 0.6),
        "v(clk_e)": clock(t, e_rises, e_falls),
        "v(clk_o)": clock(t, [x + skew for x in e_falls], [x + skew for x in e_rises]),
        "v(xpath.trim)": 0.6 + trim_slope * t,
        "i(vdd_path)": np.full(t.shape, -7e-3),
    }


def short_holds(codes=(0, 64)):
    return strobe.schedule(codes, 12e-9)


def test_schedule_steps_on_phase():
    holds = strobe.schedule((0, 64, 127), 13e-9)
    assert [h.code for h in holds] == [0, 64, 127]
    assert holds[0].begin == 0.0 and holds[0].release is None
    assert holds[0].end == pytest.approx(strobe.RUN_START + 13e-9)
    for before, after in zip(holds, holds[1:]):
        # hold rises as the window closes, the step a quarter period later
        assert after.begin - after.lead == pytest.approx(before.end)
        assert (after.begin - strobe.RUN_START) / PERIOD % 1 == pytest.approx(strobe.STEP_PHASE)
        # hold lasts whole periods and ends at the first chance after the step has passed
        held = (after.release - after.begin + after.lead) / PERIOD
        assert held == pytest.approx(round(held), abs=1e-6)
        assert -1e-15 <= after.release - after.begin - strobe.STEP_PASS < PERIOD
        assert after.marker is None
        room = after.end - after.release - strobe.RESETTLE - strobe.WINDOW_PERIODS * PERIOD
        assert -1e-15 <= room < PERIOD
    for hold in holds:
        assert (hold.end - strobe.RUN_START) / PERIOD % 1 == pytest.approx(0.0, abs=1e-6)


def test_schedule_markers_and_logic_timing():
    holds = strobe.schedule((0, 64), 13e-9, markers=True)
    step = holds[1]
    assert step.marker == pytest.approx(step.begin + 0.75 * PERIOD)
    assert -1e-15 <= step.release - step.marker - PERIOD - strobe.MARKER_PASS < PERIOD
    held = (step.release - step.begin + step.lead) / PERIOD
    assert held == pytest.approx(round(held), abs=1e-6)
    logic = strobe.schedule((0, 64), 13e-9, timing=[(8e-9, 32e-9)])[1]
    assert logic.begin - logic.lead >= holds[0].end - 1e-15
    assert logic.begin - holds[0].end == pytest.approx(8.25e-9)
    assert logic.release == pytest.approx(logic.begin + 32e-9)
    with pytest.raises(ValueError):
        strobe.schedule((0, 64), 13e-9, timing=[])


def test_dr10_schedule():
    holds = strobe.dr10_schedule()
    assert [h.code for h in holds] == list(strobe.DR10_CODES)
    for hold in holds[1:]:
        logic = (hold.code in (32, 64, 0))
        assert hold.lead == (strobe.LOGIC_HOLD_LEAD if logic else strobe.HOLD_LEAD)
        if logic:
            assert hold.release - hold.begin == pytest.approx(strobe.LOGIC_HOLD_LAG)


def test_hold_source():
    holds = strobe.schedule((0, 64, 127), 13e-9)
    text = strobe.hold_source(holds, 1.2)
    values = [float(x) for x in text[text.index("(") + 1:text.index(")")].replace("+", " ").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0
    rise = holds[1].begin - holds[1].lead
    assert times[times.index(pytest.approx(rise)) + 1] == pytest.approx(rise + strobe.HOLD_EDGE)
    assert levels[times.index(pytest.approx(rise + strobe.HOLD_EDGE))] == 1.2
    assert levels[times.index(pytest.approx(holds[2].release + strobe.HOLD_EDGE))] == 0.0
    assert "Rhold hold_src hold 1k" in text
    assert "Vhold hold_src 0 0" in strobe.hold_source(holds[:1], 1.2)
    broken = [holds[0], strobe.Hold(64, 20e-9, 30e-9, 19e-9)]
    with pytest.raises(ValueError):
        strobe.hold_source(broken, 1.2)


def pad_waveform(text, pad):
    body = text[text.index(f"Vstrobe_{pad}"):]
    body = body[body.index("(") + 1:body.index(")")]
    values = [float(x) for x in body.replace("+", " ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_strobe_sources_leave_out_a_pulse():
    text = strobe.strobe_sources(6.2e-9, 1.2, [strobe.RUN_START + 3 * PERIOD])
    t = np.arange(0, 6.2e-9, 1e-12)
    true = np.interp(t, *pad_waveform(text, "t"))
    comp = np.interp(t, *pad_waveform(text, "c"))
    rises = strobe.measure.crossings(t, true - comp, 0.0, "rise")
    expected = strobe.RUN_START + strobe.STROBE_EDGE / 2 + np.array([0, 1, 2, 4, 5]) * PERIOD
    assert rises == pytest.approx(expected, abs=1e-12)
    falls = strobe.measure.crossings(t, true - comp, 0.0, "fall")
    assert falls[0] - rises[0] == pytest.approx(strobe.STROBE_EDGE + strobe.STROBE_HIGH, abs=1e-12)
    with pytest.raises(ValueError):
        strobe.strobe_sources(6.2e-9, 1.2, [strobe.RUN_START + 2.5 * PERIOD])
    with pytest.raises(ValueError):
        strobe.strobe_sources(6.2e-9, 1.2, [strobe.RUN_START + 9 * PERIOD])


def marked_rises(delay, marker, swallowed=None, stop=30e-9):
    in_rises = np.arange(strobe.RUN_START, stop, PERIOD)
    in_rises = in_rises[np.abs(in_rises - marker) > PERIOD / 4]
    out = in_rises + delay
    if swallowed is not None:
        out = out[np.abs(out - swallowed) > PERIOD / 4]
    return in_rises, out


@pytest.mark.parametrize("delay", [0.6e-9, 2.3e-9])
def test_marker_delay_known(delay):
    marker = strobe.RUN_START + 15 * PERIOD
    in_rises, out_rises = marked_rises(delay, marker, swallowed=strobe.RUN_START + 13 * PERIOD + delay)
    assert strobe.marker_delay(in_rises, out_rises, marker, marker + 6e-9) == pytest.approx(delay)


@pytest.mark.parametrize("delay", [0.6e-9, 1.6e-9])
def test_marker_delay_with_the_pulse_before_the_gap_swallowed(delay):
    # the step's cut pulse runs into the marker's gap and lengthens it at its start
    marker = strobe.RUN_START + 15 * PERIOD
    in_rises, out_rises = marked_rises(delay, marker, swallowed=marker - PERIOD + delay)
    assert strobe.marker_delay(in_rises, out_rises, marker, marker + 6e-9) == pytest.approx(delay)


def test_marker_delay_failures():
    marker = strobe.RUN_START + 15 * PERIOD
    in_rises, out_rises = marked_rises(2.3e-9, marker)
    with pytest.raises(ValueError, match="never reaches"):
        strobe.marker_delay(in_rises, out_rises, marker, marker + 1e-9)
    with pytest.raises(ValueError, match="no gap"):
        strobe.marker_delay(in_rises, out_rises, marker + 3 * PERIOD, marker + 9e-9)


@pytest.mark.parametrize("delays", [(0.7e-9, 1.9e-9), (1.9e-9, 0.7e-9)])
def test_hold_figures_known_delays(delays):
    holds = short_holds()
    data = stepped_table(holds, delays, duty=0.45)
    assert strobe.first_edge_delay(data, 1.2, strobe.RUN_START) == pytest.approx(delays[0], abs=1e-12)
    # a coarse delay off by 0.4 of a period still picks the whole periods
    for hold, delay, error in zip(holds, delays, (0.4e-9, -0.4e-9)):
        f = strobe.hold_figures(data, 1.2, hold, delay + error)
        assert f["strobe_delay_ps"] == pytest.approx(1e12 * delay, abs=1.0)
        assert f["duty_pct"] == pytest.approx(45.0, abs=0.05)
        assert f["supply_ma"] == pytest.approx(7.0)
    assert "strobe_delay_ps" not in strobe.hold_figures(data, 1.2, holds[1])


@pytest.mark.parametrize("delays", [(0.7e-9, 2.3e-9, 1.4e-9), (2.3e-9, 0.7e-9, 3.1e-9)])
def test_stepped_figures_markers(delays):
    holds = strobe.schedule((0, 64, 127), 12e-9, markers=True)
    results, settle = strobe.stepped_figures(stepped_table(holds, delays, duty=0.48), 1.2, holds)
    assert [r["strobe_delay_ps"] for r in results] == pytest.approx([1e12 * d for d in delays], abs=1.0)
    assert [r["duty_pct"] for r in results] == pytest.approx([48.0] * 3, abs=0.05)
    assert settle < 2e-9


def test_stepped_figures_without_markers():
    holds = strobe.schedule((0, 64), 12e-9)
    results, _ = strobe.stepped_figures(stepped_table(holds, (0.7e-9, 2.3e-9)), 1.2, holds)
    assert results[0]["strobe_delay_ps"] == pytest.approx(700.0, abs=1.0)
    assert "strobe_delay_ps" not in results[1]


def test_stepped_figures_lost_marker_fails():
    holds = strobe.schedule((0, 64), 12e-9, markers=True)
    data = stepped_table(holds, (0.7e-9, 2.3e-9))
    # the strobe has no gap, so the marker cannot be found
    rises, falls = strobe_edges(strobe.RUN_START, holds[-1].end)
    data["vin"] = clock(data["time"], rises, falls, -0.6, 0.6)
    with pytest.raises(ValueError, match="no gap"):
        strobe.stepped_figures(data, 1.2, holds)


def test_unwrap():
    assert strobe.unwrap(0.3e-9, 2.1e-9) == pytest.approx(2.3e-9)
    assert strobe.unwrap(0.9e-9, 1.2e-9) == pytest.approx(0.9e-9)
    assert strobe.unwrap(0.9e-9, 1.5e-9) == pytest.approx(1.9e-9)


def test_first_edge_delay_needs_both_clocks():
    holds = short_holds()
    data = stepped_table(holds, (0.7e-9, 1.9e-9))
    data["v(clk_e)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        strobe.first_edge_delay(data, 1.2, strobe.RUN_START)
    data = stepped_table(holds, (0.7e-9, 1.9e-9))
    with pytest.raises(ValueError):
        strobe.first_edge_delay(data, 1.2, data["time"][-1])


@pytest.mark.parametrize("skew", [6e-12, -6e-12])
def test_hold_figures_skew_sign(skew):
    holds = short_holds()
    f = strobe.hold_figures(stepped_table(holds, (0.7e-9, 1.9e-9), skew=skew), 1.2, holds[1])
    assert f["clk_skew_ps"] == pytest.approx(-1e12 * skew, abs=0.5)


@pytest.mark.parametrize("slope", [2e6, -2e6])
def test_hold_figures_trim_drift(slope):
    holds = short_holds()
    f = strobe.hold_figures(stepped_table(holds, (0.7e-9, 1.9e-9), trim_slope=slope), 1.2, holds[1])
    # the window holds WINDOW_PERIODS - 1 whole periods, the first and last this far apart
    spread = (strobe.WINDOW_PERIODS - 2) * PERIOD
    assert f["trim_drift_mv"] == pytest.approx(1e3 * slope * spread, rel=0.02)


@pytest.mark.parametrize("drift", [0.08, -0.08])
def test_unsettled_duty_fails(drift):
    holds = short_holds()
    data = stepped_table(holds, (0.7e-9, 1.9e-9), drift_duty=drift)
    with pytest.raises(ValueError, match="not settled"):
        strobe.hold_figures(data, 1.2, holds[1])


def test_duty_trend_known():
    rises = np.arange(6) * PERIOD
    falls = rises[:-1] + np.array([0.50, 0.51, 0.52, 0.53, 0.54]) * PERIOD
    assert strobe.duty_trend(rises, falls, (0, 5 * PERIOD)) == pytest.approx(4.0)
    falls = rises[:-1] + np.array([0.54, 0.53, 0.52, 0.51, 0.50]) * PERIOD
    assert strobe.duty_trend(rises, falls, (0, 5 * PERIOD)) == pytest.approx(-4.0)


def test_hold_figures_missing_trim_fails():
    holds = short_holds()
    data = stepped_table(holds, (0.7e-9, 1.9e-9))
    del data["v(xpath.trim)"]
    with pytest.raises(KeyError):
        strobe.hold_figures(data, 1.2, holds[1])


def test_cold_settle():
    holds = short_holds()
    data = stepped_table(holds, (0.7e-9, 1.9e-9))
    assert strobe.cold_settle(data, 1.2, holds[0], 50.0) < 2e-9
    with pytest.raises(ValueError):
        strobe.cold_settle(data, 1.2, holds[0], 45.0)


# code steps while running

def test_pulses_and_narrowest():
    rises = [0.0, 1e-9, 2e-9]
    falls = [0.5e-9, 1.1e-9, 2.5e-9]
    widths = [(round(start * 1e12), round(width * 1e12), level) for start, width, level in strobe.pulses(rises, falls)]
    assert widths == [(0, 500, 1), (500, 500, 0), (1000, 100, 1), (1100, 900, 0), (2000, 500, 1)]
    assert strobe.narrowest_pulse(rises, falls, (0, 3e-9))[0] == pytest.approx(100e-12)
    assert strobe.narrowest_pulse(rises, falls, (1.2e-9, 3e-9))[0] == pytest.approx(500e-12)
    with pytest.raises(ValueError):
        strobe.pulses([0.0, 0.3e-9], [0.6e-9])
    with pytest.raises(ValueError):
        strobe.narrowest_pulse(rises, falls, (5e-9, 6e-9))


def test_longest_period():
    rises = [0.0, 1e-9, 3.1e-9, 4.1e-9, 4.9e-9]
    assert strobe.longest_period(rises, (0, 5e-9)) == pytest.approx(2.1e-9)
    assert strobe.longest_period(rises, (3e-9, 5e-9)) == pytest.approx(1.0e-9)
    assert strobe.longest_period(rises, (0.5e-9, 1.5e-9)) == pytest.approx(2.1e-9)
    # the longer of two stretched periods, in both orders
    assert strobe.longest_period([0.0, 1.6e-9, 3.7e-9], (0, 4e-9)) == pytest.approx(2.1e-9)
    assert strobe.longest_period([0.0, 2.1e-9, 3.7e-9], (0, 4e-9)) == pytest.approx(2.1e-9)
    with pytest.raises(ValueError):
        strobe.longest_period(rises, (5e-9, 6e-9))


def recovery_clock(bad):
    """Ten periods after a step at 0.1 ns; period index: (duty, length) where they differ."""
    rises, falls, time = [-1e-9], [], -1e-9
    for index in range(12):
        duty, length = bad.get(index, (0.5, 1e-9))
        falls.append(time + duty * length)
        time += length
        rises.append(time)
    return np.array(rises), np.array(falls)


@pytest.mark.parametrize("bad, count", [
    ({}, 0),
    ({1: (0.3, 1e-9)}, 1),
    ({1: (0.5, 0.8e-9), 4: (0.53, 1e-9)}, 4),
    ({4: (0.53, 1e-9), 1: (0.5, 0.8e-9)}, 4),
    ({2: (0.5, 1.05e-9)}, 2),
])
def test_periods_to_recover(bad, count):
    rises, falls = recovery_clock(bad)
    assert strobe.periods_to_recover(rises, falls, 0.1e-9, 20e-9, 50.0, 1e-9) == count
    # a disturbance after until is another step's
    late, falls = recovery_clock({**bad, 9: (0.3, 1e-9)})
    assert strobe.periods_to_recover(late, falls, 0.1e-9, 8.05e-9, 50.0, 1e-9) == count


def test_never_recovers():
    rises, falls = recovery_clock({11: (0.4, 1e-9)})
    with pytest.raises(ValueError):
        strobe.periods_to_recover(rises, falls, 0.1e-9, 20e-9, 50.0, 1e-9)


def test_settled_clock():
    rises = np.arange(6) * 1.01e-9
    falls = rises[:-1] + 0.48 * 1.01e-9
    duty, period = strobe.settled_clock(rises, falls, (0, 6e-9))
    assert duty == pytest.approx(48.0)
    assert period == pytest.approx(1.01e-9)


def test_mismatch_sample_read_from_the_header():
    from spodex.strobe import mismatch_sample

    nominal = ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
    sampled = ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n.option seed=6\n"
    assert not mismatch_sample(nominal)
    assert mismatch_sample(sampled)
    assert not mismatch_sample("* mos_tt_mismatch in a comment\n")
    assert not mismatch_sample("")


# loop-state start

def loop_table(stop=10e-9, trim=(0.55, 0.04)):
    """clk_e of 1 ns periods, trim and the averaging nodes rippling about known means."""
    t = np.arange(0, stop, 1e-12)
    rises = np.arange(0.3e-9, stop, PERIOD)
    mean, ripple = trim
    wave = np.sin(2 * np.pi * (t - 0.3e-9) / PERIOD)
    return {
        "time": t,
        "v(clk_e)": clock(t, rises, rises + PERIOD / 2),
        "v(xpath.trim)": mean + ripple * wave,
        "v(xpath.xdcc.e1)": 0.61 + 0.3 * wave,
        "v(xpath.xdcc.ve)": 0.62 + 0.1 * wave,
        "v(xpath.xdcc.o1)": 0.59 - 0.3 * wave,
        "v(xpath.xdcc.vo)": 0.58 - 0.1 * wave,
    }


def test_loop_state_means_over_the_last_period():
    state = strobe.loop_state(loop_table(), 1.2)
    assert state["xpath.trim"] == pytest.approx(0.55, abs=1e-4)
    assert state["xpath.xdcc.e1"] == pytest.approx(0.61, abs=1e-4)
    assert state["xpath.xdcc.vo"] == pytest.approx(0.58, abs=1e-4)


def test_loop_state_reads_the_last_period_only():
    data = loop_table()
    t = data["time"]
    # trim walks by 0.1 V a ns, so its last period (8.3 to 9.3 ns) averages 8.8 ns's value
    data["v(xpath.trim)"] = 0.1e9 * t
    state = strobe.loop_state(data, 1.2)
    assert state["xpath.trim"] == pytest.approx(0.88, abs=2e-3)


def test_loop_state_missing_node_fails():
    data = loop_table()
    del data["v(xpath.xdcc.ve)"]
    with pytest.raises(ValueError, match="ve"):
        strobe.loop_state(data, 1.2)


def test_loop_state_needs_a_running_clock():
    data = loop_table()
    data["v(clk_e)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="period"):
        strobe.loop_state(data, 1.2)


def test_initial_conditions():
    state = strobe.loop_state(loop_table(), 1.2)
    line = strobe.initial_conditions(state, 1.2)
    assert line.startswith(".ic ")
    assert "v(xpath.trim)=0.55" in line and "v(xpath.xdcc.o1)=0.59" in line
    assert line.count("=") == len(strobe.LOOP_NODES)


@pytest.mark.parametrize("value", [float("nan"), -0.5, 1.5])
def test_initial_conditions_garbled_fails(value):
    state = strobe.loop_state(loop_table(), 1.2)
    state["xpath.xdcc.e1"] = value
    with pytest.raises(ValueError, match="e1"):
        strobe.initial_conditions(state, 1.2)


def test_initial_conditions_missing_node_fails():
    state = strobe.loop_state(loop_table(), 1.2)
    del state["xpath.trim"]
    with pytest.raises(ValueError, match="trim"):
        strobe.initial_conditions(state, 1.2)


def test_held_start():
    source = strobe.held_start(4e-9, 1.2)
    assert "pwl(0 1.2 4e-09 1.2 4.05e-09 0)" in source
    assert "Rhold hold_src hold 1k" in source
    with pytest.raises(ValueError):
        strobe.held_start(0.0, 1.2)


class SampleContext:
    """Stands in for signoff's context: each deck's table is made up from its delay code."""

    def __init__(self, workdir, paths):
        self.workdir = workdir
        self.vdd = 1.2
        self.paths = paths
        self.decks = {}
        self.figures = []

    def template(self, name):
        return (strobe.ngspice.ROOT / "benches" / f"{name}.sp").read_text()

    def includes(self, *levels):
        return "* includes"

    def simulate(self, name, deck):
        self.decks[name] = deck
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        data = self.paths[name]
        names = list(data)
        rows = np.column_stack([data[column] for column in names])
        np.savetxt(folder / f"{name}.txt", rows, header=" ".join(names), comments="", fmt="%.9g")

    def report(self, name, value):
        self.figures.append((name, value))


def sample_paths(drop=None):
    cold = table(delay=2300e-12, duty=0.49, start=0.2e-9, stop=21.2e-9)
    warm = table(delay=800e-12, duty=0.505, start=0.2e-9, stop=16e-9)
    for data, trim in ((cold, 0.4), (warm, 0.6)):
        for node, value in zip(strobe.LOOP_NODES, (trim, 0.59, 0.59, 0.61, 0.61)):
            data[f"v({node})"] = np.full(data["time"].shape, value)
    if drop:
        del cold[drop]
    return {"strobe_code127": cold, "strobe_code0": warm}


def test_run_sample_starts_code_0_from_code_127(tmp_path):
    ctx = SampleContext(tmp_path, sample_paths())
    strobe.run_sample(ctx)
    figures = {}
    for name, value in ctx.figures:
        figures.setdefault(name, []).append(value)
    assert figures["duty_pct"] == pytest.approx([50.5, 49.0], abs=0.1)
    assert figures["strobe_delay_ps"] == pytest.approx([800.0, 2300.0], abs=1.0)
    assert figures["strobe_supply_ma"] == pytest.approx([5.0, 5.0])
    assert len(figures["dcc_settle_ns"]) == 1 and len(figures["cpu_s"]) == 1

    cold, warm = ctx.decks["strobe_code127"], ctx.decks["strobe_code0"]
    assert ".ic" not in cold and "Vhold hold 0 0" in cold and "Vcode6 code6 0 1.2" in cold
    assert ".ic v(xpath.trim)=0.4 v(xpath.xdcc.e1)=0.59" in warm
    assert "pwl(0 1.2 2.2e-09 1.2 2.25e-09 0)" in warm and "Vcode6 code6 0 0" in warm


def test_run_sample_without_a_loop_node_fails(tmp_path):
    ctx = SampleContext(tmp_path, sample_paths(drop="v(xpath.xdcc.vo)"))
    with pytest.raises(strobe.ngspice.SimulationError, match="vo"):
        strobe.run_sample(ctx)
    assert "strobe_code0" not in ctx.decks


@pytest.mark.parametrize("resettle", [(4e-9, 9e-9), (9e-9, 4e-9)])
def test_schedule_resettle_per_step(resettle):
    holds = strobe.schedule((0, 64, 127), 12e-9, markers=True, resettle=resettle)
    for hold, wait in zip(holds[1:], resettle):
        room = hold.end - hold.release - wait - strobe.WINDOW_PERIODS * PERIOD
        assert -1e-15 <= room < PERIOD
    with pytest.raises(ValueError, match="resettle"):
        strobe.schedule((0, 64, 127), 12e-9, resettle=(4e-9,))
