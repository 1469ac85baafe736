"""Bathtubs of the model's statistical eye at the trained codes, as a plot for the documentation.

    python3 -m spodex.bathtub PARAMS CODES OUTPUT.png "RUN"
"""

import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lane, linkmodel, stateye
from .linkmodel import UI

FLOOR = 1e-20
PLOT_TIME_UI = 0.75
PLOT_VOLTS = 0.75


@dataclass
class Bathtubs:
    times: np.ndarray       # s, sampling instant moved from the trained one
    time_ber: np.ndarray
    volts: np.ndarray       # V, threshold moved from the trained Vref
    volt_ber: np.ndarray
    width_ui: float         # at stateye.TARGET_BER
    height_v: float         # as far as the Vref DAC reaches
    height_clipped: bool


def bathtubs(found, volts=None):
    """BER against sampling instant (at the trained Vref) and against threshold (at the trained
    instant) for a stateye.Window, with its openings. volts only widens what is drawn."""
    times, time_ber = stateye.bathtub_time(found.eye)
    volts, volt_ber = stateye.bathtub_volts(found.eye, volts)
    return Bathtubs(times, time_ber, volts, volt_ber, found.width_ui, found.height_v, found.height_clipped)


def load(params_path, codes_path):
    params = linkmodel.read_params(params_path)
    codes = lane.read_codes(codes_path)
    if codes.status not in (None, "done"):
        raise ValueError(f"{codes_path}: training ended in {codes.status}")
    return params, codes


def worst(params, codes):
    """The worst pin, its Vref code and its window; every pin takes the lane's code where the codes
    file holds no pin codes."""
    vref_codes = codes.pin_vref_codes or (codes.vref_code,) * linkmodel.PINS
    found = stateye.pin_windows(params, codes.dly_code, vref_codes)
    pin = stateye.worst_pin(found)
    return pin, int(vref_codes[pin]), found[pin]


def plot(tubs, params, codes, output, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    target = np.log10(stateye.TARGET_BER)

    shown = np.abs(tubs.times) <= PLOT_TIME_UI * UI
    left.plot(tubs.times[shown] / UI, np.log10(np.maximum(tubs.time_ber[shown], FLOOR)), color="tab:blue")
    left.set_xlabel("sampling instant from the trained one (UI)")
    left.set_title(f"against phase at vref_code {codes.vref_code}\n"
                   f"{tubs.width_ui:.3f} UI at 1e-12", fontsize=9)

    shown = np.abs(tubs.volts) <= PLOT_VOLTS
    vref = params.vref_v[codes.vref_code]
    right.plot((vref + tubs.volts[shown]), np.log10(np.maximum(tubs.volt_ber[shown], FLOOR)), color="tab:blue")
    right.axvspan(params.vref_v[0], params.vref_v[-1], color="tab:green", alpha=0.12, label="Vref DAC range")
    right.axvline(vref, color="tab:green", lw=1, ls="--", label=f"trained Vref {vref:.3f} V")
    right.set_xlabel("sampler threshold (V)")
    clipped = ", clipped by the DAC's range" if tubs.height_clipped else ""
    right.set_title(f"against threshold at dly_code {codes.dly_code}\n"
                    f"{tubs.height_v * 1e3:.0f} mV at 1e-12{clipped}", fontsize=9)
    right.legend(fontsize=7, loc="lower center")

    for axes in (left, right):
        axes.axhline(target, color="tab:red", lw=1, ls=":")
        axes.set_ylim(np.log10(FLOOR), 0.5)
        axes.set_ylabel("log10 BER (estimated)")
        axes.grid(alpha=0.3)
    figure.suptitle(f"Model bathtubs, {run}\nGaussian jitter {params.rj_s_rms * 1e12:.2f} ps rms at the sampling "
                    f"clock, sampler noise {params.noise_v_rms * 1e3:.2f} mV rms", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    params_path, codes_path, output, run = argv
    params, codes = load(params_path, codes_path)
    pin, vref_code, found = worst(params, codes)
    stateye.check_window(found)
    tubs = bathtubs(found, np.arange(-PLOT_VOLTS, PLOT_VOLTS + stateye.VOLT_STEP / 2, stateye.VOLT_STEP))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    plot(tubs, params, dataclasses.replace(codes, vref_code=vref_code, pin_vref_codes=()), output,
         f"{run}, pin {pin} (the worst)")
    print(f"params = {params_path}")
    print(f"pin = {pin}")
    print(f"dly_code = {codes.dly_code}")
    print(f"vref_code = {vref_code}")
    print(f"rj_ps_rms = {params.rj_s_rms * 1e12:.4g}")
    print(f"noise_mv_rms = {params.noise_v_rms * 1e3:.4g}")
    print(f"ber_at_codes = {found.ber_at_codes:.3g}")
    print(f"bits = {found.eye.bits.size}")
    print(f"width_ui = {tubs.width_ui:.4f}")
    print(f"height_mv = {tubs.height_v * 1e3:.1f}")
    print(f"height_clipped_by_dac = {int(tubs.height_clipped)}")
    print(f"eye_width_ui = {found.model_eye.width_ui:.4f}")
    print(f"eye_height_mv = {found.model_eye.height_v * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
