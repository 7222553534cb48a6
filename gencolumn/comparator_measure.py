"""Comparator figures from the decisions of a bench record."""
import os
import sys
from pathlib import Path

import numpy as np

from gencolumn.record import RecordError, read_wrdata

COUNT = 20e-9
# sampled as the logic does, just before the next compare
DECISION_AT = 19.9e-9
# applied input read in the middle of compare
INPUT_AT = 3e-9

SETTLE_COUNTS = 112
SWEEP_COUNTS = 31
SWEEP = (-1.5e-3, 0.1e-3)
# The resolution sweep's 0.05 mV puts the trip within 0.025 mV, a quarter of the smallest step.
RESOLUTION_SWEEP = (-1.5e-3, 0.05e-3)
RESOLUTION_SWEEP_COUNTS = 61
RESOLUTION_STEPS = (1.0e-3, 0.7e-3, 0.5e-3, 0.4e-3, 0.3e-3, 0.2e-3, 0.15e-3, 0.1e-3)
CENTER_SPAN = (-0.9e-3, 0.9e-3)
OVERDRIVE = 0.5
OVERDRIVE_TESTS = (0.25e-3, 0.5e-3, 0.75e-3, 1.0e-3, 1.5e-3, 2.0e-3, 3.0e-3)
OFFSET_COUNTS = 256
# The ramp side lags the sweep by about 4 counts and at first falls from zero, so a sweep from
# -10.4 mV reads any trip from about -9 to +10 mV as a figure.
OFFSET_SWEEP = (-10.4e-3, 0.2e-3)
OFFSET_SWEEP_COUNTS = 104
# held after the sweep until the ramp side has settled, for the fraction that the preamp sees
OFFSET_HELD = 3.0e-3
OFFSET_HELD_COUNTS = 28
# where the source difference is zero and where it is held, both settled
ZERO_COUNTS = (232, 256)
HELD_COUNTS = (384, 388)
# preamp input difference read just before the strobe
PREAMP_AT = 6.2e-9
# a passive divider: the preamp cannot see more than the source difference
FRACTION_RANGE = (0.3, 1.0)
# The zero is only a zero if the column stands still against the held ramp source. A bench pixel whose
# floating diffusion droops moved the column by 0.28 mV over the zero window (ss_3v0_m20, at the default
# gmin), which this limit, a quarter of the sweep step, rejects.
ZERO_DRIFT = 0.05e-3
ZERO_EDGE_COUNTS = 6
UPDATE_EVERY = 16
# Updates read for the loop factor: the first ones are still in start-up, and the last one
# samples the preamp while the sweep starts.
FACTOR_UPDATES = (4, 15)
# In the runs the ratios of successive steps hold to a few percent down to steps of about 2 uV.
FACTOR_FLOOR = 2e-6
# end of the offset phase of the count that shares; in compare the triode gates follow the preamp output
CORRECTION_AT = 19.5e-9
# schedule and record must agree this well
TOLERANCE = 5e-6


def sample(time, signal, moments):
    moments = np.asarray(moments, dtype=float)
    if len(moments) and (moments[0] < time[0] or moments[-1] > time[-1]):
        raise RecordError("record ends before the last count")
    return np.interp(moments, time, signal)


def decisions(record, first, count):
    """comp_out at the end of counts first .. first+count-1, and the applied inputs."""
    time = record["time"]
    numbers = np.arange(first, first + count)
    high = sample(time, record["comp"], numbers * COUNT + DECISION_AT)
    level = sample(time, record["vddl"], numbers * COUNT + DECISION_AT) / 2
    inputs = sample(time, record["inp"], numbers * COUNT + INPUT_AT)
    return high > level, inputs


def check_schedule(inputs, expected):
    expected = np.asarray(expected, dtype=float)
    if len(inputs) != len(expected) or np.any(np.abs(inputs - expected) > TOLERANCE):
        raise RecordError("applied inputs differ from the schedule")


def trip_point(inputs, decided):
    """Trip of a rising sweep: midway between the last 0 and the first 1 after it."""
    decided = np.asarray(decided, dtype=bool)
    if np.any(np.diff(inputs) <= 0):
        raise RecordError("sweep does not rise")
    if decided.all() or not decided.any():
        raise RecordError("sweep has no crossing")
    if decided[0] or not decided[-1]:
        raise RecordError("sweep does not cross from 0 to 1")
    ones = np.nonzero(decided)[0]
    zeros = np.nonzero(~decided)[0]
    # a noisy sweep may toggle; the span from first 1 to last 0 brackets the trip
    low = min(ones[0], zeros[-1])
    high = max(ones[0], zeros[-1])
    return 0.5 * (inputs[low] + inputs[high])


def sweep_inputs(start, step, count):
    return start + step * np.arange(count)


def centers(step):
    """Centres of one step's pairs, spaced at most half the step, so that one lies within step/4 of any trip."""
    spacing = min(0.15e-3, step / 2)
    number = int(round((CENTER_SPAN[1] - CENTER_SPAN[0]) / spacing)) + 1
    return CENTER_SPAN[0] + spacing * np.arange(number)


def resolution_schedule():
    values = [0.0] * SETTLE_COUNTS
    values += list(sweep_inputs(*RESOLUTION_SWEEP, RESOLUTION_SWEEP_COUNTS))
    for step in RESOLUTION_STEPS:
        for center in centers(step):
            values += [center + step / 2, center - step / 2]
    return np.array(values)


def resolution_step(decided, inputs):
    """Smallest step whose pairs centred within step/4 of the trip all decide right, and every larger step too."""
    first = SETTLE_COUNTS
    last = first + RESOLUTION_SWEEP_COUNTS
    trip = trip_point(inputs[first:last], decided[first:last])
    index = last
    passed = {}
    for step in RESOLUTION_STEPS:
        tried = 0
        right = True
        for center in centers(step):
            if abs(center - trip) <= step / 4 + 1e-9:
                tried += 1
                right = right and bool(decided[index]) and not bool(decided[index + 1])
            index += 2
        if not tried:
            raise RecordError(f"trip {trip * 1e3:.3f} mV lies outside the centres of the {step * 1e3:.2f} mV step")
        passed[step] = right
    best = None
    for step in sorted(passed, reverse=True):
        if not passed[step]:
            break
        best = step
    if best is None:
        raise RecordError("the largest step was not resolved")
    return best, trip


def overdrive_schedule():
    values = [0.0] * SETTLE_COUNTS
    values += list(sweep_inputs(*SWEEP, SWEEP_COUNTS))
    for sign in (1, -1):
        for test in OVERDRIVE_TESTS:
            values += [-sign * OVERDRIVE, sign * test]
    return np.array(values)


def recovery(tests, trip):
    """Worst over both signs of the smallest input above which every test decided right.

    tests holds (applied input, decision) of each count after an overdrive of the other sign.
    """
    worst = None
    for sign in (1, -1):
        own = sorted(((sign * (applied - trip), decision) for applied, decision in tests
                      if sign * (applied - trip) > 0), key=lambda pair: pair[0])
        if not own:
            raise RecordError("no test of this sign")
        if not (own[-1][1] == (sign > 0)):
            raise RecordError("the largest test was decided wrong")
        smallest = own[-1][0]
        for magnitude, decision in reversed(own):
            if decision != (sign > 0):
                break
            smallest = magnitude
        worst = smallest if worst is None else max(worst, smallest)
    return worst


def overdrive_recovery(decided, inputs):
    first = SETTLE_COUNTS
    trip = trip_point(inputs[first:first + SWEEP_COUNTS], decided[first:first + SWEEP_COUNTS])
    index = first + SWEEP_COUNTS
    tests = [(inputs[index + 2 * number + 1], bool(decided[index + 2 * number + 1]))
             for number in range(2 * len(OVERDRIVE_TESTS))]
    return recovery(tests, trip), trip


def offset_schedule():
    values = [0.0] * OFFSET_COUNTS
    values += list(sweep_inputs(*OFFSET_SWEEP, OFFSET_SWEEP_COUNTS))
    values += [OFFSET_HELD] * OFFSET_HELD_COUNTS
    return np.array(values)


def corrections(record, updates):
    """Aux amp differential output after each update."""
    time = record["time"]
    moments = [UPDATE_EVERY * number * COUNT + CORRECTION_AT for number in range(1, updates + 1)]
    return sample(time, record["corr"], moments)


def preamp_inputs(record, count):
    """Ramp-side minus column-side preamp input just before the strobe of counts 0 .. count-1."""
    return sample(record["time"], record["pin"], np.arange(count) * COUNT + PREAMP_AT)


def input_fraction(pin):
    """Share of the source difference that the preamp sees, from the settled zero and held levels."""
    window = pin[ZERO_COUNTS[0]:ZERO_COUNTS[1]]
    drift = np.mean(window[-ZERO_EDGE_COUNTS:]) - np.mean(window[:ZERO_EDGE_COUNTS])
    if abs(drift) > ZERO_DRIFT:
        raise RecordError(f"the preamp's input drifts by {drift * 1e3:.3f} mV while the sources are equal")
    zero = np.mean(window)
    held = np.mean(pin[HELD_COUNTS[0]:HELD_COUNTS[1]])
    fraction = (held - zero) / OFFSET_HELD
    if not FRACTION_RANGE[0] <= fraction <= FRACTION_RANGE[1]:
        raise RecordError(f"the preamp sees {fraction:.3f} of the source difference")
    return fraction, zero


def loop_factor(values):
    """Share of the remaining correction taken per update, from the ratio of successive steps."""
    steps = np.diff(np.asarray(values[FACTOR_UPDATES[0] - 1:FACTOR_UPDATES[1]], dtype=float))
    ratios = [after / before for before, after in zip(steps[:-1], steps[1:]) if abs(before) >= FACTOR_FLOOR]
    if len(ratios) < 3:
        raise RecordError("the corrections move too little to read the loop factor")
    return 1.0 - float(np.median(ratios))


def offset_figures(record, decided, inputs):
    """Trip referred to the sources, through the preamp's inputs, so that the ramp side's lag drops out."""
    first = OFFSET_COUNTS
    last = first + OFFSET_SWEEP_COUNTS
    pin = preamp_inputs(record, len(inputs))
    fraction, zero = input_fraction(pin)
    # from the lowest point on, where the preamp's input rises with the sweep
    first += int(np.argmin(pin[first:last]))
    seen = (pin[first:last] - zero) / fraction
    trip = trip_point(seen, decided[first:last])
    figures = {"offset_mv": abs(trip) * 1e3, "trip_mv": trip * 1e3,
               "sweep_trip_mv": trip_point(inputs[first:last], decided[first:last]) * 1e3,
               "input_fraction": fraction}
    values = corrections(record, OFFSET_COUNTS // UPDATE_EVERY)
    figures["loop_factor"] = loop_factor(values)
    for number, value in enumerate(values, start=1):
        figures[f"correction_{number}"] = value * 1e3
    figures["column_level_v"] = float(sample(record["time"], record["lvl"], [first * COUNT])[0])
    figures.update(hold_level(record))
    return figures


def hold_level(record):
    """Hold capacitors' common mode against vsc where the offset is read."""
    moment = [OFFSET_COUNTS * COUNT]
    common = float(sample(record["time"], record["hcm"], moment)[0])
    reference = float(sample(record["time"], record["vsc"], moment)[0])
    return {"hold_common_mode_v": common, "vsc_v": reference,
            "hold_level_mv": (common - reference) * 1e3}


def run(bench, folder):
    if bench == "resolution":
        schedule = resolution_schedule()
    elif bench == "overdrive":
        schedule = overdrive_schedule()
    elif bench == "offset":
        schedule = offset_schedule()
    else:
        raise RecordError(f"unknown bench {bench}")
    required = ("comp", "vddl", "inp") + (("corr", "pin", "lvl", "hcm", "vsc") if bench == "offset" else ())
    record = read_wrdata(Path(folder) / "decisions.txt", required)
    decided, inputs = decisions(record, 0, len(schedule))
    check_schedule(inputs, schedule)
    figures = {}
    if bench == "resolution":
        step, trip = resolution_step(decided, inputs)
        figures["trip_mv"] = trip * 1e3
        figures["step_mv"] = step * 1e3
    elif bench == "overdrive":
        worst, trip = overdrive_recovery(decided, inputs)
        figures["trip_mv"] = trip * 1e3
        figures["recovery_mv"] = worst * 1e3
    else:
        figures = offset_figures(record, decided, inputs)
    return figures


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: comparator_measure resolution|overdrive|offset")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = run(argv[1], folder)
    except RecordError as error:
        print(f"comparator_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
