from pathlib import Path

import numpy as np
import pytest

from gencolumn import comparator_measure as measure
from gencolumn.record import RecordError

CASES = Path(__file__).parent / "cases"


def ideal(schedule, trip):
    return schedule > trip


def write_record(folder, inputs, decided, corr=None, pin=None, hold=(1.58, 1.60)):
    """A record with each count's input and comp_out held over the whole count.

    hold gives the hold capacitors' common mode and vsc, each a level or a function of time.
    """
    level = [value if callable(value) else (lambda time, value=value: value) for value in hold]
    rows = []
    for number, (value, high) in enumerate(zip(inputs, decided)):
        for offset in (0.05e-9, 3e-9, 10e-9, 19.95e-9):
            time = number * measure.COUNT + offset
            row = [time, 1.2 if high else 0.0, 1.2, value]
            if corr is not None:
                row.append(corr(time))
            if pin is not None:
                row += [pin[number], 1.48, level[0](time), level[1](time)]
            rows.append(row)
    names = "time comp vddl inp" + (" corr" if corr is not None else "") + (" pin lvl hcm vsc" if pin is not None else "")
    text = names + "\n" + "\n".join(" ".join(f"{field:.9e}" for field in row) for row in rows)
    (Path(folder) / "decisions.txt").write_text(text + "\n")


def test_trip_point_of_a_sweep():
    inputs = measure.sweep_inputs(-3e-3, 0.2e-3, 31)
    trip = measure.trip_point(inputs, inputs > 0.7e-3)
    assert trip == pytest.approx(0.7e-3, abs=0.11e-3)
    trip = measure.trip_point(inputs, inputs > -1.3e-3)
    assert trip == pytest.approx(-1.3e-3, abs=0.11e-3)


def test_reversed_sweep_fails():
    inputs = measure.sweep_inputs(-3e-3, 0.2e-3, 31)
    with pytest.raises(RecordError):
        measure.trip_point(inputs, inputs < 0.5e-3)


def test_sweep_without_crossing_fails():
    inputs = measure.sweep_inputs(-3e-3, 0.2e-3, 31)
    with pytest.raises(RecordError):
        measure.trip_point(inputs, inputs > 5e-3)


@pytest.mark.parametrize("trip", [0.2e-3, 0.022e-3, -0.61e-3, 0.013e-3])
def test_ideal_comparator_resolves_the_smallest_step(trip):
    schedule = measure.resolution_schedule()
    step, found = measure.resolution_step(ideal(schedule, trip), schedule)
    assert found == pytest.approx(trip, abs=0.026e-3)
    assert step == pytest.approx(0.1e-3)


def remember(schedule, trip, near):
    """Ideal after the sweep, except that it repeats its last decision within near of the trip."""
    decided = ideal(schedule, trip)
    first = measure.SETTLE_COUNTS + measure.RESOLUTION_SWEEP_COUNTS
    for number in range(first, len(decided)):
        if abs(schedule[number] - trip) < near:
            decided[number] = decided[number - 1]
    return decided


@pytest.mark.parametrize("trip, near, expected", [(0.06e-3, 0.12e-3, 0.5e-3), (0.022e-3, 0.03e-3, 0.15e-3),
                                                  (0.022e-3, 0.06e-3, 0.2e-3)])
def test_memory_limits_the_step(trip, near, expected):
    schedule = measure.resolution_schedule()
    step, found = measure.resolution_step(remember(schedule, trip, near), schedule)
    assert found == pytest.approx(trip, abs=0.026e-3)
    assert step == pytest.approx(expected)


def test_a_miss_at_a_large_step_stops_the_search():
    schedule = measure.resolution_schedule()
    decided = ideal(schedule, 0.2e-3)
    # the 0.7 mV pairs all decided the wrong way round, the smaller steps right
    first = measure.SETTLE_COUNTS + measure.RESOLUTION_SWEEP_COUNTS + 2 * len(measure.centers(1.0e-3))
    for number in range(first, first + 2 * len(measure.centers(0.7e-3))):
        decided[number] = not decided[number]
    step, _ = measure.resolution_step(decided, schedule)
    assert step == pytest.approx(1.0e-3)


def test_unresolved_largest_step_fails():
    schedule = measure.resolution_schedule()
    decided = ideal(schedule, 0.2e-3)
    first = measure.SETTLE_COUNTS + measure.RESOLUTION_SWEEP_COUNTS
    decided[first:] = ~decided[first:]
    with pytest.raises(RecordError, match="largest step"):
        measure.resolution_step(decided, schedule)


def test_every_step_has_a_centre_near_any_trip():
    for step in measure.RESOLUTION_STEPS:
        grid = measure.centers(step)
        assert grid[0] == pytest.approx(-0.9e-3) and grid[-1] == pytest.approx(0.9e-3)
        assert np.max(np.diff(grid)) <= step / 2 + 1e-12


def test_trip_outside_the_centres_fails():
    schedule = measure.resolution_schedule()
    decided = ideal(schedule, 1.4e-3)
    with pytest.raises(RecordError):
        measure.resolution_step(decided, schedule)


@pytest.mark.parametrize("positive, negative", [(1.0e-3, 0.5e-3), (0.5e-3, 1.0e-3)])
def test_recovery_takes_the_worse_sign(positive, negative):
    tests = []
    for sign, limit in ((1, positive), (-1, negative)):
        for size in measure.OVERDRIVE_TESTS:
            right = size >= limit - 1e-12
            tests.append((sign * size, (sign > 0) == right))
    assert measure.recovery(tests, 0.0) == pytest.approx(1.0e-3)


def test_recovery_is_relative_to_the_trip():
    tests = [(sign * size, (sign * size - 0.3e-3) > 0)
             for sign in (1, -1) for size in measure.OVERDRIVE_TESTS]
    # an ideal comparator with its trip at 0.3 mV: the smallest effective inputs are 0.2 and 0.05 mV
    assert measure.recovery(tests, 0.3e-3) == pytest.approx(0.2e-3)


def test_recovery_fails_when_the_largest_test_is_wrong():
    tests = [(sign * size, sign < 0) for sign in (1, -1) for size in measure.OVERDRIVE_TESTS]
    with pytest.raises(RecordError):
        measure.recovery(tests, 0.0)


def lagged(schedule, counts):
    """The source difference through a first-order lag of this many counts, as the ramp side's RC."""
    out = np.zeros(len(schedule))
    for number in range(1, len(schedule)):
        out[number] = out[number - 1] + (schedule[number] - out[number - 1]) / counts
    return out


def geometric(beta, start=-8e-3, final=0.5e-3):
    """Aux amp output that closes beta of its distance to final at each update."""
    def corr(time):
        updates = max(np.floor((time - 1e-9) / (measure.UPDATE_EVERY * measure.COUNT)), 0)
        return final + (start - final) * (1 - beta) ** updates
    return corr


def offset_record(folder, trip, fraction=0.8, zero=0.2e-3, lag=4.0, beta=0.3, hold=(1.58, 1.60)):
    """A comparator that trips where its preamp sees trip times fraction, behind a lagging ramp side."""
    schedule = measure.offset_schedule()
    seen = lagged(schedule, lag)
    write_record(folder, schedule, seen > trip, geometric(beta), zero + fraction * seen, hold)


@pytest.mark.parametrize("trip", [-1.1e-3, 0.7e-3])
def test_offset_run_from_a_record(tmp_path, trip):
    offset_record(tmp_path, trip)
    figures = measure.run("offset", tmp_path)
    assert figures["trip_mv"] == pytest.approx(trip * 1e3, abs=0.11)
    assert figures["offset_mv"] == pytest.approx(abs(trip) * 1e3, abs=0.11)
    assert figures["input_fraction"] == pytest.approx(0.8, rel=0.01)
    # read against the sources, the lag of 4 counts of 0.2 mV would add about 0.6 mV
    assert figures["sweep_trip_mv"] - figures["trip_mv"] > 0.4
    assert figures["loop_factor"] == pytest.approx(0.3, abs=0.005)
    assert figures["correction_16"] == pytest.approx(0.5 - 8.5 * 0.7 ** 16, abs=0.005)
    assert figures["column_level_v"] == pytest.approx(1.48)


def test_hold_level_of_a_record(tmp_path):
    offset_record(tmp_path, 0.3e-3, hold=(1.50, 1.60))
    figures = measure.run("offset", tmp_path)
    assert figures["hold_level_mv"] == pytest.approx(-100.0, abs=0.01)
    assert figures["hold_common_mode_v"] == pytest.approx(1.50)
    assert figures["vsc_v"] == pytest.approx(1.60)


def test_hold_level_is_read_at_count_256(tmp_path):
    """Hold and vsc both move; only their values where the offset is read count."""
    moment = measure.OFFSET_COUNTS * measure.COUNT
    offset_record(tmp_path, 0.3e-3, hold=(lambda time: 1.6 + 0.1 * (time > moment - 1e-9) - 0.2 * (time < 1e-6),
                                          lambda time: 1.58 + 0.3 * (time > moment + 5e-9)))
    assert measure.run("offset", tmp_path)["hold_level_mv"] == pytest.approx(120.0, abs=0.01)


def test_offset_record_without_hold_level_fails(tmp_path):
    offset_record(tmp_path, 0.3e-3)
    path = tmp_path / "decisions.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    with pytest.raises(RecordError, match="no column hcm, vsc"):
        measure.run("offset", tmp_path)


@pytest.mark.parametrize("fraction", [0.5, 0.95])
def test_fraction_is_read_from_the_levels(tmp_path, fraction):
    offset_record(tmp_path, 0.3e-3, fraction=fraction)
    figures = measure.run("offset", tmp_path)
    assert figures["input_fraction"] == pytest.approx(fraction, rel=0.01)
    assert figures["trip_mv"] == pytest.approx(0.3, abs=0.11)


@pytest.mark.parametrize("beta", [0.3, 0.5])
def test_loop_factor(beta):
    values = [geometric(beta)(number * measure.UPDATE_EVERY * measure.COUNT + measure.CORRECTION_AT)
              for number in range(1, 17)]
    assert measure.loop_factor(values) == pytest.approx(beta, abs=0.005)


def test_corrections_that_do_not_move_fail():
    with pytest.raises(RecordError, match="loop factor"):
        measure.loop_factor([1e-3] * 16)


@pytest.mark.parametrize("fraction", [1.03, 1.2])
def test_fraction_above_one_fails(tmp_path, fraction):
    offset_record(tmp_path, 0.3e-3, fraction=fraction)
    with pytest.raises(RecordError, match="sees"):
        measure.run("offset", tmp_path)


@pytest.mark.parametrize("rate", [12e-6, -12e-6])
def test_drifting_zero_fails(tmp_path, rate):
    """A column that walks away from the held ramp source by 12 uV a count, as seen at ss_3v0_m20."""
    schedule = measure.offset_schedule()
    seen = lagged(schedule, 4.0)
    pin = 0.2e-3 + 0.8 * seen + rate * np.maximum(np.arange(len(schedule)) - 190, 0)
    write_record(tmp_path, schedule, seen > 0.3e-3, geometric(0.3), pin)
    with pytest.raises(RecordError, match="drifts"):
        measure.run("offset", tmp_path)


def test_small_drift_passes(tmp_path):
    schedule = measure.offset_schedule()
    seen = lagged(schedule, 4.0)
    pin = 0.2e-3 + 0.8 * seen + 1e-6 * np.maximum(np.arange(len(schedule)) - 190, 0)
    write_record(tmp_path, schedule, seen > 0.3e-3, geometric(0.3), pin)
    assert measure.run("offset", tmp_path)["trip_mv"] == pytest.approx(0.3, abs=0.11)


def test_preamp_input_of_the_wrong_sign_fails(tmp_path):
    offset_record(tmp_path, 0.3e-3, fraction=-0.8)
    with pytest.raises(RecordError, match="sees"):
        measure.run("offset", tmp_path)


def test_offset_record_without_preamp_input_fails(tmp_path):
    schedule = measure.offset_schedule()
    write_record(tmp_path, schedule, ideal(schedule, 0.3e-3), geometric(0.3))
    with pytest.raises(RecordError, match="no column"):
        measure.run("offset", tmp_path)


def test_overdrive_run_from_a_record(tmp_path):
    schedule = measure.overdrive_schedule()
    write_record(tmp_path, schedule, ideal(schedule, -0.05e-3))
    figures = measure.run("overdrive", tmp_path)
    # smallest effective tests are 0.30 mV (positive) and 0.20 mV (negative)
    assert figures["trip_mv"] == pytest.approx(-0.05)
    assert figures["recovery_mv"] == pytest.approx(0.30)


def test_schedule_mismatch_fails(tmp_path):
    schedule = measure.resolution_schedule()
    write_record(tmp_path, 2 * schedule, ideal(schedule, 0.0))
    with pytest.raises(RecordError):
        measure.run("resolution", tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        measure.run("offset", tmp_path)


def test_truncated_record_fails(tmp_path):
    schedule = measure.offset_schedule()
    write_record(tmp_path, schedule[:200], ideal(schedule[:200], 0.0), geometric(0.3), 0.8 * schedule[:200])
    with pytest.raises(RecordError):
        measure.run("offset", tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "decisions.txt").write_text((CASES / "comparator_garbled.txt").read_text())
    with pytest.raises(RecordError):
        measure.run("resolution", tmp_path)


def repeat_rows(folder, wrong_first):
    """Each row written twice at one time, as ngspice does at a breakpoint.

    With wrong_first, the first copy carries the opposite decision, so only the
    last sample gives the right answer.
    """
    path = Path(folder) / "decisions.txt"
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if wrong_first:
            rows.append(" ".join([fields[0], "1.2" if float(fields[1]) < 0.6 else "0.0"] + fields[2:]))
        else:
            rows.append(line)
        rows.append(line)
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("wrong_first", [False, True])
def test_repeated_times_keep_the_last_sample(tmp_path, wrong_first):
    schedule = measure.overdrive_schedule()
    write_record(tmp_path, schedule, ideal(schedule, -0.05e-3))
    repeat_rows(tmp_path, wrong_first)
    figures = measure.run("overdrive", tmp_path)
    assert figures["trip_mv"] == pytest.approx(-0.05)
    assert figures["recovery_mv"] == pytest.approx(0.30)


def test_falling_time_fails(tmp_path):
    schedule = measure.overdrive_schedule()
    write_record(tmp_path, schedule, ideal(schedule, -0.05e-3))
    path = tmp_path / "decisions.txt"
    lines = path.read_text().splitlines()
    # rows 11 and 12 swapped, so time falls once
    lines[11], lines[12] = lines[12], lines[11]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="time falls"):
        measure.run("overdrive", tmp_path)
