"""Conversion gain trim: per-word drops at 27 C and 3.3 V, then the chosen word at the point."""
import fcntl
import hashlib
import json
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
LEAD_IN = 20
SEGMENT = 16
SKIP = 6
WINDOW = 8
PHASE = COUNT / 3
EDGE = 0.1e-9
SOURCE_OHMS = 500
LOGIC_OHMS = 1000

# The supplies ramp from 0 and rst_n rises at 400 ns; the logic's synchroniser starts
# count 0 at 416.67 ns, holds off 256 counts and starts the row in count 256, as in the
# column bench. A row is the product's: 8 counts short, 8 hold, the reset read, 8 short,
# 8 hold and the signal read, each read opening with the 20-count pre-run.
RAMP_UP = 100e-9
FIRST_COUNT = 416.67e-9
HOLD_OFF = 256
SHORT = 8
HOLD = 8
PRE_RUN = 20
RESET_READ = 64
SIGNAL_READ = 672
REF_COUNT = 6
SAMPLE_COUNT = 14

VREF = 1.2
HIGH, LOW = 1.45, 0.85
GAP_TO_RESET = 0.025
VSTART = HIGH + GAP_TO_RESET
WORD_COLUMN = 1.40
LOGIC_LINES = ("cmp", "rst", "off", "smp", "shr", "hrst", "short", "hold", "run", "ref")

# Comparator lines load the driver as in the column: the gate loads of the phase driver
# bench less the input switches, which the ramp load holds. Every ramp line gets its wire.
DRIVER_LOADS = {
    "cmp": 14.6e-15, "cmp_b": 6.6e-15, "rst": 13.3e-15, "rst_b": 19.8e-15, "off": 9.8e-15, "off_b": 5.8e-15,
    "smp": 6e-15, "smp_b": 3e-15, "shr": 6e-15, "shr_b": 6e-15, "hrst": 12e-15, "hrst_b": 8e-15,
    "ishort": 8e-15, "ishort_b": 8e-15, "ihold": 8e-15, "ihold_b": 8e-15, "irun": 8e-15, "irun_b": 8e-15,
    "refa": 8e-15, "refa_b": 8e-15, "refb": 8e-15, "refb_b": 8e-15,
}


# Switch lines that the ramp and its load see, each with the logic line that it follows and
# whether it is inverted. The point runs replay the driver's edges on the ramp's lines, and
# give the load's lines trapezoids with the driver's delays and edge times.
RAMP_LINES = {
    "refa": ("ref", False), "refa_b": ("ref", True), "refb": ("ref", True), "refb_b": ("ref", False),
    "ishort": ("short", False), "ishort_b": ("short", True), "ihold": ("hold", False), "ihold_b": ("hold", True),
    "irun": ("run", False), "irun_b": ("run", True),
}
LOAD_LINES = {
    "cmp": ("cmp", False), "cmp_b": ("cmp", True), "rst": ("rst", False), "rst_b": ("rst", True),
    "off": ("off", False), "off_b": ("off", True),
}
BEFORE, AFTER = 0.5e-9, 4.5e-9
TEMPLATE_STEP = 0.05e-9
THIN = 0.01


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


def logic_points(spans, high):
    """PWL of a logic output from its high spans, with the logic's edges.

    A line that is high from the start rises with the supply."""
    if not spans:
        return [(0, 0)]
    points = [(0, 0), (RAMP_UP, high)] if spans[0][0] <= 0 else [(0, 0)]
    last = 0.0
    for start, end in spans:
        if start > 0:
            if start < last:
                raise RampError(f"logic span at {start:g} s overlaps the one before")
            points += [(start, 0), (start + EDGE, high)]
        if end is None:
            break
        points += [(end, high), (end + EDGE, 0)]
        last = end + EDGE
    return points


def logic_edges(spans, after=0.0):
    """Rising and falling edge times of a logic line after `after`."""
    rises = [start for start, _ in spans if start > after]
    falls = [end for _, end in spans if end is not None and end > after]
    return {"rise": rises, "fall": falls}


def thin(points, tolerance):
    """Fewest of `points` whose straight segments stay within `tolerance` of every point."""
    kept = [points[0]]
    anchor = 0
    for index in range(2, len(points)):
        (t0, v0), (t1, v1) = points[anchor], points[index]
        inside = points[anchor + 1:index]
        if any(abs(v0 + (v1 - v0) * (t - t0) / (t1 - t0) - v) > tolerance for t, v in inside):
            kept.append(points[index - 1])
            anchor = index - 1
    kept.append(points[-1])
    return kept


def edge_templates(time, waves, spans, vdd, after):
    """Each switch line around its logic line's edges, as a fraction of vdd.

    `waves` maps a switch line to its record and `spans` a logic line to its high spans; the
    median over every edge after `after` is kept, thinned to THIN of the swing."""
    grid = np.arange(-BEFORE, AFTER + TEMPLATE_STEP / 2, TEMPLATE_STEP)
    templates = {}
    for line, wave in waves.items():
        logic, inverted = {**RAMP_LINES, **LOAD_LINES}[line]
        templates[line] = {}
        for kind, times in logic_edges(spans[logic], after).items():
            times = [edge for edge in times if edge + AFTER <= time[-1]]
            if len(times) < 2:
                raise RampError(f"line {line} has {len(times)} {kind} edges in the record")
            median = np.median([np.interp(edge + grid, time, wave) for edge in times], axis=0) / vdd
            swing = median[-1] - median[0]
            if (swing if (kind == "rise") != inverted else -swing) < 0.9:
                raise RampError(f"line {line} does not switch its way at its logic line's {kind}")
            templates[line][kind] = thin(list(zip(grid, median)), THIN)
    return templates


def replay_points(spans, template, vdd, high_at_start):
    """PWL of a switch line from its logic line's spans and the driver's edges."""
    points = [(0, 0), (RAMP_UP, vdd)] if high_at_start else [(0, 0)]
    edges = sorted((time, kind) for kind, times in logic_edges(spans).items() for time in times)
    for time, kind in edges:
        shape = template[kind]
        start = time + shape[0][0]
        if start <= points[-1][0]:
            raise RampError(f"edge at {time:g} s overlaps the one before")
        points += [(time + offset, vdd * fraction) for offset, fraction in shape]
    return points


def crossing(shape, level):
    """Time at which an edge shape, rising or falling, passes `level` of vdd."""
    times = np.array([t for t, _ in shape])
    values = np.array([v for _, v in shape])
    if values[-1] < values[0]:
        values, level = -values, -level
    passed = np.nonzero(values >= level)[0]
    if not len(passed) or passed[0] == 0:
        raise RampError(f"an edge shape does not pass {abs(level):g} of vdd within its window")
    index = passed[0]
    return float(np.interp(level, values[index - 1:index + 1], times[index - 1:index + 1]))


def trapezoid(template):
    """Delay and 10 to 90 % time of a load line's edge at its logic line's rise, then at its fall.

    Each is the straight edge through the driver's 50 % point with the driver's 10 to 90 % time."""
    result = []
    for kind in ("rise", "fall"):
        shape = template[kind]
        edge = max(abs(crossing(shape, 0.9) - crossing(shape, 0.1)), 0.02e-9) / 0.8
        result.append((crossing(shape, 0.5) - edge / 2, edge))
    return result


def reads_schedule(read_lengths):
    """Integrator steps from the row start: short, hold and a run for each read.

    Each read runs its pre-run and then its length; a start is the read's first count."""
    steps = [(0, "run")]
    count = HOLD_OFF
    starts = []
    for length in read_lengths:
        steps += [(count, "short"), (count + SHORT, "hold"), (count + SHORT + HOLD, "run")]
        count += SHORT + HOLD
        starts.append(count)
        count += PRE_RUN + length
    return steps, starts, count


def logic_spans(steps, end, origin=FIRST_COUNT):
    """High spans of each logic output, as the column logic makes them, to the end of the run.

    The ring rests in the offset phase until count 0. The reference strobe is the reset
    phase of every count 6 of 8, the SC sample the offset phase of count 14 of 16 and the
    share the compare phase after it. The hold reset lasts until the first sample's count.
    The integrator lines change at the start of a count."""
    spans = {name: [] for name in LOGIC_LINES}
    spans["off"].append((0, count_start(0, origin)))
    spans["hrst"].append((0, count_start(SAMPLE_COUNT, origin)))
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


def includes(header, netlist, cells, benches=()):
    lines = [f".include {header}", f".include {netlist}"]
    for cell in cells:
        lines.append(f".include {ROOT / 'circuits' / (cell + '.spice')}")
    for part in benches:
        lines.append(f".include {ROOT / 'benches' / (part + '.spice')}")
    return "\n".join(lines) + "\n"


def supplies(vdd, vddl):
    text = ""
    for net, level in (("vdda", vdd), ("vddl", vddl)):
        text += f"V{net} {net} 0 {pwl([(0, 0), (RAMP_UP, level)])}\n"
    return text


def ramp_deck(header, netlist, vdd, vddl, temp, words, read_lengths, column, record, saved=("ramp", "vg"),
              templates=None, load_phases=True):
    """From a supply ramp through the hold-off, then a row with a read for each length in
    `read_lengths`.

    `words` is a list of (count, word) from the start of the last read; `column` a list of
    (time, level) for the column. Without `templates` the phase driver makes the switch lines
    from the logic's outputs; with them, sources replay its edges, and without `load_phases`
    the load's series switches stay closed."""
    steps, starts, end = reads_schedule(read_lengths)
    stop = count_start(end) + 2 * COUNT
    cells = ("bias", "ramp_reference", "ota", "integrator", "ramp", "phase_driver", "input_switches")
    text = f"* trim ramp\n{includes(header, netlist, cells, ('ramp_load',))}.options method=gear reltol=1e-3\n"
    text += supplies(vdd, vddl)

    # references from the chip, as in the column bench
    text += f"Vref vref_s 0 {pwl([(0, 0), (RAMP_UP, VREF)])}\nRref vref_s vref 1k\nCvref vref 0 1p\n"
    text += f"Vst vstart_s 0 {VSTART:.6g}\nRst vstart_s vstart 1k\nCst vstart 0 2p\n"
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

    spans = logic_spans(steps, end)
    if templates is None:
        # logic outputs at vddl through a buffer's resistance, into the phase driver
        for name in LOGIC_LINES:
            text += f"Vl_{name} l_{name} 0 {pwl(logic_points(spans[name], vddl))}\nRl_{name} l_{name} in_{name} {LOGIC_OHMS}\n"
        text += ("Xdrv vdda vddl 0 in_cmp in_rst in_off in_smp in_shr in_hrst in_short in_hold in_run in_ref "
                 "cmp cmp_b rst rst_b off off_b smp smp_b shr shr_b hrst hrst_b "
                 "ishort ishort_b ihold ihold_b irun irun_b refa refa_b refb refb_b phase_driver\n")
        text += "".join(f"Cl_{line} {line} 0 {load:.3g}\n" for line, load in DRIVER_LOADS.items())
    else:
        # the driver's edges, replayed
        for line, (logic, inverted) in RAMP_LINES.items():
            high = inverted != bool(spans[logic] and spans[logic][0][0] <= 0)
            text += f"V{line} {line} 0 {pwl(replay_points(spans[logic], templates[line], vdd, high))}\n"
        for line, (logic, inverted) in LOAD_LINES.items():
            if not load_phases:
                closed = inverted != (logic == "cmp")
                text += f"V{line} {line} 0 {pwl([(0, 0), (RAMP_UP, vdd if closed else 0)])}\n"
                continue
            (on, on_edge), (off, off_edge) = trapezoid(templates[line])
            idle, active = (vdd, 0) if inverted else (0, vdd)
            first = spans[logic][1][0] if logic == "off" else spans[logic][0][0]
            width = PHASE + off - on - on_edge
            text += (f"V{line} {line} 0 PULSE({idle:.6g} {active:.6g} {first + on:.6g} {on_edge:.4g} "
                     f"{off_edge:.4g} {width:.6g} {COUNT:.6g})\n")
    text += ("Xdut vdda vddl 0 vref vstart vcm ib_ota ib_ref trim4 trim3 trim2 trim1 trim0 "
             "refa refa_b refb refb_b ishort ishort_b ihold ihold_b irun irun_b rampout ramp\n")
    text += "Xload rampout col cmp cmp_b rst rst_b off off_b vdda 0 ramp_load\n"
    text += "* wire est., as in the column\nCw_ramp rampout 0 20f\nCw_vcm vcm 0 10f\nCw_vsc vsc 0 10f\n"
    vectors = {"ramp": "v(rampout)", "vg": "v(xdut.vg)", "col": "v(col)"}
    vectors.update({line: f"v({line})" for line in (*RAMP_LINES, *LOAD_LINES)})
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
    fall = count_start(HOLD_OFF + SHORT + HOLD + PRE_RUN + RESET_READ) + 2 * PHASE
    return [(0, HIGH), (fall, HIGH), (fall + 10e-9, level)]


def word_drops(directory, header, netlist):
    """Drop per count across C_int of each word segment of a signal read at 27 C and 3.3 V."""
    words = word_schedule()
    record = directory / "words.txt"
    length = LEAD_IN + SEGMENT * len(WORDS)
    lines = (*RAMP_LINES, *LOAD_LINES)
    text, starts = ramp_deck(header, netlist, 3.3, 1.2, 27, words, [RESET_READ, length],
                             row_column(WORD_COLUMN), record, saved=("ramp", "vg", *lines))
    run_deck(directory, "words", text)
    time, traces = read_record(record, ("ramp", "vg", *lines))
    across = traces[0] - traces[1]
    drops = []
    # Each window spans one reference period and ends before the next word is set.
    for index, word in words[1:]:
        samples = sample_counts(time, across, count_start(starts[-1] + index + SKIP), WINDOW + 1)
        drops.append((word, drop_per_count(samples)))
    steps, _, end = reads_schedule([RESET_READ, length])
    templates = edge_templates(time, dict(zip(lines, traces[2:])), logic_spans(steps, end), 3.3, count_start(8))
    return drops, templates


def corner_key(header, netlist):
    """Hash of what the word run depends on: the corner's models, the netlist, our circuits and code.

    The header's title, temperature and supply lines name the point and are left out, since
    the word run sets its own."""
    digest = hashlib.sha256()
    for line in Path(header).read_text().splitlines():
        if not line.lower().startswith(("*", ".temp", ".param")):
            digest.update(line.encode() + b"\n")
    sources = [Path(netlist), ROOT / "benches" / "ramp_load.spice"]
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


def read_templates(path):
    """Driver edges written by a word run: line, then rise and fall, each a list of (s, fraction of vdd)."""
    try:
        templates = json.loads(Path(path).read_text())
        checked = {}
        for line in (*RAMP_LINES, *LOAD_LINES):
            checked[line] = {}
            for kind in ("rise", "fall"):
                shape = [(float(time), float(value)) for time, value in templates[line][kind]]
                times = [time for time, _ in shape]
                if len(shape) < 2 or times != sorted(times) or abs(shape[-1][1] - shape[0][1]) < 0.9:
                    raise RampError(f"{path}: {line} {kind} is not an edge")
                checked[line][kind] = shape
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RampError(f"{path}: {error}") from None
    return checked


def corner_drops(directory, header, netlist):
    """Word drops and driver edges of the process corner, measured by the first of its points and
    read by the rest.

    The specification trims once at 27 C and 3.3 V for each process corner, and the points
    differ only in supply and temperature. Points may run at once, so they queue on a lock."""
    folder = directory.parent / f"trim_words_{corner_key(header, netlist)}"
    folder.mkdir(exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = folder / "drops.txt"
        edges = folder / "edges.json"
        if result.is_file() and edges.is_file():
            return read_drops(result), read_templates(edges), folder
        drops, templates = word_drops(folder, header, netlist)
        edges.write_text(json.dumps(templates))
        result.write_text("".join(f"{word} {drop:.9e}\n" for word, drop in drops))
        return drops, read_templates(edges), folder


def point_gain(directory, header, netlist, vdd, vddl, temp, word, templates):
    """Gain error of a reset read at HIGH and a signal read at LOW, each crossed at its column."""
    record = directory / "point.txt"
    text, starts = ramp_deck(header, netlist, vdd, vddl, temp, [(0, word)], [RESET_READ, SIGNAL_READ],
                             row_column(LOW), record, saved=("ramp", "col"), templates=templates)
    run_deck(directory, "point", text)
    time, (ramp, col) = read_record(record, ("ramp", "col"))
    # The latch decides at the end of compare, so the ramp is read there.
    decision = PHASE
    reset = [sample_counts(time, trace, count_start(starts[0]), PRE_RUN + RESET_READ, decision) for trace in (ramp, col)]
    signal = [sample_counts(time, trace, count_start(starts[1]), PRE_RUN + SIGNAL_READ, decision)
              for trace in (ramp, col)]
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
    measured, templates, folder = corner_drops(directory, header, netlist)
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
    error = point_gain(directory, header, netlist, vdd, vddl, temp, word, templates)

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
