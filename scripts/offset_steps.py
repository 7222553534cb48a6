#!/usr/bin/env python3
"""Where the time steps of an offset bench run fall within a count."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gencolumn.record import RecordError, read_wrdata  # noqa: E402

COUNT = 20e-9
# phase edges of benches/offset.sp, start of each 0.15 ns edge
EDGES = {
    "compare starts": 0.125e-9,
    "strobe": 6.392e-9,
    "reset starts": 6.7917e-9,
    "input moves": 8.0e-9,
    "reset ends": 13.0587e-9,
    "offset starts": 13.4583e-9,
    "offset ends": 19.7253e-9,
}


def windows():
    """Each edge owns the time from 0.1 ns before it to the next edge."""
    starts = sorted((at - 0.1e-9, name) for name, at in EDGES.items())
    bounds = []
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else starts[0][0] + COUNT
        bounds.append((name, start, end))
    return bounds


def phase_table(time, first, last):
    chosen = time[(time >= first * COUNT) & (time < last * COUNT)]
    counts = last - first
    phase = np.mod(chosen - windows()[0][1], COUNT) + windows()[0][1]
    rows = []
    for name, start, end in windows():
        inside = chosen[(phase >= start) & (phase < end)]
        steps = len(inside) / counts
        rows.append((name, start, end, steps))
    return rows, len(chosen) / counts


def fine_histogram(time, first, last, bin_width):
    chosen = time[(time >= first * COUNT) & (time < last * COUNT)]
    phase = np.mod(chosen, COUNT)
    edges = np.arange(0, COUNT + bin_width / 2, bin_width)
    histogram, _ = np.histogram(phase, bins=edges)
    return edges, histogram / (last - first)


def per_count(time, total_counts):
    index = np.floor(time / COUNT).astype(int)
    return np.bincount(index[index < total_counts], minlength=total_counts)


def slow_decisions(record, first, last, start=7.4e-9, level=0.6):
    """Decisions at 19.9 ns, and for each 0 the time comp_out falls back and the steps from start to that fall."""
    time, comp = record["time"], record["comp"]
    ones = 0
    falls = []
    steps = []
    for number in range(first, last):
        inside = (time >= number * COUNT + 7.0e-9) & (time < number * COUNT + 19.9e-9)
        phase = time[inside] - number * COUNT
        value = comp[inside]
        if len(value) < 2:
            raise RecordError(f"count {number} has no record after the strobe")
        if value[-1] >= level:
            ones += 1
            continue
        down = np.nonzero((value[:-1] >= level) & (value[1:] < level))[0]
        if not len(down):
            continue
        index = down[0]
        fall = phase[index] + (phase[index + 1] - phase[index]) * (value[index] - level) / (value[index] - value[index + 1])
        falls.append(fall)
        window = phase[(phase >= start) & (phase <= fall)]
        steps.extend(np.diff(window))
    return ones, np.array(falls), np.array(steps)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="decisions.txt of a run")
    parser.add_argument("--first", type=int, default=32, help="first count of the phase table")
    parser.add_argument("--last", type=int, default=256, help="count after the last")
    parser.add_argument("--bin", type=float, default=0.25e-9, help="fine histogram bin, s")
    parser.add_argument("--fine", action="store_true", help="print the fine histogram too")
    parser.add_argument("--latch", action="store_true", help="print the late 0 decisions and their steps too")
    args = parser.parse_args(argv)
    try:
        record = read_wrdata(args.record)
    except RecordError as error:
        print(f"offset_steps: {error}", file=sys.stderr)
        return 1
    time = record["time"]
    total = int(round(time[-1] / COUNT))
    print(f"time points {len(time)}, counts {total}")
    steps = per_count(time, total)
    print("| Counts | Steps a count, mean | Share of all |")
    print("|---|---|---|")
    for first, last in ((0, 5), (5, 10), (10, 16), (16, 32), (32, 128), (128, 256), (256, total)):
        if last > total or first >= last:
            continue
        print(f"| {first} to {last - 1} | {steps[first:last].mean():.0f} | "
              f"{steps[first:last].sum() / len(time) * 100:.1f} % |")
    sharing = [n for n in range(max(args.first, 1), args.last) if n % 16 == 15 or n % 16 == 0]
    plain = [n for n in range(args.first, args.last) if n not in sharing]
    print(f"counts {args.first} to {args.last - 1}: plain {steps[plain].mean():.0f} steps, "
          f"sample and share counts {steps[sharing].mean():.0f}")
    rows, mean = phase_table(time, args.first, args.last)
    print(f"| Window (counts {args.first} to {args.last - 1}) | From, ns | To, ns | Steps a count |")
    print("|---|---|---|---|")
    for name, start, end, count in rows:
        print(f"| {name} | {start * 1e9:.2f} | {end * 1e9:.2f} | {count:.1f} |")
    print(f"| all | | | {mean:.1f} |")
    if args.latch:
        try:
            ones, falls, latch_steps = slow_decisions(record, args.first, args.last)
        except RecordError as error:
            print(f"offset_steps: {error}", file=sys.stderr)
            return 1
        print(f"ones {ones} of {args.last - args.first}; late falls {len(falls)}", end="")
        if len(falls):
            print(f" at {falls.min() * 1e9:.2f} to {falls.max() * 1e9:.2f} ns; steps from 7.4 ns to the fall: "
                  f"median {np.median(latch_steps) * 1e12:.0f} ps, largest {latch_steps.max() * 1e12:.0f} ps", end="")
        print()
    if args.fine:
        edges, histogram = fine_histogram(time, args.first, args.last, args.bin)
        for start, value in zip(edges[:-1], histogram):
            print(f"{start * 1e9:7.2f} {value:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
