"""Reading ngspice wrdata records (wr_singlescale, wr_vecnames)."""
import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read_table(path):
    """Header names and the rows of numbers below them; blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: record too short")
    names = lines[0][1].split()
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return names, data


def read_wrdata(path, required=()):
    names, data = read_table(path)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise RecordError(f"{path}: time falls")
    # ngspice can write a breakpoint twice; the later sample is the one after the event
    data = data[np.append(step > 0, True)]
    if len(data) < 2:
        raise RecordError(f"{path}: record too short")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    return columns


def rising_edges(time, signal, level):
    """Times where signal crosses level upwards, interpolated."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def intervals(time, signal, level):
    """(start, end) pairs of the spans where signal is above level."""
    starts = list(rising_edges(time, signal, level))
    ends = list(falling_edges(time, signal, level))
    if signal[0] > level:
        starts.insert(0, time[0])
    if signal[-1] > level:
        ends.append(time[-1])
    if len(starts) != len(ends):
        raise RecordError("unpaired edges")
    return list(zip(starts, ends))


def value_at(time, signal, when):
    if when < time[0] or when > time[-1] or math.isnan(when):
        raise RecordError(f"time {when:g} outside the record")
    return float(np.interp(when, time, signal))
