"""Conversion figures of the whole-column bench from its record."""
import os
import sys

import numpy as np

from gencolumn.record import RecordError, intervals, read_wrdata, rising_edges, value_at

CODE_BITS = 12
COLUMNS = ("col", "ramp", "vg", "comp", "cmpin", "irun", "ihold", "valid", "vdda", "vddl") + tuple(
    f"code{bit}" for bit in range(CODE_BITS))


def reads(time, irun, ihold, vdda):
    """Ramp runs that follow an integrator hold step, in order.

    The level shifters can pass a short hold pulse while the supplies ramp, so the bench's
    reset and signal reads are the last two runs found."""
    holds = intervals(time, ihold, vdda / 2)
    runs = intervals(time, irun, vdda / 2)
    found = []
    for hold_start, hold_end in holds:
        later = [run for run in runs if run[0] >= hold_end]
        if later:
            found.append(later[0])
    return found


def check_start(time, ramp, col, start, period):
    """The ramp must start above col, one count into a read.

    Between the hold switch opening and the run switch closing the ramp swings by tens of
    millivolts, below the column and back, and settles within the first count."""
    inside = np.nonzero((time >= start + period))[0]
    if not len(inside):
        raise RecordError(f"read at {start:g} shorter than a count")
    first = inside[0]
    if ramp[first] - col[first] <= 0:
        raise RecordError(f"ramp below col one count into the read at {start:g}")


def column_at_decision(time, col, boundaries, start, end, counts):
    """col averaged over the count whose decision first reads low.

    The comparator's switches kick the ramp by several millivolts within every count, so the
    ramp dips below the column counts before the comparator decides; the column, which follows
    the ramp by a few per cent, is read where the conversion really crosses."""
    ends = [edge for edge in boundaries if start < edge <= end + 1e-12]
    stop = ends[counts]
    begin = ends[counts - 1] if counts else start
    inside = (time >= begin) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"no column samples in the deciding count of the read at {start:g}")
    return float(np.mean(col[inside]))


def decided_counts(boundaries, time, comp, threshold, start, end):
    """comp_out as the logic samples it at the end of every count of a read.

    The logic samples on the clk edge a buffer delay before ph_cmp rises, so we read
    comp_out a hundredth of a count ahead of each ph_cmp edge."""
    ends = [edge for edge in boundaries if start < edge <= end + 1e-12]
    ahead = 0.01 * float(np.median(np.diff(boundaries)))
    return [value_at(time, comp, edge - ahead) > threshold for edge in ends]


def counts_before_crossing(samples):
    if not samples or not samples[0]:
        raise RecordError("the comparator read low in the first count of a read")
    if all(samples):
        raise RecordError("the comparator never read low in a read")
    return samples.index(False)


def ramp_lsb(time, ramp, virtual_ground, start, end, period):
    """Drop per count of the voltage across C_int, fitted over a read after its first two counts.

    The OTA's input moves with its average load, and the comparator loads it in proportion to
    the ramp's distance from the column, so the ramp output falls a few per cent slower than the
    charge on C_int. At a crossing that distance is zero in both reads, so the code follows the
    charge, and the LSB is taken across the capacitor."""
    inside = (time >= start + 2 * period) & (time <= end - period)
    if np.count_nonzero(inside) < 10:
        raise RecordError("read too short for a slope")
    slope = np.polyfit(time[inside], ramp[inside] - virtual_ground[inside], 1)[0]
    drop = -slope * period
    if drop <= 0:
        raise RecordError("the ramp does not fall")
    return drop


def output_code(time, columns, vddl_level):
    valid = intervals(time, columns["valid"], vddl_level / 2)
    if not valid:
        raise RecordError("code_valid never rose")
    start, end = valid[-1]
    middle = 0.5 * (start + end)
    code = 0
    for bit in range(CODE_BITS):
        if value_at(time, columns[f"code{bit}"], middle) > vddl_level / 2:
            code |= 1 << bit
    if code & (1 << (CODE_BITS - 1)):
        code -= 1 << CODE_BITS
    return code


def measure(path):
    columns = read_wrdata(path, COLUMNS)
    time = columns["time"] if "time" in columns else next(iter(columns.values()))
    vdda = float(np.median(columns["vdda"]))
    vddl = float(np.median(columns["vddl"]))
    boundaries = rising_edges(time, columns["cmpin"], vddl / 2)
    if len(boundaries) < 3:
        raise RecordError("fewer than three counts")
    period = float(np.median(np.diff(boundaries)))
    found = reads(time, columns["irun"], columns["ihold"], vdda)
    if len(found) < 2:
        raise RecordError(f"{len(found)} reads found, two expected")
    (reset_start, reset_end), (signal_start, signal_end) = found[-2], found[-1]
    ramp, col, comp = columns["ramp"], columns["col"], columns["comp"]

    check_start(time, ramp, col, reset_start, period)
    check_start(time, ramp, col, signal_start, period)
    virtual_ground = columns["vg"]
    lsb = ramp_lsb(time, ramp, virtual_ground, signal_start, signal_end, period)
    reset_lsb = ramp_lsb(time, ramp, virtual_ground, reset_start, reset_end, period)
    output_lsb = ramp_lsb(time, ramp, np.zeros_like(ramp), signal_start, signal_end, period)

    reset_counts = counts_before_crossing(
        decided_counts(boundaries, time, comp, vddl / 2, reset_start, reset_end))
    signal_counts = counts_before_crossing(
        decided_counts(boundaries, time, comp, vddl / 2, signal_start, signal_end))
    step = (column_at_decision(time, col, boundaries, reset_start, reset_end, reset_counts)
            - column_at_decision(time, col, boundaries, signal_start, signal_end, signal_counts))
    code = output_code(time, columns, vddl)
    return {
        "code_error_lsb": abs(code - step / lsb),
        "code": code,
        "reset_crossing": reset_counts,
        "signal_crossing": signal_counts,
        "column_step_mv": step * 1e3,
        "lsb_mv": lsb * 1e3,
        "reset_lsb_mv": reset_lsb * 1e3,
        "output_drop_mv": output_lsb * 1e3,
        "lsb_change_pct": 100 * (lsb / reset_lsb - 1),
        "count_ns": period * 1e9,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "column.dat")
    try:
        figures = measure(path)
    except RecordError as error:
        print(f"column record: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
