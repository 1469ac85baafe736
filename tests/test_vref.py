import numpy as np
import pytest

from spodex import ngspice, vref
from spodex.vref import SettleError

LINE = np.linspace(0.30, 0.90, 64)
LSB = LINE[1] - LINE[0]


def first_order(t, start, begin, end, tau):
    return np.where(t < start, begin, end + (begin - end) * np.exp(-np.clip(t - start, 0, None) / tau))


def record(jump_tau, step_tau, step_sign=1, ripple=0.3e-3, shift=1e-3):
    """A Vref record on the deck's schedule, each step first order, with ripple at the clock."""
    t = np.arange(0.0, vref.stop_time() + 1e-12, 10e-12)
    step_at = vref.JUMP_AT + vref.JUMP_HOLD
    settled_zero = LINE[0] + shift
    v = first_order(t, vref.JUMP_AT, LINE[32], settled_zero, jump_tau)
    after = t >= step_at
    start = v[np.argmax(after) - 1]
    target = settled_zero + step_sign * LSB
    v[after] = target + (start - target) * np.exp(-(t[after] - step_at) / step_tau)
    # opposite on the even and odd sampling edges
    return t, v + ripple * np.cos(2 * np.pi * t / vref.PERIOD)


def test_schedule_reads_the_sequencer(tmp_path):
    seq = tmp_path / "seq.sv"
    seq.write_text("module seq #(\n  parameter int TRIAL_SETTLE = 8,\n  parameter int VREF_HOLDOFF = 24\n) ();\n")
    words = vref.schedule(seq)
    assert words["step_s"] == pytest.approx(64e-9)
    assert words["jump_s"] == pytest.approx(256e-9)


def test_schedule_of_the_project_sequencer_exists():
    words = vref.schedule()
    assert words["jump_s"] > words["step_s"] > 0


def test_schedule_without_a_parameter_fails(tmp_path):
    seq = tmp_path / "seq.sv"
    seq.write_text("module seq #(parameter int TRIAL_SETTLE = 8) ();\n")
    with pytest.raises(SettleError):
        vref.schedule(seq)


def test_code_sources_follow_the_schedule():
    text = vref.code_sources(1.2)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # code 32 to 0 moves only bit 5, code 0 to 1 only bit 0
    assert lines["Vcode5"].startswith("Vcode5 code5 0 pwl(0 1.2 2.0000n 1.2")
    step_ns = (vref.JUMP_AT + vref.JUMP_HOLD) * 1e9
    assert f"{step_ns:.4f}n 0 {step_ns + 0.04:.4f}n 1.2" in lines["Vcode0"]
    assert lines["Vcode3"] == "Vcode3 code3 0 pwl(0 0)"


def test_edge_samples_read_before_the_edge():
    t = np.linspace(0, 10e-9, 1001)
    samples = vref.edge_samples(t, t * 1e8, [2e-9, 4e-9], before=0.5e-9)
    assert samples == pytest.approx([0.15, 0.35])


@pytest.mark.parametrize("t, v, edges", [
    (np.linspace(0, 1e-9, 11), np.zeros(11), [2e-9]),
    (np.array([0.0, 2e-9, 1e-9]), np.zeros(3), [1e-9]),
    (np.linspace(0, 1e-9, 11), np.full(11, np.nan), [0.5e-9]),
    (np.linspace(0, 1e-9, 11), np.zeros(10), [0.5e-9]),
])
def test_edge_samples_refuse_bad_records(t, v, edges):
    with pytest.raises(SettleError):
        vref.edge_samples(t, v, edges)


def test_fit_finds_a_known_time_constant():
    t = np.arange(0, 80e-9, 0.5e-9)
    v = 0.3 + 0.29 * np.exp(-t / 15e-9) + 0.2e-3 * np.sin(2 * np.pi * t / 1e-9)
    final, amplitude, tau = vref.fit_exponential(t, v, 0.0)
    assert tau == pytest.approx(15e-9, rel=0.03)
    assert final == pytest.approx(0.3, abs=1e-3)
    assert amplitude == pytest.approx(0.29, rel=0.02)


def test_fit_keeps_the_sign_of_a_rising_step():
    t = np.arange(0, 80e-9, 0.5e-9)
    _, amplitude, tau = vref.fit_exponential(t, 0.6 - 0.01 * np.exp(-t / 20e-9), 0.0)
    assert amplitude == pytest.approx(-0.01, rel=0.02)
    assert tau == pytest.approx(20e-9, rel=0.03)


@pytest.mark.parametrize("slope", [0.0, 1e5])
def test_fit_of_data_without_a_decay_fails(slope):
    t = np.arange(0, 80e-9, 0.5e-9)
    with pytest.raises(SettleError):
        vref.fit_exponential(t, 0.5 + slope * t, 0.0)


def test_settle_time_of_a_first_order_step():
    t = np.arange(0, 100e-9, 0.5e-9)
    v = 0.01 * np.exp(-t / 20e-9)
    assert vref.settle_time(t, v, 0.0, 0.005, 0.0) == pytest.approx(20e-9 * np.log(2), abs=0.5e-9)


def test_settle_time_counts_from_the_step():
    t = np.arange(10e-9, 110e-9, 0.5e-9)
    v = 0.01 * np.exp(-(t - 10e-9) / 20e-9)
    assert vref.settle_time(t, v, 0.0, 0.005, 10e-9) == pytest.approx(20e-9 * np.log(2), abs=0.5e-9)


def test_settle_time_needs_a_settled_stretch():
    t = np.arange(0, 20e-9, 0.5e-9)
    with pytest.raises(SettleError):
        vref.settle_time(t, 0.01 * np.exp(-t / 20e-9), 0.0, 0.005, 0.0)


def test_settle_time_needs_the_step_to_be_seen():
    t = np.arange(0, 20e-9, 0.5e-9)
    with pytest.raises(SettleError):
        vref.settle_time(t, np.zeros(t.size), 0.0, 0.005, 0.0)


def test_equivalent_tau():
    assert vref.equivalent_tau(20e-9 * np.log(2), 1.0) == pytest.approx(20e-9)
    assert vref.equivalent_tau(12e-9 * np.log(64), 32.0) == pytest.approx(12e-9)
    with pytest.raises(SettleError):
        vref.equivalent_tau(10e-9, 0.4)


def test_settling_of_a_known_record():
    t, v = record(jump_tau=12e-9, step_tau=20e-9)
    found = vref.settling(t, v, LINE)
    jump_lsb = (LINE[32] - LINE[0] - 1e-3) / LSB
    assert found["jump_settle_s"] == pytest.approx(12e-9 * np.log(2 * jump_lsb), abs=1.5e-9)
    assert found["jump_tau_s"] == pytest.approx(12e-9, rel=0.05)
    assert found["step_settle_s"] == pytest.approx(20e-9 * np.log(2), abs=1.5e-9)
    assert found["tau_s"] == pytest.approx(20e-9, rel=0.1)
    assert found["ripple_v"] == pytest.approx(0.6e-3, rel=0.2)


def test_settling_takes_the_slower_of_the_two_in_either_order():
    slow_step = vref.settling(*record(jump_tau=8e-9, step_tau=20e-9, ripple=0.1e-3), LINE)
    slow_jump = vref.settling(*record(jump_tau=14e-9, step_tau=8e-9, ripple=0.1e-3), LINE)
    assert slow_step["tau_s"] == pytest.approx(20e-9, rel=0.1)
    assert slow_jump["tau_s"] == pytest.approx(14e-9, rel=0.1)


def test_settling_of_a_step_the_wrong_way_fails():
    t, v = record(jump_tau=12e-9, step_tau=10e-9, step_sign=-1)
    with pytest.raises(SettleError):
        vref.settling(t, v, LINE)


def test_settling_of_a_dac_that_does_not_settle_fails():
    t, v = record(jump_tau=60e-9, step_tau=10e-9)
    with pytest.raises(SettleError):
        vref.settling(t, v, LINE)


def test_settling_refuses_a_garbled_line_or_record():
    t, v = record(jump_tau=12e-9, step_tau=20e-9)
    with pytest.raises(SettleError):
        vref.settling(t, v, LINE[::-1])
    with pytest.raises(SettleError):
        vref.settling(t, v, np.array([0.3]))
    v[100] = np.nan
    with pytest.raises(SettleError):
        vref.settling(t, v, LINE)


class FakeContext:
    def __init__(self, folder, text):
        self.workdir = folder
        self.text = text
        self.figures = {}
        self.vdd = 1.2

    def includes(self, *levels):
        return "* includes"

    def simulate(self, name, deck):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        if self.text is not None:
            (folder / vref.TABLE).write_text(self.text)

    def report(self, name, value):
        self.figures[name] = value


def test_run_reports_from_the_table(tmp_path):
    t, v = record(jump_tau=12e-9, step_tau=20e-9)
    text = "time v(xrx.vref)\n" + "\n".join(f"{a:.6e} {b:.9f}" for a, b in zip(t, v)) + "\n"
    ctx = FakeContext(tmp_path, text)
    tau = vref.run(ctx, LINE)
    assert tau == pytest.approx(20e-9, rel=0.1)
    assert ctx.figures["vref_tau_ns"] == pytest.approx(20, rel=0.1)
    assert ctx.figures["vref_step_words_ns"] == pytest.approx(vref.schedule()["step_s"] * 1e9)


@pytest.mark.parametrize("text", [None, "time v(xrx.vref)\n0 0.6\n1e-9 zero\n2e-9 0.6\n",
                                  "time v(other)\n0 0.6\n1e-9 0.6\n2e-9 0.6\n"])
def test_run_fails_on_a_missing_or_garbled_table(tmp_path, text):
    with pytest.raises(ngspice.SimulationError):
        vref.run(FakeContext(tmp_path, text), LINE)
