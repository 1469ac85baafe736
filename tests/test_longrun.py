"""Long lane runs: PRBS7 starting points, summing bits and errors over runs, and the doc record."""

import numpy as np
import pytest

from spodex import lane, linkmodel, longrun, timing
from spodex.prbs import prbs7


def test_seeds_start_the_default_sequence_later():
    assert longrun.seed_at(0) == 0x7F
    assert longrun.seeds(3) == [0x7F, longrun.seed_at(42), longrun.seed_at(84)]
    for offset in (1, 42, 126):
        assert np.array_equal(prbs7(300, seed=longrun.seed_at(offset)), prbs7(300 + offset)[offset:])
    assert len(set(longrun.seeds(4))) == 4
    for bad in (-1, 127):
        with pytest.raises(ValueError):
            longrun.seed_at(bad)
    with pytest.raises(ValueError):
        longrun.seeds(0)


def test_patterns_of_the_default_run_are_the_lane_bench_own():
    sent, aggressors, stop = longrun.patterns(0x7F, timing.COMPARED_BITS)
    own = linkmodel.LanePatterns.of_lane()
    assert np.array_equal(sent, own.sent)
    assert all(np.array_equal(a, b) for a, b in zip(aggressors, own.aggressors))
    assert stop == own.stop_s

    sent, aggressors, stop = longrun.patterns(longrun.seed_at(42), 342)
    assert stop == pytest.approx(timing.SETTLE_TIME + 342 * timing.UI + 2 * timing.STROBE_PERIOD)
    assert np.array_equal(sent[:100], prbs7(142)[42:])
    assert sent.size % timing.BITS_PER_WORD == 0 and sent.size * timing.UI > stop
    assert aggressors[0].size > sent.size


def summary(folder, name, bits, errors, height, width, status="done", **changes):
    fields = {"status": status, "seed": 0x33, "bits_compared": bits, "bit_errors": errors,
              "eye_height_mv": height, "eye_width_ui": width, "first_compared_ns": 16.1,
              "trim_settled_ns": 15.6, "trim_drift_mv": 5.2, "model_eye_height_mv": 1140,
              "model_eye_width_ui": 0.94, "model_bit_errors": 0, "cpu_s": 2000, "wall_s": 2400}
    fields.update(changes)
    fields = {key: value for key, value in fields.items() if value is not None}
    (folder / name).mkdir(parents=True, exist_ok=True)
    longrun.write_fields(folder / name / longrun.SUMMARY, fields)


def three_runs(folder, heights=(1141.0, 1139.5, 1144.0), widths=(0.95, 0.96, 0.94)):
    for k, (bits, errors) in enumerate(((343, 0), (340, 2), (346, 1))):
        summary(folder, f"run{k}", bits, errors, heights[k], widths[k])


def test_bits_and_errors_add_and_the_smallest_eye_stands(tmp_path):
    three_runs(tmp_path)
    summed = longrun.total(longrun.read_runs(tmp_path, 3))
    assert (summed.bits_compared, summed.bit_errors) == (1029, 3)
    assert summed.eye_height_mv == 1139.5 and summed.eye_width_ui == 0.94
    assert summed.cpu_s == 6000

    # the other order
    three_runs(tmp_path, heights=(1139.5, 1144.0, 1141.0), widths=(0.94, 0.95, 0.96))
    summed = longrun.total(longrun.read_runs(tmp_path, 3))
    assert summed.eye_height_mv == 1139.5 and summed.eye_width_ui == 0.94


def test_a_missing_run_folder_fails(tmp_path):
    three_runs(tmp_path)
    with pytest.raises(ValueError, match="run3"):
        longrun.read_runs(tmp_path, 4)


@pytest.mark.parametrize("change", [
    {"bits_compared": "34x"}, {"bits_compared": "-343"}, {"bit_errors": "1.5"}, {"bit_errors": ""},
    {"bit_errors": None}, {"eye_height_mv": "nan"}, {"eye_width_ui": "wide"}, {"status": "finished"},
    {"bit_errors": 400},
])
def test_a_garbled_summary_fails(tmp_path, change):
    three_runs(tmp_path)
    fields = dict(bits=343, errors=0, height=1141.0, width=0.95)
    summary(tmp_path, "run1", fields["bits"], fields["errors"], fields["height"], fields["width"],
            **{k: v for k, v in change.items() if k != "status"},
            **({"status": change["status"]} if "status" in change else {}))
    with pytest.raises(ValueError):
        longrun.read_runs(tmp_path, 3)


def test_an_unparsed_or_repeated_line_fails(tmp_path):
    three_runs(tmp_path)
    path = tmp_path / "run2" / longrun.SUMMARY
    text = path.read_text()
    path.write_text(text + "bit_errors 0\n")
    with pytest.raises(ValueError, match="unparsed"):
        longrun.read_runs(tmp_path, 3)
    path.write_text(text + "bit_errors = 0\n")
    with pytest.raises(ValueError, match="twice"):
        longrun.read_runs(tmp_path, 3)


def test_a_failed_run_leaves_no_total_and_says_why(tmp_path):
    three_runs(tmp_path)
    longrun.write_fields(tmp_path / "run1" / longrun.SUMMARY,
                         {"status": "failed", "seed": 0x33, "reason": "ngspice exited 1"})
    summaries = longrun.read_runs(tmp_path, 3)
    with pytest.raises(ValueError, match="run1 failed"):
        longrun.total(summaries)
    record = {"corner": "ss", "finished": "2026-12-21 16:40", "dly_code": 17, "vref_code": 31, "runs": 3,
              "bits_per_run": 342, "jobs": 3, "training_cpu_s": 600.0, "cpu_s": 6600.0, "wall_s": 3000.0}
    text = longrun.table(record, summaries)
    assert "failed: ngspice exited 1" in text
    assert "no total: run1 failed" in text


def record_fields(**changes):
    fields = {"corner": "ss", "finished": "2026-12-21 16:40", "dly_code": 17, "vref_code": 31, "runs": 3,
              "bits_per_run": 342, "jobs": 3, "training_cpu_s": 600.0, "cpu_s": 6600.0, "wall_s": 3000.0}
    fields.update(changes)
    return {key: value for key, value in fields.items() if value is not None}


def test_doc_gets_one_part_a_corner_and_keeps_the_text_around(tmp_path):
    three_runs(tmp_path)
    longrun.write_fields(tmp_path / longrun.RECORD, record_fields())
    doc = tmp_path / "lane_long.md"
    doc.write_text("# Long runs\n\nWritten text.\n")
    record = longrun.read_record(tmp_path)
    text = longrun.table(record, longrun.read_runs(tmp_path, 3))
    assert "| all | | 1029 | 3 | 1140 | 0.940 |" in text
    assert "110.0 CPU minutes (10.0 of them" in text and "50.0 minutes of wall" in text

    longrun.write_doc(text, "ss", doc)
    longrun.write_doc("at tt", "tt", doc)
    longrun.write_doc(text.replace("1029", "1030"), "ss", doc)
    written = doc.read_text()
    assert written.startswith("# Long runs\n\nWritten text.\n")
    assert written.count(longrun.begin_marker("ss")) == 1 and "1030" in written and "1029" not in written
    assert written.index(longrun.begin_marker("ss")) < written.index(longrun.begin_marker("tt"))

    doc.write_text(f"# Long runs\n\n{longrun.begin_marker('ss')}\n\nno end\n")
    with pytest.raises(ValueError, match="end marker"):
        longrun.write_doc(text, "ss", doc)


@pytest.mark.parametrize("change", [{"runs": None}, {"cpu_s": "slow"}, {"runs": "0"}, {"dly_code": "x"}])
def test_a_missing_or_garbled_record_fails(tmp_path, change):
    with pytest.raises(ValueError):
        longrun.read_record(tmp_path)
    longrun.write_fields(tmp_path / longrun.RECORD, record_fields(**change))
    with pytest.raises(ValueError):
        longrun.read_record(tmp_path)


def test_doc_command_fails_without_a_run(tmp_path):
    with pytest.raises(ValueError):
        longrun.main(["doc", str(tmp_path)])
    with pytest.raises(SystemExit):
        longrun.main(["doc"])


class FakeContext:
    def __init__(self, workdir):
        self.workdir = workdir

    def includes(self, *levels):
        return ""


def test_a_run_writes_its_summary_or_its_failure(tmp_path, monkeypatch):
    codes = lane.Codes(17, 31, "a test case")
    result = lane.LaneResult(15.6, 5.2, 16.1, 1, 344, 40, 170, 1141.0, 0.95, 0.4, 0.07, 1.65, {}, 0.566)
    eye = linkmodel.LaneEye(1139.0e-3, 0.94, 0, 344, 40, None, None, None, None)
    seen = {}

    def fake_lane(ctx, codes, includes, **options):
        seen.update(options)
        return result, 1999.0, 190e-9

    monkeypatch.setattr(lane, "simulate_lane", fake_lane)
    monkeypatch.setattr(linkmodel, "lane_eye", lambda *args, **options: eye)
    longrun.simulate(FakeContext(tmp_path), codes, None, 0x33, 342, "run0")
    assert (seen["seed"], seen["compared_bits"], seen["tag"], seen["trim"]) == (0x33, 342, "run0", True)
    done = longrun.read_summary(tmp_path / "run0")
    assert (done.status, done.seed, done.bits_compared, done.bit_errors) == ("done", 0x33, 344, 1)
    assert done.figures["model_eye_height_mv"] == pytest.approx(1139.0)
    assert done.figures["cpu_s"] == 1999.0

    def failing_lane(*args, **options):
        raise lane.ngspice.SimulationError("ngspice exited 1 on lane.sp")

    monkeypatch.setattr(lane, "simulate_lane", failing_lane)
    longrun.simulate(FakeContext(tmp_path), codes, None, 0x2D, 342, "run1")
    failed = longrun.read_summary(tmp_path / "run1")
    assert (failed.status, failed.seed, failed.reason) == ("failed", 0x2D, "ngspice exited 1 on lane.sp")
