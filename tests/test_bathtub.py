"""Bathtubs of the statistical eye on Gaussian cases with known 1e-12 openings."""

import numpy as np
import pytest

from spodex import bathtub, lane, linkmodel, stateye
from spodex.linkmodel import UI, BlockParams

DT = 5e-12
SWING = 1.2
RAMP = 50e-12
Q_1E12 = 7.034


def params(noise=1e-6, rj=0.0, vref_v=None):
    """Linear edges settled after RAMP and no ISI; code 0 samples the middle of the bit."""
    t = np.arange(200) * DT
    step = SWING * np.clip(t / RAMP, 0, 1)
    vref_v = 0.6 + 0.019 * (np.arange(64) - 32) if vref_v is None else vref_v
    return BlockParams(
        ui_s=UI, step_dt_s=DT, dq_rise_v=step, dq_fall_v=-step, dq_low_v=0.0, dq_high_v=SWING,
        even_width_s=UI, odd_width_s=UI, xt_rise_v=(0 * step, 0 * step), xt_fall_v=(0 * step, 0 * step),
        xt_origin_s=-3e-9, dqs_far_s=RAMP / 2 + UI / 2, dline_s=np.arange(128) * 10e-12, duty_pct=50.0,
        vref_v=vref_v, offset_even_v=0.0, offset_odd_v=0.0, aperture_s=0.0,
        noise_v_rms=noise, rj_s_rms=rj,
    )


def good_centre(offsets, ber):
    good = offsets[ber <= stateye.TARGET_BER]
    return 0.5 * (good.min() + good.max())


@pytest.mark.parametrize("rj", [10e-12, 20e-12])
def test_phase_bathtub_loses_seven_sigma_of_jitter_at_each_edge(rj):
    tubs = bathtub.bathtubs(stateye.window(params(rj=rj), 0, 32))
    assert tubs.width_ui * UI == pytest.approx(UI - 2 * Q_1E12 * rj, rel=0.02)
    assert tubs.time_ber[np.argmin(np.abs(tubs.times))] < 1e-100
    assert tubs.time_ber[0] > 0.1 and tubs.time_ber[-1] > 0.1


def test_threshold_bathtub_loses_seven_sigma_of_noise_at_each_rail():
    tubs = bathtub.bathtubs(stateye.window(params(noise=20e-3), 0, 32))
    assert tubs.height_v == pytest.approx(SWING - 2 * Q_1E12 * 20e-3, rel=0.02)
    assert not tubs.height_clipped


def test_late_clock_and_high_vref_move_the_bathtubs_the_right_way():
    # code 5 samples 50 ps late, so the eye's middle is 50 ps before the trained instant
    tubs = bathtub.bathtubs(stateye.window(params(noise=10e-3, rj=5e-12), 5, 32))
    assert good_centre(tubs.times, tubs.time_ber) == pytest.approx(-50e-12, abs=1.5e-12)

    # code 40 puts Vref 152 mV above mid-swing
    tubs = bathtub.bathtubs(stateye.window(params(noise=10e-3, rj=5e-12), 0, 40))
    assert good_centre(tubs.volts, tubs.volt_ber) == pytest.approx(-0.152, abs=1.5e-3)


def test_threshold_bathtub_height_stops_at_the_dac_range():
    # a DAC of 0.45 to 0.75 V sees 300 mV of an eye open over 1.1 V; the bathtub still draws it all
    dac = np.linspace(0.45, 0.75, 64)
    found = stateye.window(params(noise=5e-3, vref_v=dac), 0, 32)
    tubs = bathtub.bathtubs(found, np.arange(-0.7, 0.7, 1e-3))
    assert tubs.height_v == pytest.approx(0.3, abs=1e-9) and tubs.height_clipped
    assert tubs.volts[0] == pytest.approx(-0.7)


def write_inputs(folder, status="done"):
    params_path = folder / "params.txt"
    linkmodel.write_params(params_path, params(noise=5e-3, rj=2e-12), "spodex.model, a test case")
    codes_path = folder / "codes.txt"
    lane.write_codes(codes_path, lane.Codes(0, 32, "a test case", status=status))
    return params_path, codes_path


def test_plot_and_figures(tmp_path, capsys):
    params_path, codes_path = write_inputs(tmp_path)
    output = tmp_path / "plots" / "bathtub.png"
    assert bathtub.main([str(params_path), str(codes_path), str(output), "a test case"]) == 0
    assert output.stat().st_size > 10000
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rj_ps_rms"]) == pytest.approx(2.0)
    assert float(printed["noise_mv_rms"]) == pytest.approx(5.0)
    assert float(printed["height_mv"]) == pytest.approx((SWING - 2 * Q_1E12 * 5e-3) * 1e3, rel=0.02)
    assert printed["height_clipped_by_dac"] == "0"
    assert printed["bits"] == "254"
    assert float(printed["width_ui"]) < float(printed["eye_width_ui"])


def test_missing_or_garbled_inputs_fail(tmp_path):
    params_path, codes_path = write_inputs(tmp_path)
    output = str(tmp_path / "bathtub.png")
    with pytest.raises(ValueError):
        bathtub.main([str(tmp_path / "none.txt"), str(codes_path), output, "run"])
    codes_path.write_text("dly_code = 0\nvref_code 32\n")
    with pytest.raises(ValueError):
        bathtub.main([str(params_path), str(codes_path), output, "run"])
    _, timed_out = write_inputs(tmp_path, status="timeout")
    with pytest.raises(ValueError):
        bathtub.main([str(params_path), str(timed_out), output, "run"])
    good_codes = tmp_path / "good"
    good_codes.mkdir()
    _, good_codes = write_inputs(good_codes)
    params_path.write_text(params_path.read_text().replace("noise_rms 1", "noise_rms 2"))
    with pytest.raises(ValueError):
        bathtub.main([str(params_path), str(good_codes), output, "run"])
    with pytest.raises(SystemExit):
        bathtub.main([str(params_path)])


@pytest.mark.parametrize("pin", [3, 6])
def test_the_plot_takes_the_pin_with_the_narrowest_window(pin):
    offsets = np.zeros(linkmodel.PINS)
    offsets[pin] = 0.2
    case = params(rj=10e-12)
    case.pin_offset_v = offsets
    found_pin, vref_code, found = bathtub.worst(case, lane.Codes(dly_code=0, vref_code=32, source="test"))
    assert (found_pin, vref_code) == (pin, 32)
    plain = stateye.window(params(rj=10e-12), 0, 32)
    assert found.width_ui < plain.width_ui - 0.02


def test_the_plot_takes_each_pin_at_its_own_vref_code():
    codes = lane.Codes(dly_code=0, vref_code=32, source="test", pin_vref_codes=(32, 32, 32, 32, 22, 32, 32, 32, 32))
    found_pin, vref_code, _ = bathtub.worst(params(rj=10e-12), codes)
    assert (found_pin, vref_code) == (4, 22)
