import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset_steps = load("offset_steps")
offset_table = load("offset_table")
COUNT = offset_steps.COUNT


def grid(counts, extra):
    """A point every 0.5 ns, and in every count the extra points at the given phases."""
    times = [n * 0.5e-9 for n in range(int(counts * COUNT / 0.5e-9) + 1)]
    for number in range(counts):
        times += [number * COUNT + phase for phase in extra]
    return np.array(sorted(times))


def table(time, first, last):
    rows, mean = offset_steps.phase_table(time, first, last)
    return {name: steps for name, _, _, steps in rows}, mean


def test_points_land_in_their_windows():
    strobe = [6.40e-9 + 0.01e-9 * n for n in range(10)]
    offset_start = [13.5e-9 + 0.02e-9 * n for n in range(4)]
    steps, mean = table(grid(40, strobe + offset_start), 0, 40)
    assert steps["strobe"] == pytest.approx(10 + 1, abs=0.01)
    assert steps["offset starts"] == pytest.approx(4 + 13, abs=0.01)
    assert mean == pytest.approx(40 + 14, abs=0.01)


def test_compare_start_and_offset_end_are_not_swapped():
    steps, _ = table(grid(20, [0.2e-9] * 1 + [0.21e-9, 0.22e-9]), 0, 20)
    assert steps["compare starts"] > steps["offset ends"] + 2


def test_counts_outside_the_span_are_left_out():
    time = np.concatenate([grid(10, []), grid(20, [6.5e-9, 6.51e-9])[grid(20, [6.5e-9, 6.51e-9]) >= 10 * COUNT]])
    steps, _ = table(np.unique(time), 0, 10)
    assert steps["strobe"] == pytest.approx(1, abs=0.01)


def test_per_count_puts_each_point_in_its_count():
    time = np.array([0.0, 5e-9, 21e-9, 22e-9, 23e-9, 59e-9])
    assert list(offset_steps.per_count(time, 3)) == [2, 3, 1]


def test_missing_record_fails(tmp_path):
    assert offset_steps.main([str(tmp_path / "decisions.txt")]) == 1


def test_garbled_record_fails():
    assert offset_steps.main([str(CASES / "comparator_garbled.txt")]) == 1


def write_run(folder, log, post):
    sample = folder / "spec" / "offset" / "tt_3v3_27_sample_1"
    sample.mkdir(parents=True)
    (sample / "run.log").write_text(log)
    if post is not None:
        (sample / "post.log").write_text(post)
    return sample


def test_table_reads_a_finished_run(tmp_path):
    log = ("Transient analysis time = 51.46\n\nTransient iterations = 152003\n\n"
           "Transient timepoints = 40777\nRejected timepoints = 4470\n")
    row = offset_table.sample_row(write_run(tmp_path, log, "offset_mv = 0.9000\n"))
    assert (row["cpu_s"], row["iterations"], row["points"], row["rejected"], row["offset_mv"]) == \
        ("51.46", "152003", "40777", "4470", "0.9000")
    assert row["stop"] == ""


def test_table_shows_a_run_that_stopped(tmp_path):
    log = "doAnalyses: TRAN:  Timestep too small; time = 2.15e-06, timestep = 1.25e-20: trouble with node \"cmp\"\n"
    row = offset_table.sample_row(write_run(tmp_path, log, None))
    assert row["offset_mv"] == "none"
    assert row["cpu_s"] == "-"
    assert "too small" in row["stop"].lower()


def test_table_of_an_empty_folder_fails(tmp_path):
    assert offset_table.main([str(tmp_path)]) == 1


def test_table_counts_rejected_points_from_the_record(tmp_path):
    log = "Transient analysis time = 50\nTransient iterations = 900\nTransient timepoints = 250\n"
    sample = write_run(tmp_path, log, "offset_mv = 0.1000\n")
    rows = "\n".join(f"{n * 1e-10:.3e} 0 1.2 0 0" for n in range(240))
    (sample / "decisions.txt").write_text("time comp vddl inp corr\n" + rows + "\n")
    assert offset_table.sample_row(sample)["rejected"] == "10"


def latch_record(decided, fall_at):
    """comp_out rises at 7.45 ns in every count and falls back at fall_at in counts decided 0."""
    times, values = [], []
    for number, one in enumerate(decided):
        start = number * COUNT
        for phase, value in ((0.1e-9, 0.0), (7.4e-9, 0.0), (7.5e-9, 1.2), (7.6e-9, 1.2)):
            times.append(start + phase)
            values.append(value)
        if not one:
            times += [start + fall_at - 0.05e-9, start + fall_at + 0.05e-9]
            values += [1.2, 0.0]
        times.append(start + 19.95e-9)
        values.append(1.2 if one else 0.0)
    return {"time": np.array(times), "comp": np.array(values)}


def test_slow_decisions_count_ones_and_time_the_falls():
    record = latch_record([True, False, False, True], 9.0e-9)
    ones, falls, steps = offset_steps.slow_decisions(record, 0, 4)
    assert ones == 2
    assert len(falls) == 2
    assert falls == pytest.approx([9.0e-9, 9.0e-9], abs=0.01e-9)
    # from 7.4 ns: 7.5, 7.6, then 8.95 before the fall at 9.0
    assert steps.max() == pytest.approx(1.35e-9, abs=0.01e-9)


def test_slow_decisions_tell_an_early_fall_from_a_late_one():
    early = offset_steps.slow_decisions(latch_record([False] * 3, 8.5e-9), 0, 3)[1]
    late = offset_steps.slow_decisions(latch_record([False] * 3, 9.5e-9), 0, 3)[1]
    assert late.min() - early.max() == pytest.approx(1.0e-9, abs=0.01e-9)


def test_slow_decisions_fail_where_the_record_ends():
    record = latch_record([True, False], 9.0e-9)
    with pytest.raises(offset_steps.RecordError):
        offset_steps.slow_decisions(record, 0, 3)
