import numpy as np
import pytest

from gencolumn.ramp_measure import (COUNT, RampError, crossing_count, drop_per_count, gain_error_pct,
                                    nearest_word, read_wrdata, sample_counts)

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
    time, (ramp,) = read_wrdata(CASES / "ramp_truncated.txt")
    assert drop_per_count(sample_counts(time, ramp, 0, 8)) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(RampError):
        sample_counts(time, ramp, 0, 20)


def test_garbled_or_missing_record_fails():
    with pytest.raises(RampError):
        read_wrdata(CASES / "ramp_garbled.txt")
    with pytest.raises(RampError):
        read_wrdata(CASES / "no_such_record.txt")
    with pytest.raises(RampError):
        drop_per_count([1.5, np.nan, 1.4])


def test_count_sampling_phase():
    time = np.array([0.0, 100 * COUNT])
    ramp = np.array([1.5, 1.4])
    samples = sample_counts(time, ramp, 0, 3, phase=COUNT / 2)
    assert np.allclose(np.diff(samples), -1e-3)
    assert samples[0] == pytest.approx(1.5 - 0.5e-3)
