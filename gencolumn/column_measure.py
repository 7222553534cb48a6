"""Conversion figures of the whole-column bench from its record."""
import os
import sys

import numpy as np

from gencolumn.record import RecordError, intervals, read_wrdata, rising_edges, value_at

CODE_BITS = 12
PRE_RUN_COUNTS = 20
# counted compares of the reset and the signal read, as the logic counts them
READ_COUNTS = (64, 128)
COLUMNS = ("col", "ramp", "vg", "comp", "cmpin", "irun", "ihold", "pre", "valid", "vdda", "vddl") + tuple(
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


def counted_ends(boundaries, start, end, counts):
    """Ends of the pre-run and of the counted compares of a read.

    The ramp runs on after a read, so a crossing after the read's last counted compare is
    one that the logic clips, and it is not looked for."""
    ends = [edge for edge in boundaries if start < edge <= end + 1e-12]
    if len(ends) <= PRE_RUN_COUNTS:
        raise RecordError(f"read at {start:g} ends within its pre-run")
    if len(ends) < PRE_RUN_COUNTS + counts:
        raise RecordError(f"read at {start:g} ends before its {counts} counted compares")
    return ends[PRE_RUN_COUNTS - 1:PRE_RUN_COUNTS + counts]


def column_at_decision(time, col, ends, counts):
    """col averaged over the count whose decision first reads low.

    The comparator's switches kick the ramp within every count, so the ramp can dip below the
    column counts before the comparator decides; the column, which follows the ramp by a few
    per cent, is read where the conversion really crosses. ends[0] is the end of the pre-run."""
    inside = (time >= ends[counts]) & (time < ends[counts + 1])
    if np.count_nonzero(inside) < 2:
        raise RecordError("no column samples in the deciding count")
    return float(np.mean(col[inside]))


def decided_counts(time, comp, threshold, ends):
    """comp_out as the logic samples it at the end of every counted compare.

    The logic samples on the clk edge a buffer delay before ph_cmp rises, so we read
    comp_out a hundredth of a count ahead of each ph_cmp edge."""
    ahead = 0.01 * float(np.median(np.diff(ends)))
    return [value_at(time, comp, edge - ahead) > threshold for edge in ends[1:]]


def trip(time, distance, preamp, compares, crossing):
    """Ramp minus column at which the preamp's output crosses zero, around a read's decision.

    distance is averaged over the compare phase of the last count that decided high and of
    the first that decided low, the preamp's output difference is read as the compare phase
    ends, and the zero is interpolated between the two counts."""
    points = []
    for begin, end in compares[crossing:crossing + 2]:
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise RecordError(f"no samples in the compare phase at {begin:g}")
        points.append((float(np.mean(distance[inside])), value_at(time, preamp, end)))
    if len(points) < 2:
        raise RecordError("the read ends at its decision")
    (high_distance, high_output), (low_distance, low_output) = points
    if high_output <= low_output or high_distance <= low_distance:
        raise RecordError("the preamp output does not fall with the ramp at the decision")
    return high_distance - high_output * (high_distance - low_distance) / (high_output - low_output)


def compare_phases(time, compare, threshold, ends):
    """(start, end) of the compare phase of every counted count."""
    phases = intervals(time, compare, threshold)
    found = []
    for begin, finish in zip(ends[:-1], ends[1:]):
        inside = [phase for phase in phases if begin - 1e-12 <= phase[0] < finish]
        if not inside:
            raise RecordError(f"no compare phase in the count at {begin:g}")
        found.append(inside[0])
    return found


def counts_before_crossing(samples):
    if not samples or not samples[0]:
        raise RecordError("the comparator read low in the first count of a read")
    if all(samples):
        raise RecordError(f"the comparator never read low in the {len(samples)} counted "
                          "compares of a read, so the logic clips it")
    return samples.index(False)


def ramp_lsb(time, across, ends):
    """Drop per count of across, fitted to its mean over each counted count of a read.

    across is the voltage across C_int. The OTA's input moves with its average load, and the
    comparator loads it in proportion to the ramp's distance from the column, so the ramp output
    falls a few per cent slower than the charge on C_int. At a crossing that distance is zero in
    both reads, so the code follows the charge, and the LSB is taken across the capacitor. The
    switches kick the ramp at the same phase of every count, so a mean per count keeps the kicks
    out of the slope, where a fit to every sample would not."""
    means = []
    for begin, end in zip(ends[:-1], ends[1:]):
        inside = (time >= begin) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise RecordError(f"no samples in the count at {begin:g}")
        means.append(float(np.mean(across[inside])))
    if len(means) < 10:
        raise RecordError("read too short for a slope")
    drop = -np.polyfit(np.arange(len(means)), means, 1)[0]
    if drop <= 0:
        raise RecordError("the ramp does not fall")
    return float(drop)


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
    across = ramp - columns["vg"]
    distance = ramp - col
    crossings, steps, trips, lsbs, output_drops = [], [], [], [], []
    for start, end, read_counts in ((reset_start, reset_end, READ_COUNTS[0]),
                                    (signal_start, signal_end, READ_COUNTS[1])):
        ends = counted_ends(boundaries, start, end, read_counts)
        counts = counts_before_crossing(decided_counts(time, comp, vddl / 2, ends))
        crossings.append(counts)
        steps.append(column_at_decision(time, col, ends, counts))
        compares = compare_phases(time, columns["cmpin"], vddl / 2, ends)
        trips.append(trip(time, distance, columns["pre"], compares, counts - 1))
        lsbs.append(ramp_lsb(time, across, ends))
        output_drops.append(ramp_lsb(time, ramp, ends))
    step = steps[0] - steps[1]
    reset_lsb, lsb = lsbs
    code = output_code(time, columns, vddl)
    return {
        "code_error_lsb": abs(code - step / lsb),
        "code": code,
        "reset_crossing": crossings[0],
        "signal_crossing": crossings[1],
        "trip_reset_mv": trips[0] * 1e3,
        "trip_signal_mv": trips[1] * 1e3,
        "trip_mv": max(abs(trips[0]), abs(trips[1])) * 1e3,
        "trip_shift_mv": (trips[1] - trips[0]) * 1e3,
        "column_step_mv": step * 1e3,
        "lsb_mv": lsb * 1e3,
        "reset_lsb_mv": reset_lsb * 1e3,
        "output_drop_mv": output_drops[1] * 1e3,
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
