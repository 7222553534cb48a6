"""Slope and crossing measurements on a ramp record sampled once per count."""
import numpy as np

COUNT = 20e-9
TARGET_DROP = 1.0 / 1024


class RampError(ValueError):
    """A ramp record that cannot give the asked figure."""


def read_wrdata(path, columns=1):
    """Time and the first `columns` signals of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RampError(f"unreadable record {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 2 * columns:
        raise RampError(f"record {path} has {data.shape[0]} rows of {data.shape[1]} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RampError(f"time runs backwards in {path}")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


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
