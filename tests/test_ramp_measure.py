import numpy as np
import pytest

from gencolumn.ramp_measure import (COUNT, RampError, cds_gain_error_pct, crossing_count, drop_per_count, gain_error_pct,
                                    nearest_word, read_record, sample_counts)

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def line(drop, counts, start=1.51):
    return start - drop * np.arange(counts)


def test_known_line_gives_its_drop():
    assert drop_per_count(line(0.977e-3, 17)) == pytest.approx(0.977e-3, rel=1e-9)


def test_reference_pattern_cancels_over_whole_periods():
    pattern = np.tile([0.6, -0.25, -0.1, -0.05, -0.1, -0.05, -0.03, -0.02], 3)[:16] * 1e-3
    steps = 1e-3 + pattern
    samples = 1.5 - np.concatenate([[0], np.cumsum(steps)])
    assert drop_per_count(samples) == pytest.approx(1e-3, rel=1e-9)


def test_rising_ramp_reads_negative_and_is_refused():
    rising = line(-1e-3, 17)
    assert drop_per_count(rising) < 0
    with pytest.raises(RampError):
        nearest_word({15: drop_per_count(rising)})
    with pytest.raises(RampError):
        crossing_count(1.0 + 1e-3 * np.arange(100), 1.05)


def test_nearest_word_either_order():
    drops = {14: 0.9700e-3, 15: 0.9790e-3, 16: 0.9890e-3}
    assert nearest_word(drops) == 15
    assert nearest_word(dict(reversed(list(drops.items())))) == 15
    assert nearest_word({3: 0.99e-3, 4: 0.97e-3}) == 4


def test_crossing_is_interpolated():
    samples = line(1e-3, 100, start=1.5)
    assert crossing_count(samples, 1.4505) == pytest.approx(49.5, abs=1e-9)


def test_gain_error_of_a_known_slope():
    samples = line(1.01 / 1024, 800)
    assert gain_error_pct(samples, 1.45, 0.85) == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-6)
    samples = line(0.5 / 1024, 1400)
    assert gain_error_pct(samples, 1.45, 0.85) == pytest.approx(100.0, abs=1e-6)


def test_truncated_ramp_fails():
    with pytest.raises(RampError):
        crossing_count(line(1e-3, 300), 0.85)
    time, (ramp,) = read_record(CASES / "ramp_truncated.txt")
    assert drop_per_count(sample_counts(time, ramp, 0, 8)) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(RampError):
        sample_counts(time, ramp, 0, 20)


def test_garbled_or_missing_record_fails():
    with pytest.raises(RampError):
        read_record(CASES / "ramp_garbled.txt")
    with pytest.raises(RampError):
        read_record(CASES / "no_such_record.txt")
    with pytest.raises(RampError):
        read_record(CASES / "ramp_truncated.txt", ("ramp", "vg"))
    with pytest.raises(RampError):
        drop_per_count([1.5, np.nan, 1.4])


def test_count_sampling_phase():
    time = np.array([0.0, 100 * COUNT])
    ramp = np.array([1.5, 1.4])
    samples = sample_counts(time, ramp, 0, 3, phase=COUNT / 2)
    assert np.allclose(np.diff(samples), -1e-3)
    assert samples[0] == pytest.approx(1.5 - 0.5e-3)


def test_repeated_time_keeps_the_sample_after_the_event():
    # the case is written by tests/cases/ramp_repeated_time.py
    time, (ramp,) = read_record(CASES / "ramp_repeated_time.txt")
    assert np.all(np.diff(time) > 0)
    assert ramp[np.argmin(abs(time - 159e-9))] == pytest.approx(1.5 - 0.05e-3 * 159)
    # the repeated point is the last sample of the window
    assert drop_per_count(sample_counts(time, ramp, 0, 8)) == pytest.approx(1e-3, rel=1e-6)


def test_record_without_names_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("".join(f"{step * 1e-9:.6e} {1.5 - step * 5e-5:.6e}\n" for step in range(50)))
    with pytest.raises(RampError):
        read_record(path)


def test_cds_gain_of_a_known_slope():
    drop = 1.01 / 1024
    reset, signal = line(drop, 40, start=1.462), line(drop, 700, start=1.462)
    error = cds_gain_error_pct(reset, np.full(40, 1.45), signal, np.full(700, 0.85))
    assert error == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-6)
    # a signal read at half the slope: 0.612 V over it against 0.012 V over the reset read
    slow = line(0.5 / 1024, 1400, start=1.462)
    expected = 100 * ((0.612 / 0.5 - 0.012 / 1.01) / 0.6 - 1)
    assert cds_gain_error_pct(reset, np.full(40, 1.45), slow, np.full(1400, 0.85)) == pytest.approx(expected, abs=1e-6)


def test_cds_gain_ignores_a_start_offset_common_to_both_reads():
    drop = 0.99 / 1024
    reset, signal = line(drop, 40, start=1.47), line(drop, 700, start=1.47)
    error = cds_gain_error_pct(reset, np.full(40, 1.45), signal, np.full(700, 0.85))
    assert error == pytest.approx(100 * (1 / 0.99 - 1), abs=1e-6)


def test_cds_gain_refuses_swapped_or_short_reads():
    drop = 1 / 1024
    reset, signal = line(drop, 40, start=1.462), line(drop, 700, start=1.462)
    with pytest.raises(RampError):
        cds_gain_error_pct(signal, np.full(700, 0.85), reset, np.full(40, 1.45))
    with pytest.raises(RampError):
        cds_gain_error_pct(reset, np.full(40, 1.45), signal[:300], np.full(300, 0.85))
    with pytest.raises(RampError):
        cds_gain_error_pct(reset, np.full(39, 1.45), signal, np.full(700, 0.85))
