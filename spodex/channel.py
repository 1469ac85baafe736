"""Interposer channel chan_4mm: S21 and crosstalk, the far-end pulse and its FFT check."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice

ROOT = ngspice.ROOT
MODEL = ROOT / "channel" / "chan_4mm.sp"
TRACES = ("a1", "v", "a2")

UI = 500e-12
EDGE = 30e-12
PULSE_START = 100e-12


@dataclass
class Response:
    """Voltage at a channel port over the source EMF, for one set of terminations."""

    freq: np.ndarray
    thru: np.ndarray
    far_crosstalk: np.ndarray
    near_crosstalk: np.ndarray
    source_ohms: float
    load_ohms: float | None

    def s21(self, transfer=None):
        """S-parameter of a transfer between equal real references at both ends."""
        if self.load_ohms is None or not np.isclose(self.load_ohms, self.source_ohms):
            raise ValueError("S-parameters need equal source and load references")
        return 2.0 * (self.thru if transfer is None else transfer)

    def at(self, transfer, freq):
        return np.interp(freq, self.freq, transfer.real) + 1j * np.interp(freq, self.freq, transfer.imag)


def _ohms(value):
    if value is None:
        return None
    value = float(value)
    if not value > 0:
        raise ValueError(f"termination must be positive, got {value}")
    return value


def _model_line():
    if not MODEL.exists():
        raise ngspice.SimulationError(f"missing channel model {MODEL}")
    return f".include {MODEL}"


def _channel(prefix, driven, source_ohms, load_ohms, source="dc 0 ac 1"):
    """One chan_4mm with every near end behind source_ohms; one trace is driven."""
    lines = []
    for trace in TRACES:
        near = f"{prefix}_{trace}n"
        if trace == driven:
            lines.append(f"v{prefix}_{trace} {prefix}_{trace}s 0 {source}")
            lines.append(f"rs{prefix}_{trace} {prefix}_{trace}s {near} {source_ohms:g}")
        else:
            lines.append(f"rs{prefix}_{trace} {near} 0 {source_ohms:g}")
        if load_ohms is not None:
            lines.append(f"rl{prefix}_{trace} {prefix}_{trace}f 0 {load_ohms:g}")
    ports = " ".join(f"{prefix}_{t}n" for t in TRACES) + " " + " ".join(f"{prefix}_{t}f" for t in TRACES)
    lines.append(f"x{prefix} {ports} 0 chan_4mm")
    return "\n".join(lines)


def _run(deck, workdir, name):
    """ngspice.run, and also fail on an element line that ngspice skipped.

    ngspice only warns when it ignores a malformed instance line (a capacitor
    without a value, say), and the deck would then run without that element."""
    log = ngspice.run(deck, workdir, name=name)
    for line in log.splitlines():
        if "ignored" in line.lower() or "not a valid" in line.lower():
            raise ngspice.SimulationError(f"{Path(workdir) / name}.sp: {line.strip()}")
    return log


def _control(analysis, vectors, out):
    lets = "\n".join(f"let {name} = {expr}" for name, expr in vectors.items())
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
{lets}
wrdata {out} {' '.join(vectors)}
.endc
.end
"""


# Frequency response

def ac_response(workdir, source_ohms=50.0, load_ohms=50.0, fstop=50e9, step=100e6):
    """Victim thru, and aggressor 1 to victim far- and near-end crosstalk.

    The sweep is linear from DC so that the result feeds an inverse FFT directly.
    load_ohms=None leaves every far end open."""
    source_ohms, load_ohms = _ohms(source_ohms), _ohms(load_ohms)
    points = int(round(fstop / step)) + 1
    deck = "\n".join([
        "* chan_4mm frequency response",
        _model_line(),
        _channel("t", "v", source_ohms, load_ohms),
        _channel("x", "a1", source_ohms, load_ohms),
        _control(
            f"ac lin {points} 0 {fstop:g}",
            {
                "thru_re": "real(v(t_vf))", "thru_im": "imag(v(t_vf))",
                "fext_re": "real(v(x_vf))", "fext_im": "imag(v(x_vf))",
                "next_re": "real(v(x_vn))", "next_im": "imag(v(x_vn))",
            },
            "ac.dat",
        ),
    ])
    _run(deck, workdir, "ac")
    table = ngspice.read_table(Path(workdir) / "ac.dat")
    return response_from_table(table, source_ohms, load_ohms, points)


def response_from_table(table, source_ohms, load_ohms, points=None):
    names = ("frequency", "thru_re", "thru_im", "fext_re", "fext_im", "next_re", "next_im")
    missing = [n for n in names if n not in table]
    if missing:
        raise ngspice.SimulationError(f"ac output lacks {missing}")
    freq = table["frequency"]
    if points is not None and len(freq) != points:
        raise ngspice.SimulationError(f"ac output has {len(freq)} points, expected {points}")
    if freq[0] != 0 or np.any(np.diff(freq) <= 0):
        raise ngspice.SimulationError("ac output is not a rising sweep from DC")
    return Response(
        freq=freq,
        thru=table["thru_re"] + 1j * table["thru_im"],
        far_crosstalk=table["fext_re"] + 1j * table["fext_im"],
        near_crosstalk=table["next_re"] + 1j * table["next_im"],
        source_ohms=source_ohms,
        load_ohms=load_ohms,
    )


def loss_db(response, freq):
    """Insertion loss of the victim in dB at freq, from S21."""
    return -20 * np.log10(np.abs(response.at(response.s21(), freq)))


# Pulse in time

def pulse_source(start=PULSE_START, width=UI, edge=EDGE):
    """ngspice PULSE for a 0-to-1 V bit whose 50% points are width apart."""
    return f"pulse(0 1 {start:g} {edge:g} {edge:g} {width - edge:g} 1)"


def pulse_spectrum(freq, start=PULSE_START, width=UI, edge=EDGE):
    """Fourier transform of that trapezoid (a width box convolved with an edge box)."""
    centre = start + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def transient(workdir, source_ohms, load_ohms, source, stop, step=0.5e-12, name="tran", driven="v"):
    """Victim near and far ends for a source on one trace; the other traces held quiet."""
    source_ohms, load_ohms = _ohms(source_ohms), _ohms(load_ohms)
    deck = "\n".join([
        "* chan_4mm transient",
        _model_line(),
        _channel("t", driven, source_ohms, load_ohms, source=source),
        _control(f"tran {step:g} {stop:g} 0 {step:g}", {"far": "v(t_vf)", "near": "v(t_vn)"}, f"{name}.dat"),
    ])
    _run(deck, workdir, name)
    table = ngspice.read_table(Path(workdir) / f"{name}.dat")
    missing = [n for n in ("time", "far", "near") if n not in table]
    if missing:
        raise ngspice.SimulationError(f"transient output lacks {missing}")
    time = table["time"]
    if time[-1] < 0.99 * stop or not all(np.all(np.isfinite(table[n])) for n in ("far", "near")):
        raise ngspice.SimulationError(f"transient output ends at {time[-1]:g} s or holds non-numbers")
    return time, table["far"], table["near"]


def pulse_response(workdir, source_ohms=40.0, load_ohms=None, stop=4e-9):
    time, far, _ = transient(workdir, source_ohms, load_ohms, pulse_source(), stop, name="pulse")
    return time, far


def predict_pulse(response, time):
    """Far-end pulse from S21 times the source spectrum, by inverse FFT.

    The spectrum is zero-padded to the time step, so the sweep's top frequency
    must lie well above the pulse's content."""
    time = np.asarray(time)
    dt = time[1] - time[0]
    df = response.freq[1] - response.freq[0]
    n = int(round(1 / (df * dt)))
    bins = n // 2 + 1
    if len(response.freq) > bins:
        raise ValueError("time step too coarse for the sweep")
    spectrum = np.zeros(bins, complex)
    spectrum[: len(response.freq)] = response.thru * pulse_spectrum(response.freq)
    wave = np.fft.irfft(spectrum, n) / dt
    return wave[np.round(time / dt).astype(int) % n]


def peak(time, wave):
    """Height and time of the largest sample, refined by a parabola through three."""
    k = int(np.argmax(wave))
    if k == 0 or k == len(wave) - 1:
        raise ValueError("peak at the edge of the record")
    y0, y1, y2 = wave[k - 1 : k + 2]
    curve = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / curve if curve != 0 else 0.0
    dt = time[k + 1] - time[k]
    return y1 - 0.25 * (y0 - y2) * shift, time[k] + shift * dt


def compare_pulses(time, simulated, predicted):
    """Peak height error (relative), 50% rise and fall time errors, worst sample error (relative)."""
    height_sim, _ = peak(time, simulated)
    height_pred, _ = peak(time, predicted)
    rise_sim, fall_sim = half_crossings(time, simulated, height_sim)
    rise_pred, fall_pred = half_crossings(time, predicted, height_sim)
    return {
        "peak_sim": height_sim,
        "peak_pred": height_pred,
        "peak_error": (height_pred - height_sim) / height_sim,
        "rise_error": rise_pred - rise_sim,
        "fall_error": fall_pred - fall_sim,
        "worst_error": np.max(np.abs(predicted - simulated)) / abs(height_sim),
    }


# A doubled loss in dB moves the open-ended pulse by about 10% of its peak
# somewhere along it, so the worst-sample limit is what catches it.
PULSE_TOLERANCE = {"peak_error": 0.02, "rise_error": 2e-12, "fall_error": 2e-12, "worst_error": 0.02}


def pulse_agrees(time, simulated, predicted):
    """True where every figure of compare_pulses is inside PULSE_TOLERANCE."""
    try:
        figures = compare_pulses(time, simulated, predicted)
    except ValueError:
        return False
    return all(abs(figures[name]) <= limit for name, limit in PULSE_TOLERANCE.items())


def half_crossings(time, wave, height):
    """Times at which a positive pulse rises through and falls back through half of height."""
    rise = crossing(time, wave, 0.5 * height)
    after = time > rise
    fall = crossing(time[after], -wave[after], -0.5 * height)
    return rise, fall


def check_pulse(workdir, source_ohms=40.0, load_ohms=None, step=1e-12, stop=4e-9):
    """Transient pulse against the IFFT of the same terminations' S21."""
    workdir = Path(workdir)
    response = ac_response(workdir / "ac", source_ohms, load_ohms)
    time, far = pulse_response(workdir / "tran", source_ohms, load_ohms, stop)
    grid = np.arange(0, stop, step)
    simulated = np.interp(grid, time, far)
    return response, grid, simulated, predict_pulse(response, grid)


# Edges and capacitance

def crossing(time, wave, level):
    """First time the wave rises through level, linearly interpolated."""
    above = np.nonzero(wave >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"wave never rises through {level:g}")
    k = above[0]
    return time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1])


def rise_20_80(time, wave, final):
    return crossing(time, wave, 0.8 * final) - crossing(time, wave, 0.2 * final)


def step_edge(workdir, source_ohms=40.0, load_ohms=None, edge=EDGE, stop=3e-9):
    """Far-end 20-80% rise time of a 0-to-1 V step with the given edge."""
    source = f"pulse(0 1 {PULSE_START:g} {edge:g} {edge:g} 1 2)"
    time, far, _ = transient(workdir, source_ohms, load_ohms, source, stop, name="step")
    return rise_20_80(time, far, far[-1])


def crosstalk_step(workdir, source_ohms=40.0, load_ohms=None, edge=EDGE, stop=3e-9):
    """Victim far- and near-end noise peaks, as fractions of the step, for a step on aggressor 1."""
    source = f"pulse(0 1 {PULSE_START:g} {edge:g} {edge:g} 1 2)"
    time, far, near = transient(workdir, source_ohms, load_ohms, source, stop, name="xtalk", driven="a1")
    return far[np.argmax(np.abs(far))], near[np.argmax(np.abs(near))]


def capacitances(workdir, freq=10e6):
    """Victim capacitance from admittance at a low frequency, aggressors grounded.

    total: near end with the far end open. near, far: the pad at one end, as the
    difference between chan_4mm and its bare traces with the other end shorted."""
    def copy(prefix, cell, drive, short):
        nodes = {f"{t}{e}": f"{prefix}_{t}{e}" for t in TRACES for e in "nf"}
        lines = [f"v{prefix} {nodes['v' + drive]} 0 dc 0 ac 1"]
        if short:
            lines.append(f"vz{prefix} {nodes['v' + short]} 0 dc 0")
        for t in ("a1", "a2"):
            lines += [f"r{prefix}_{t}{e} {nodes[t + e]} 0 1m" for e in "nf"]
        ports = " ".join(nodes[f"{t}n"] for t in TRACES) + " " + " ".join(nodes[f"{t}f"] for t in TRACES)
        lines.append(f"x{prefix} {ports} 0 {cell}")
        return "\n".join(lines)

    copies = {
        "all": ("chan_4mm", "n", None),
        "cn": ("chan_4mm", "n", "f"),
        "ln": ("chan_4mm_line", "n", "f"),
        "cf": ("chan_4mm", "f", "n"),
        "lf": ("chan_4mm_line", "f", "n"),
    }
    deck = "\n".join(
        ["* chan_4mm admittance", _model_line()]
        + [copy(p, *c) for p, c in copies.items()]
        + [_control(f"ac lin 3 {freq:g} {3 * freq:g}", {f"y_{p}": f"imag(-i(v{p}))" for p in copies}, "cap.dat")]
    )
    _run(deck, workdir, "cap")
    table = ngspice.read_table(Path(workdir) / "cap.dat")
    missing = [p for p in copies if f"y_{p}" not in table]
    if missing:
        raise ngspice.SimulationError(f"admittance output lacks {missing}")
    c = {p: table[f"y_{p}"][0] / (2 * np.pi * freq) for p in copies}
    return {"total": c["all"], "near": c["cn"] - c["ln"], "far": c["cf"] - c["lf"]}


def line_parameters(workdir, fstop=20e9, step=100e6):
    """Characteristic impedance and propagation constant of the bare victim trace.

    From its open-circuit input impedance and open-circuit gain, aggressors
    grounded at both ends."""
    points = int(round(fstop / step))
    deck = "\n".join([
        "* chan_4mm_line open circuit",
        _model_line(),
        "vo o_vn 0 dc 0 ac 1",
        "ro_a1n o_a1n 0 1m", "ro_a2n o_a2n 0 1m", "ro_a1f o_a1f 0 1m", "ro_a2f o_a2f 0 1m",
        "xo o_a1n o_vn o_a2n o_a1f o_vf o_a2f 0 chan_4mm_line",
        _control(
            f"ac lin {points} {step:g} {fstop:g}",
            {
                "far_re": "real(v(o_vf))", "far_im": "imag(v(o_vf))",
                "cur_re": "real(-i(vo))", "cur_im": "imag(-i(vo))",
            },
            "line.dat",
        ),
    ])
    _run(deck, workdir, "line")
    table = ngspice.read_table(Path(workdir) / "line.dat")
    freq = table["frequency"]
    a = 1 / (table["far_re"] + 1j * table["far_im"])
    z_open = 1 / (table["cur_re"] + 1j * table["cur_im"])
    gl = np.log(a + np.sqrt(a * a - 1))
    gl = np.where(gl.real < 0, -gl, gl)
    gl = gl.real + 1j * np.unwrap(gl.imag)
    return freq, z_open * np.tanh(gl), gl


# Plot

def plot_loss(response, path):
    """Insertion loss and crosstalk of the 50 ohm response up to 10 GHz."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = (response.freq > 0) & (response.freq <= 10e9)
    f = response.freq[keep] / 1e9
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for transfer, label in (
        (response.thru, "victim S21"),
        (response.far_crosstalk, "FEXT, one aggressor"),
        (response.near_crosstalk, "NEXT, one aggressor"),
    ):
        ax.plot(f, 20 * np.log10(np.abs(response.s21(transfer[keep]))), label=label)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB, 50 ohm ports")
    ax.set_xlim(0, 10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("chan_4mm, ngspice ac, model", fontsize=9)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(workdir=ROOT / "build" / "channel"):
    workdir = Path(workdir)
    response = ac_response(workdir / "ac50")
    plot_loss(response, ROOT / "doc" / "plots" / "channel_loss.png")
    for freq in (1e9, 2e9, 5e9):
        print(f"loss_{freq / 1e9:g}ghz_db = {loss_db(response, freq):.4g}")
    for name, transfer in (("fext", response.far_crosstalk), ("next", response.near_crosstalk)):
        print(f"{name}_1ghz_pct = {100 * abs(response.at(response.s21(transfer), 1e9)):.4g}")
    cap = capacitances(workdir / "cap")
    for name, value in cap.items():
        print(f"cap_{name}_ff = {value * 1e15:.4g}")
    freq, zc, gl = line_parameters(workdir / "line")
    for f in (1e9, 10e9):
        k = int(np.argmin(np.abs(freq - f)))
        print(f"z0_{f / 1e9:g}ghz_ohm = {abs(zc[k]):.4g}")
        print(f"delay_{f / 1e9:g}ghz_ps = {gl[k].imag / (2 * np.pi * f) * 1e12:.4g}")
        print(f"loss_line_{f / 1e9:g}ghz_db = {gl[k].real * 20 / np.log(10):.4g}")
    print(f"edge_20_80_ps = {step_edge(workdir / 'step') * 1e12:.4g}")
    far, near = crosstalk_step(workdir / "xtalk")
    print(f"fext_step_pct = {100 * far:.4g}")
    print(f"next_step_pct = {100 * near:.4g}")
    _, grid, simulated, predicted = check_pulse(workdir / "pulse")
    for name, value in compare_pulses(grid, simulated, predicted).items():
        print(f"pulse_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
