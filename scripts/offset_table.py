#!/usr/bin/env python3
"""Offset, CPU time, time points and iterations of each sample of an offset bench run."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gencolumn import comparator_measure as measure  # noqa: E402
from gencolumn.record import RecordError, read_wrdata  # noqa: E402

FIELDS = {
    "cpu_s": r"Transient analysis time = ([0-9.eE+-]+)",
    "iterations": r"Transient iterations = (\d+)",
    "points": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
}


def signed_trip(path):
    try:
        record = read_wrdata(path, ("comp", "vddl", "inp"))
        schedule = measure.offset_schedule()
        decided, inputs = measure.decisions(record, 0, len(schedule))
        first = measure.OFFSET_COUNTS
        return f"{measure.trip_point(inputs[first:], decided[first:]) * 1e3:+.1f}"
    except RecordError as error:
        return f"none ({error})"


def sample_row(folder):
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    row = {"sample": folder.name}
    for key, pattern in FIELDS.items():
        found = re.search(pattern, text)
        row[key] = found.group(1) if found else "-"
    record = folder / "decisions.txt"
    if row["rejected"] == "-" and row["points"] != "-" and record.is_file():
        # every accepted point is one row of the record
        accepted = sum(1 for line in record.read_text().splitlines()[1:] if line.strip())
        row["rejected"] = str(int(row["points"]) - accepted)
    post = folder / "post.log"
    found = re.search(r"offset_mv = ([0-9.eE+-]+)", post.read_text()) if post.is_file() else None
    row["offset_mv"] = found.group(1) if found else "none"
    row["trip_mv"] = signed_trip(folder / "decisions.txt")
    stop = re.search(r"(timestep too small[^\n]*|error[^\n]*)", text, re.IGNORECASE)
    row["stop"] = stop.group(1).strip() if stop else ""
    return row


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: offset_table.py RUN_FOLDER")
    folders = sorted((Path(argv[0]) / "spec" / "offset").glob("*_sample_*"),
                     key=lambda path: (path.name.rsplit("_sample_", 1)[0], int(path.name.rsplit("_", 1)[1])))
    if not folders:
        print(f"offset_table: no samples in {argv[0]}", file=sys.stderr)
        return 1
    print("| Sample | offset_mv | Trip, mV | CPU-s | Time points | Rejected | Iterations | Stop |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for folder in folders:
        row = sample_row(folder)
        print(f"| {row['sample']} | {row['offset_mv']} | {row['trip_mv']} | {row['cpu_s']} | {row['points']} | {row['rejected']} | "
              f"{row['iterations']} | {row['stop']} |")
        total += float(row["cpu_s"]) if row["cpu_s"] != "-" else 0.0
    print(f"total CPU-s {total:.0f}, mean {total / len(folders):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
