"""Slope and crossing measurements on a ramp record sampled once per count."""
import numpy as np

from gencolumn.record import RecordError, read_wrdata

COUNT = 20e-9
TARGET_DROP = 1.0 / 1024


class RampError(ValueError):
    """A ramp record that cannot give the asked figure."""


def read_record(path, names=("ramp",)):
    """Time and the named signals of a wrdata record with vector names and one time scale."""
    try:
        columns = read_wrdata(path, ("time",) + tuple(names))
    except RecordError as error:
        raise RampError(str(error)) from error
    return columns["time"], [columns[name] for name in names]


def sample_counts(time, value, start, counts, phase=19e-9):
    """Values at `phase` into each of `counts` counts from `start`."""
    moments = start + phase + COUNT * np.arange(counts)
    if counts < 2 or moments[0] < time[0] or moments[-1] > time[-1]:
        raise RampError(f"record ends before count {counts} from {start:g} s")
    return np.interp(moments, time, value)


def drop_per_count(samples):
    """Drop per count of a falling ramp from its end samples, in V (positive when falling).

    The reference recharges once every eight counts and leaves a pattern with that
    period on the ramp, so windows should span whole periods (8, 16, ... counts),
    where the end-to-end drop is free of it.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 3 or not np.all(np.isfinite(samples)):
        raise RampError("a slope needs at least three finite samples")
    return (samples[0] - samples[-1]) / (len(samples) - 1)


def nearest_word(drops, target=TARGET_DROP):
    """Trim word whose measured drop per count is nearest `target`."""
    if not drops:
        raise RampError("no word was measured")
    for word, drop in drops.items():
        if not np.isfinite(drop) or drop <= 0:
            raise RampError(f"word {word} has drop {drop:g} V per count, not a falling ramp")
    return min(sorted(drops), key=lambda word: abs(drops[word] - target))


def crossing_count(samples, level):
    """Fractional count at which a falling sampled ramp first passes below `level`."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2:
        raise RampError("a crossing needs at least two samples")
    if samples[0] <= level:
        raise RampError(f"ramp starts at {samples[0]:.4f} V, not above {level:.4f} V")
    below = np.nonzero(samples <= level)[0]
    if not len(below):
        raise RampError(f"ramp never reaches {level:.4f} V (lowest {samples.min():.4f} V)")
    after = below[0]
    before = after - 1
    return before + (samples[before] - level) / (samples[before] - samples[after])


def gain_error_pct(samples, high, low):
    """Codes between the crossings of `high` and `low` against 1024 codes per volt, in %."""
    if high <= low:
        raise RampError("the upper level must lie above the lower one")
    codes = crossing_count(samples, low) - crossing_count(samples, high)
    return 100.0 * (codes / (high - low) / 1024.0 - 1.0)


def read_crossing(ramp, column):
    """Fractional count and column level where a read's ramp first meets its column."""
    ramp = np.asarray(ramp, dtype=float)
    column = np.asarray(column, dtype=float)
    if ramp.shape != column.shape:
        raise RampError("ramp and column records differ in length")
    count = crossing_count(ramp - column, 0.0)
    return count, float(np.interp(count, np.arange(len(column)), column))


def cds_gain_error_pct(reset_ramp, reset_column, signal_ramp, signal_column):
    """Code of a reset read and a signal read against 1024 codes per volt of column step, in %.

    Each read is sampled once per count from its own start, as the counter counts it."""
    reset_count, reset_level = read_crossing(reset_ramp, reset_column)
    signal_count, signal_level = read_crossing(signal_ramp, signal_column)
    step = reset_level - signal_level
    if step <= 0:
        raise RampError(f"signal read column {signal_level:.4f} V is not below the reset read's {reset_level:.4f} V")
    return 100.0 * ((signal_count - reset_count) / step / 1024.0 - 1.0)
