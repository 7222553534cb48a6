"""Conversion gain trim: per-word drops at 27 C and 3.3 V, then the chosen word at the point."""
import fcntl
import hashlib
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from gencolumn.spice import ROOT, SimulationError, run_deck
from gencolumn.ramp_measure import (COUNT, TARGET_DROP, RampError, cds_gain_error_pct, drop_per_count,
                                    read_record, sample_counts)

NOMINAL_WORD = 15
WORDS = (15, 0, 31, 15)
LEAD_IN = 16
SEGMENT = 16
SKIP = 6
WINDOW = 8
PHASE = COUNT / 3
EDGE = 0.3e-9
SOURCE_OHMS = 500

# The supplies ramp from 0 and rst_n rises at 400 ns; the logic's synchroniser starts
# count 0 at 416.67 ns, holds off 256 counts and starts the row in count 256, as in the
# column bench. A row is the product's: 8 counts short, 8 hold, a 64-count reset read,
# 8 short, 8 hold and the signal read.
RAMP_UP = 100e-9
RST_N = 400e-9
FIRST_COUNT = 416.67e-9
HOLD_OFF = 256
SHORT = 8
HOLD = 8
RESET_READ = 64
SIGNAL_READ = 672
REF_COUNT = 6
SAMPLE_COUNT = 14

VREF = 1.2
HIGH, LOW = 1.45, 0.85
GAP_TO_RESET = 0.012
VSTART = HIGH + GAP_TO_RESET
WORD_COLUMN = 1.40
LOGIC_LINES = ("cmp", "rst", "off", "smp", "shr", "hrst", "short", "hold", "run", "ref")

# The ramp's switch lines: the logic line each follows, whether inverted, and the phase
# driver's delay from that line's rise and from its fall to the switch line's half swing.
# Read from a run of benches/phase_driver.sp at tt, 3.3 V, 1.2 V and 27 C, its kit buffers
# driven through 100 ohm with 0.15 ns edges. Over 3.0 to 3.6 V they move by 0.3 ns at most.
# Each complement switches about 0.2 ns apart from its true line, and that skew moves the
# drop per count.
SWITCH_LINES = {
    "refa": ("ref", False, 1.68e-9, 0.81e-9),
    "refa_b": ("ref", True, 1.87e-9, 1.04e-9),
    "refb": ("ref", True, 0.62e-9, 2.08e-9),
    "refb_b": ("ref", False, 0.45e-9, 1.86e-9),
    "ishort": ("short", False, 1.51e-9, 0.68e-9),
    "ishort_b": ("short", True, 1.72e-9, 0.89e-9),
    "ihold": ("hold", False, 1.56e-9, 0.68e-9),
    "ihold_b": ("hold", True, 1.77e-9, 0.89e-9),
    "irun": ("run", False, 1.54e-9, 0.66e-9),
    "irun_b": ("run", True, 1.73e-9, 0.85e-9),
}


def units(word):
    """Unit devices that a trim word turns on: 85 fixed, 1, 2 and 4 binary, 8 and 16 in segments of 8."""
    if not 0 <= word <= 31:
        raise ValueError(f"trim word {word} is out of range")
    return 85 + word


def predict_word(drops, target=TARGET_DROP):
    """Word that a straight fit of drop against units puts nearest the target."""
    words = sorted(drops)
    if len(words) < 2:
        raise RampError("a prediction needs two measured words")
    gain, offset = np.polyfit([units(word) for word in words], [drops[word] for word in words], 1)
    if gain <= 0:
        raise RampError("drop does not grow with the trim word")
    return min(range(32), key=lambda word: abs(gain * units(word) + offset - target))


def count_start(count, origin=FIRST_COUNT):
    return origin + count * COUNT


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def step_points(changes, low, high, start_level):
    """PWL of a logic net that switches at the given times to the given states."""
    points = [(0, high if start_level else low)]
    level = start_level
    for time, state in changes:
        if state != level:
            points.append((time, high if level else low))
            points.append((time + EDGE, high if state else low))
            level = state
    return points


def switch_points(spans, line, high):
    """PWL of a ramp switch line from its logic line's high spans, at the driver's delays.

    A line that is high from the start rises with the supply."""
    _, inverted, after_rise, after_fall = SWITCH_LINES[line]
    edges = []
    for start, end in spans:
        if start > 0:
            edges.append((start + after_rise, not inverted))
        if end is not None:
            edges.append((end + after_fall, inverted))
    level = inverted != bool(spans and spans[0][0] <= 0)
    points = [(0, 0), (RAMP_UP, high)] if level else [(0, 0)]
    for time, state in sorted(edges):
        if state != level:
            points += [(time - EDGE / 2, high if level else 0), (time + EDGE / 2, high if state else 0)]
            level = state
    return points


def reads_schedule(read_lengths):
    """Integrator steps from the row start: short, hold and a run for each read."""
    steps = [(0, "run")]
    count = HOLD_OFF
    starts = []
    for length in read_lengths:
        steps += [(count, "short"), (count + SHORT, "hold"), (count + SHORT + HOLD, "run")]
        count += SHORT + HOLD
        starts.append(count)
        count += length
    return steps, starts, count


def logic_spans(steps, end, origin=FIRST_COUNT, rst_n=RST_N):
    """High spans of each logic output, as the column logic makes them, to the end of the run.

    The ring rests in the offset phase until count 0. The reference strobe is the reset
    phase of every count 6 of 8, the SC sample the offset phase of count 14 of 16 and the
    share the compare phase after it. The integrator lines change at the start of a count."""
    spans = {name: [] for name in LOGIC_LINES}
    spans["off"].append((0, count_start(0, origin)))
    spans["hrst"].append((0, rst_n))
    for count in range(end + 2):
        start = count_start(count, origin)
        spans["cmp"].append((start, start + PHASE))
        spans["rst"].append((start + PHASE, start + 2 * PHASE))
        spans["off"].append((start + 2 * PHASE, start + COUNT))
        if count % 8 == REF_COUNT:
            spans["ref"].append((start + PHASE, start + 2 * PHASE))
        if count % 16 == SAMPLE_COUNT:
            spans["smp"].append((start + 2 * PHASE, start + COUNT))
        if count % 16 == SAMPLE_COUNT + 1:
            spans["shr"].append((start, start + PHASE))
    bounds = [(count, phase) for count, phase in steps] + [(None, None)]
    for (count, phase), (following, _) in zip(bounds, bounds[1:]):
        spans[phase].append((0 if count == 0 else count_start(count, origin),
                             None if following is None else count_start(following, origin)))
    return spans


def includes(header, netlist, cells):
    lines = [f".include {header}", f".include {netlist}"]
    for cell in cells:
        lines.append(f".include {ROOT / 'circuits' / (cell + '.spice')}")
    return "\n".join(lines) + "\n"


def supplies(vdd, vddl):
    text = ""
    for net, level in (("vdda", vdd), ("vddl", vddl)):
        text += f"V{net} {net} 0 {pwl([(0, 0), (RAMP_UP, level)])}\n"
    return text


def ramp_deck(header, netlist, vdd, vddl, temp, words, read_lengths, column, record, saved=("ramp", "vg")):
    """From a supply ramp through the hold-off, then a row with a read for each length in
    `read_lengths`.

    `words` is a list of (count, word) from the start of the last read; `column` a list of
    (time, level) for the column."""
    steps, starts, end = reads_schedule(read_lengths)
    stop = count_start(end) + 2 * COUNT
    cells = ("bias", "ramp_reference", "ota", "integrator", "ramp")
    text = f"* trim ramp\n{includes(header, netlist, cells)}.options method=gear reltol=1e-3\n"
    text += supplies(vdd, vddl)

    # references from the chip, as in the column bench
    text += f"Vref vref_s 0 {pwl([(0, 0), (RAMP_UP, VREF)])}\nRref vref_s vref 1k\nCvref vref 0 1p\n"
    text += f"Vst vstart_s 0 {VSTART}\nRst vstart_s vstart 1k\nCst vstart 0 2p\n"
    text += f"Vcol col_s 0 {pwl(column)}\nRcol col_s col {SOURCE_OHMS}\n"

    # bias, the sink's output loaded by a diode
    text += "Xbias vdda 0 ib_sink ib_pre ib_aux ib_ota ib_ref vcm vsc bias\n"
    text += "Xib_sink ib_sink ib_sink 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"

    # trim bits, switched in the reset phase of a segment's first count
    # A bit that is set from the start rises with vddl. Held at 1.2 V from time 0, word 15
    # stopped the cold start at ff_3v6_m20, -20 C and 3.6 V.
    first = words[0][1]
    for bit in range(5):
        changes = [(count_start(starts[-1] + index) + 10e-9, word >> bit & 1) for index, word in words]
        points = step_points(changes, 0, vddl, first >> bit & 1)
        if first >> bit & 1:
            points[:1] = [(0, 0), (RAMP_UP, vddl)]
        text += f"Vt{bit} trim{bit}_s 0 {pwl(points)}\nRt{bit} trim{bit}_s trim{bit} {SOURCE_OHMS}\n"

    # switch lines as the phase driver makes them, with ideal edges
    spans = logic_spans(steps, end)
    for line, (logic, _, _, _) in SWITCH_LINES.items():
        text += f"V{line} {line} 0 {pwl(switch_points(spans[logic], line, vdd))}\n"
    text += ("Xdut vdda vddl 0 vref vstart vcm ib_ota ib_ref trim4 trim3 trim2 trim1 trim0 "
             "refa refa_b refb refb_b ishort ishort_b ihold ihold_b irun irun_b rampout ramp\n")
    text += "* wire est., as in the column\nCw_ramp rampout 0 20f\nCw_vcm vcm 0 10f\nCw_vsc vsc 0 10f\n"
    vectors = {"ramp": "v(rampout)", "vg": "v(xdut.vg)", "col": "v(col)"}
    text += f""".control
option temp={temp}
save {' '.join(vectors[name] for name in saved)}
tran 0.25n {stop:.6g} 0 5n uic
set wr_singlescale
set wr_vecnames
{chr(10).join(f'let {name} = {vectors[name]}' for name in saved)}
wrdata {record} {' '.join(saved)}
.endc
.end
"""
    return text, starts


def word_schedule():
    """(count, word) from the start of the signal read: a run-in at the nominal word, then WORDS."""
    return [(0, NOMINAL_WORD)] + [(LEAD_IN + index * SEGMENT, word) for index, word in enumerate(WORDS)]


def row_column(level):
    """Column at HIGH for the reset read, falling to `level` in the second short as a pixel's does."""
    fall = count_start(HOLD_OFF + SHORT + HOLD + RESET_READ) + 2 * PHASE
    return [(0, HIGH), (fall, HIGH), (fall + 10e-9, level)]


def word_drops(directory, header, netlist):
    """Drop per count across C_int of each word segment of a signal read at 27 C and 3.3 V."""
    words = word_schedule()
    record = directory / "words.txt"
    length = LEAD_IN + SEGMENT * len(WORDS)
    text, starts = ramp_deck(header, netlist, 3.3, 1.2, 27, words, [RESET_READ, length],
                             row_column(WORD_COLUMN), record)
    run_deck(directory, "words", text)
    time, (ramp, virtual_ground) = read_record(record, ("ramp", "vg"))
    across = ramp - virtual_ground
    drops = []
    # Each window spans one reference period and ends before the next word is set.
    for index, word in words[1:]:
        samples = sample_counts(time, across, count_start(starts[-1] + index + SKIP), WINDOW + 1)
        drops.append((word, drop_per_count(samples)))
    return drops


def corner_key(header, netlist):
    """Hash of what the word run depends on: the corner's models, the netlist, our circuits and code.

    The header's title, temperature and supply lines name the point and are left out, since
    the word run sets its own."""
    digest = hashlib.sha256()
    for line in Path(header).read_text().splitlines():
        if not line.lower().startswith(("*", ".temp", ".param")):
            digest.update(line.encode() + b"\n")
    sources = [Path(netlist)]
    sources += sorted((ROOT / "circuits").glob("*.spice")) + sorted((ROOT / "gencolumn").glob("*.py"))
    for path in sources:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:16]


def read_drops(path):
    drops = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise RampError(f"{path}:{number}: expected a word and a drop")
        try:
            drops.append((int(fields[0]), float(fields[1])))
        except ValueError as error:
            raise RampError(f"{path}:{number}: {error}") from None
    if [word for word, _ in drops] != [word for _, word in word_schedule()[1:]]:
        raise RampError(f"{path}: words differ from the schedule")
    return drops


def corner_drops(directory, header, netlist):
    """Word drops of the process corner, measured by the first of its points and read by the rest.

    The specification trims once at 27 C and 3.3 V for each process corner, and the points
    differ only in supply and temperature. Points may run at once, so they queue on a lock."""
    folder = directory.parent / f"trim_words_{corner_key(header, netlist)}"
    folder.mkdir(exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = folder / "drops.txt"
        if result.is_file():
            return read_drops(result), folder
        drops = word_drops(folder, header, netlist)
        result.write_text("".join(f"{word} {drop:.9e}\n" for word, drop in drops))
        return drops, folder


def point_gain(directory, header, netlist, vdd, vddl, temp, word):
    """Gain error of a reset read at HIGH and a signal read at LOW, each crossed at its column."""
    record = directory / "point.txt"
    text, starts = ramp_deck(header, netlist, vdd, vddl, temp, [(0, word)], [RESET_READ, SIGNAL_READ],
                             row_column(LOW), record, saved=("ramp", "col"))
    run_deck(directory, "point", text)
    time, (ramp, col) = read_record(record, ("ramp", "col"))
    # The latch decides at the end of compare, so the ramp is read there.
    decision = PHASE
    reset = [sample_counts(time, trace, count_start(starts[0]), RESET_READ, decision) for trace in (ramp, col)]
    signal = [sample_counts(time, trace, count_start(starts[1]), SIGNAL_READ, decision) for trace in (ramp, col)]
    return cds_gain_error_pct(*reset, *signal)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))

    # per-word drops at 27 C and 3.3 V
    measured, folder = corner_drops(directory, header, netlist)
    nominal = [drop for word, drop in measured if word == NOMINAL_WORD]
    drift = abs(nominal[-1] - nominal[0]) / nominal[0]
    drops = {}
    for word, drop in measured:
        drops.setdefault(word, []).append(drop)
    drops = {word: float(np.mean(values)) for word, values in drops.items()}
    word = predict_word(drops)
    untrimmed = 100.0 * (TARGET_DROP / drops[NOMINAL_WORD] - 1.0)

    words_cpu = cpu_seconds()

    # the chosen word at the point's own supply and temperature
    error = point_gain(directory, header, netlist, vdd, vddl, temp, word)

    for each in sorted(drops):
        print(f"word {each:2d}: {units(each)} units, {drops[each] * 1e3:.5f} mV per count across C_int")
    print(f"word 15 drift over the word read {100 * drift:.3f} %, words from {folder.name}")
    print(f"trim CPU {words_cpu / 60:.1f} min for the words, {(cpu_seconds() - words_cpu) / 60:.1f} min for the point")
    print(f"gain_error_pct = {abs(error):.4f}")
    print(f"gain_error_signed_pct = {error:.4f}")
    print(f"word = {word}")
    print(f"untrimmed_error_pct = {abs(untrimmed):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, RampError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
