import dataclasses

import numpy as np
import pytest

from spodex import channel, ngspice


@pytest.fixture(scope="module")
def open_pulse(tmp_path_factory):
    return channel.check_pulse(tmp_path_factory.mktemp("pulse"), source_ohms=40.0, load_ohms=None)


@pytest.fixture(scope="module")
def matched(tmp_path_factory):
    return channel.ac_response(tmp_path_factory.mktemp("ac50"), source_ohms=50.0, load_ohms=50.0)


# Pulse against the FFT of S21

def test_pulse_matches_fft(open_pulse):
    _, time, simulated, predicted = open_pulse
    figures = channel.compare_pulses(time, simulated, predicted)
    assert 0.9 < figures["peak_sim"] < 1.1
    assert channel.pulse_agrees(time, simulated, predicted), figures


@pytest.mark.parametrize("error", ["doubled_loss_db", "twice", "sign", "conjugate", "late_5ps"])
def test_wrong_s21_fails(open_pulse, error):
    response, time, simulated, _ = open_pulse
    thru = response.thru
    wrong = {
        "doubled_loss_db": thru * np.abs(thru / thru[0]),
        "twice": 2 * thru,
        "sign": -thru,
        "conjugate": np.conj(thru),
        "late_5ps": thru * np.exp(-2j * np.pi * response.freq * 5e-12),
    }[error]
    predicted = channel.predict_pulse(dataclasses.replace(response, thru=wrong), time)
    assert not channel.pulse_agrees(time, simulated, predicted)


# Loss, crosstalk and capacitance

def test_loss_at_1ghz(matched):
    assert channel.loss_db(matched, 1e9) == pytest.approx(2.0, abs=0.1)
    assert channel.loss_db(matched, 2e9) > channel.loss_db(matched, 1e9) + 0.2


def test_crosstalk_is_small_and_rises(matched):
    for transfer in (matched.far_crosstalk, matched.near_crosstalk):
        low, high = (abs(matched.at(matched.s21(transfer), f)) for f in (0.5e9, 5e9))
        assert 0 < low < high < 0.1


def test_end_capacitance(tmp_path):
    cap = channel.capacitances(tmp_path)
    assert cap["near"] == pytest.approx(200e-15, abs=2e-15)
    assert cap["far"] == pytest.approx(200e-15, abs=2e-15)
    assert cap["total"] == pytest.approx(1.08e-12, abs=0.03e-12)


def test_s21_needs_equal_references(open_pulse):
    with pytest.raises(ValueError):
        open_pulse[0].s21()


# Measurement helpers

def test_rise_20_80_known_ramp():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.clip((time - 200e-12) / 100e-12, 0, 1)
    assert channel.rise_20_80(time, wave, 1.0) == pytest.approx(60e-12, abs=0.1e-12)
    assert channel.crossing(time, wave, 0.5) == pytest.approx(250e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        channel.rise_20_80(time, wave[::-1], 1.0)


def test_compare_pulses_signs():
    time = np.arange(0, 2e-9, 1e-12)
    pulse = np.clip((time - 300e-12) / 30e-12, 0, 1) * np.clip((850e-12 - time) / 30e-12, 0, 1)
    late = np.interp(time - 7e-12, time, pulse)
    figures = channel.compare_pulses(time, pulse, late)
    assert figures["rise_error"] == pytest.approx(7e-12, abs=0.2e-12)
    assert figures["fall_error"] == pytest.approx(7e-12, abs=0.2e-12)
    figures = channel.compare_pulses(time, late, pulse)
    assert figures["rise_error"] == pytest.approx(-7e-12, abs=0.2e-12)
    assert channel.compare_pulses(time, pulse, 0.9 * pulse)["peak_error"] == pytest.approx(-0.1, abs=1e-3)
    assert not channel.pulse_agrees(time, pulse, -pulse)


# Missing or garbled ngspice output

def _fake_run(text):
    def run(deck, workdir, name="run", timeout=3600):
        if text is not None:
            (workdir / f"{name}.dat").parent.mkdir(parents=True, exist_ok=True)
            for out in ("ac", "pulse", "cap"):
                (workdir / f"{out}.dat").write_text(text)
        return ""
    return run


@pytest.mark.parametrize("text", [
    None,
    "",
    " frequency thru_re thru_im\n 0 1 0\n 1e8 1 0\n",
    " frequency thru_re thru_im fext_re fext_im next_re next_im\n 0 1 0 0 0 0 0\n 1e8 1 0 0 nan? 0 0\n",
])
def test_bad_ac_output_raises(tmp_path, monkeypatch, text):
    monkeypatch.setattr(ngspice, "run", _fake_run(text))
    with pytest.raises(ngspice.SimulationError):
        channel.ac_response(tmp_path, fstop=1e8, step=1e8)


def test_short_transient_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", _fake_run(" time far near\n 0 0 0\n 1e-9 0.5 0.5\n"))
    with pytest.raises(ngspice.SimulationError):
        channel.pulse_response(tmp_path, stop=4e-9)


def test_missing_model_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "MODEL", tmp_path / "nokit_chan.sp")
    with pytest.raises(ngspice.SimulationError):
        channel.ac_response(tmp_path)


def test_ngspice_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "chan_4mm.sp"
    broken.write_text(channel.MODEL.read_text().replace("cpvf   vf  gnd 200f", "cpvf   vf  gnd"))
    monkeypatch.setattr(channel, "MODEL", broken)
    with pytest.raises(ngspice.SimulationError):
        channel.ac_response(tmp_path / "run", fstop=1e9, step=1e8)
