"""The lane bench closed on behavioural stand-ins and the real channel model.

This proves the deck, the comparison, the eye and the energy arithmetic without the kit: a lane
sampled at the eye's centre must be error-free with a wide, tall eye, and one sampled on the
data crossing must not be."""

import pytest

from spodex import bench, lane, timing
from spodex.ngspice import ROOT

# the behavioural transmitter puts bit 0 of each word out 4.1 ns after its word changes, 380 ps
# after a ck1g crossing, and the strobe leaves with the same 380 ps
TX_ORIGIN = 4.6e-9
TX_LATENCY = 380e-12
FILTER = 30e-12


def behavioural_lane(tmp_path, path_delay):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    ctx = bench.Context(header=header, netlist=netlist, workdir=tmp_path, corner="tt", vdd=1.2, temp=27)
    ctx.figures["tx_dq_latency_ps"] = (TX_LATENCY + FILTER) * 1e12 - timing.CLOCK_EDGE / 2 * 1e12
    includes = "\n".join([
        f".include {header}",
        f".include {ROOT / 'benches' / 'behavioural.sp'}",
        f".include {ROOT / 'channel' / 'chan_4mm.sp'}",
    ])
    params = (f".param beh_tx_origin={TX_ORIGIN} beh_tx_latency={TX_LATENCY} "
              f"beh_path_delay={path_delay}")
    codes = lane.Codes(0, 32, "behavioural")
    result, cpu, stop = lane.simulate_lane(ctx, codes, includes, samplers=False, params=params, tmax=10e-12)
    return result


@pytest.fixture(scope="module")
def centred(tmp_path_factory):
    # strobe crossing plus half a UI is the eye's centre
    return behavioural_lane(tmp_path_factory.mktemp("centred"), 3 * timing.UI + timing.UI / 2)


@pytest.fixture(scope="module")
def on_crossing(tmp_path_factory):
    return behavioural_lane(tmp_path_factory.mktemp("crossing"), 3 * timing.UI + 10e-12)


def test_centred_lane_is_error_free(centred):
    assert centred.bit_errors == 0
    assert centred.bits_compared >= 127
    # another lag of a PRBS7 gets about half the bits wrong
    assert centred.second_best_errors > 0.3 * centred.bits_compared


def test_centred_lane_eye(centred):
    # unterminated 1.2 V swing, so the eye is nearly full height and wide
    assert 900 < centred.eye_height_mv < 1300
    assert 0.7 < centred.eye_width_ui <= 1.0
    assert abs(centred.sample_offset_ui) < 0.15


def test_centred_lane_vref_from_code(centred):
    assert centred.vref_v == pytest.approx(1.2 * (0.25 + 32 * 0.5 / 63), abs=1e-3)


def test_sampling_on_the_crossing_shows(centred, on_crossing):
    # the strobe moved 240 ps earlier, so the eye's centre is 0.48 UI later than the instant
    moved = on_crossing.sample_offset_ui - centred.sample_offset_ui
    assert moved == pytest.approx(0.48, abs=0.05)


def test_energy_is_the_channel_load(centred):
    # the behavioural driver only charges the line: about C V^2 / 4 per PRBS bit on 1.08 pF
    # plus the 400 fF of the receiver and pad model, far from the transistor lane's 2 pJ
    assert 0.1 < centred.shares["dq_tx"] < 1.0
