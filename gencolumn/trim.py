"""Conversion gain trim: per-word slopes at 27 C and 3.3 V, then the chosen word at the point."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gencolumn.spice import ROOT, SimulationError, run_deck
from gencolumn.ramp_measure import (COUNT, TARGET_DROP, RampError, drop_per_count, gain_error_pct,
                                    nearest_word, read_wrdata, sample_counts)

NOMINAL_WORD = 15
FIRST_WORDS = (15, 0, 31, 15)
SEGMENT = 24
SKIP = 7
LEAD_IN = 16
START_SKIP = 4
PRESETTLE = 30 * 160e-9
VREF = 1.2
VSTART = 1.51
HIGH, LOW = 1.45, 0.85
EDGE = 0.15e-9
SOURCE_OHMS = 500
# The switched capacitor takes a little more than vref*C_ref each cycle (switch
# and wiring charge). We take 4% from the typical transient to start the mirror
# gate near its final value, because it settles with a time constant of microseconds.
CHARGE_FACTOR = 1.04
REF_CLOCK = 1 / 160e-9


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


def reference_capacitor():
    text = (ROOT / "circuits" / "ramp_reference.spice").read_text()
    found = re.search(r"^XCref\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.M)
    if not found:
        raise SimulationError("C_ref not found in ramp_reference.spice")
    return found.group(1), found.group(2)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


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


def driven(name, net, points):
    return f"V{name} {net}_s 0 {pwl(points)}\nR{name} {net}_s {net} {SOURCE_OHMS}\n"


def includes(header, netlist):
    lines = [f".include {header}", f".include {netlist}"]
    for cell in ("ramp_reference", "ota", "integrator", "ramp"):
        lines.append(f".include {ROOT / 'circuits' / (cell + '.spice')}")
    lines.append(f".include {ROOT / 'benches' / 'ramp_load.spice'}")
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, vdd, vddl, temp, word):
    """DC estimate of the reference nodes, with a sink at X in place of the switched capacitor."""
    width, length = reference_capacitor()
    bits = "".join(f"Vt{bit} trim{bit} 0 {vddl if word >> bit & 1 else 0}\n" for bit in range(5))
    return f"""* reference start estimate
{includes(header, netlist)}Vdd vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vhi hi 0 {vdd}
Iref vdda ib_ref 1u
Vref vref 0 {VREF}
{bits}Xref vdda 0 vref ib_ref 0 hi hi 0 vgp vcp x x ramp_reference
Xdac vdda vddl 0 vgp vcp trim4 trim3 trim2 trim1 trim0 iout ramp_dac
Viout iout 0 1.6
Xcm cm 0 cap_cmim w={width} l={length}
Vcm cm 0 dc 0 ac 1
Isink x 0 dc 500n
.control
option temp={temp}
ac lin 1 1meg 1meg
let cref = abs(imag(i(vcm)))/(2*pi*1e6)
let isv = {CHARGE_FACTOR}*{REF_CLOCK}*{VREF}*cref
alter @isink[dc] = isv
op
let a = v(vgp)
let b = v(x)
let c = v(xref.ao)
let d = v(vcp)
echo "start vgp $&a"
echo "start x $&b"
echo "start ao $&c"
echo "start vcp $&d"
.endc
.end
"""


def ramp_deck(header, netlist, vdd, vddl, temp, words, counts, colref, start, record):
    """Presettle in hold, then a ramp of `counts` counts with the word schedule `words`."""
    run = PRESETTLE
    stop = run + counts * COUNT + 30e-9
    text = f"* trim ramp\n{includes(header, netlist)}.options method=gear reltol=1e-4\n"
    text += f"Vdd vdda 0 {vdd}\nVddl vddl 0 {vddl}\nVbias vbsup 0 {vdd}\n"
    text += "Iota vbsup ib_ota 1u\nIref vbsup ib_ref 1u\n"
    text += f"Vref vref_s 0 {VREF}\nRref vref_s vref {SOURCE_OHMS}\n"
    text += "Vcm vcm_s 0 1.6\nRcm vcm_s vcm 10k\n"
    text += f"Vst vstart_s 0 {VSTART}\nRst vstart_s vstart {SOURCE_OHMS}\n"
    text += f"Vcol colref_s 0 {pwl(colref)}\nRcol colref_s colref {SOURCE_OHMS}\n"

    # trim bits, switched in the reset phase of a segment's first count
    first = words[0][1]
    for bit in range(5):
        changes = [(run + index * COUNT + 10e-9, word >> bit & 1) for index, word in words]
        text += driven(f"t{bit}", f"trim{bit}", step_points(changes, 0, vddl, first >> bit & 1))

    # reference clock and the load's compare phase
    period = 8 * COUNT
    text += f"Vra refa_s 0 PULSE(0 {vdd} 7.07n {EDGE} {EDGE} 6.1n {period})\nRra refa_s refa {SOURCE_OHMS}\n"
    text += f"Vrab refa_b_s 0 PULSE({vdd} 0 7.07n {EDGE} {EDGE} 6.1n {period})\nRrab refa_b_s refa_b {SOURCE_OHMS}\n"
    text += f"Vrb refb_s 0 PULSE({vdd} 0 6.67n {EDGE} {EDGE} 6.91n {period})\nRrb refb_s refb {SOURCE_OHMS}\n"
    text += f"Vrbb refb_b_s 0 PULSE(0 {vdd} 6.67n {EDGE} {EDGE} 6.91n {period})\nRrbb refb_b_s refb_b {SOURCE_OHMS}\n"
    text += f"Vc cmp_s 0 PULSE(0 {vdd} {run + 0.2e-9:.6g} {EDGE} {EDGE} 6.1n 20n)\nRc cmp_s cmp {SOURCE_OHMS}\n"
    text += f"Vcb cmp_b_s 0 PULSE({vdd} 0 {run + 0.2e-9:.6g} {EDGE} {EDGE} 6.1n 20n)\nRcb cmp_b_s cmp_b {SOURCE_OHMS}\n"

    # hold while the reference settles, then run
    text += driven("sh", "ishort", [(0, 0)])
    text += driven("shb", "ishort_b", [(0, vdd)])
    text += driven("ho", "ihold", step_points([(run, 0)], 0, vdd, 1))
    text += driven("hob", "ihold_b", step_points([(run, 1)], 0, vdd, 0))
    text += driven("ru", "irun", step_points([(run + 0.4e-9, 1)], 0, vdd, 0))
    text += driven("rub", "irun_b", step_points([(run + 0.4e-9, 0)], 0, vdd, 1))

    text += ("Xdut vdda vddl 0 vref vstart vcm ib_ota ib_ref trim4 trim3 trim2 trim1 trim0 "
             "refa refa_b refb refb_b ishort ishort_b ihold ihold_b irun irun_b rampout ramp\n")
    text += "Xload rampout colref cmp cmp_b vdda 0 ramp_load\n"
    text += (f".ic v(xdut.vgp)={start['vgp']:.6g} v(xdut.x)={start['x']:.6g} "
             f"v(xdut.xref.ao)={start['ao']:.6g} v(xdut.vcp)={start['vcp']:.6g}\n")
    text += f""".control
option temp={temp}
save v(rampout)
tran 1n {stop:.6g}
wrdata {record} v(rampout)
.endc
.end
"""
    return text


def settle_estimate(directory, name, header, netlist, vdd, vddl, temp, word):
    output = run_deck(directory, name, settle_deck(header, netlist, vdd, vddl, temp, word))
    start = {}
    for node in ("vgp", "x", "ao", "vcp"):
        found = re.search(rf"^start {node} (\S+)", output, re.M)
        if not found:
            raise SimulationError(f"no start value of {node} in {name}.log")
        start[node] = float(found.group(1))
    return start


def word_drops(directory, name, header, netlist, start, schedule):
    """Drop per count of each segment of a ramp run at 27 C and 3.3 V."""
    # A run-in segment at the nominal word lets the start of the ramp settle.
    words = [(0, NOMINAL_WORD)] + [(LEAD_IN + index * SEGMENT, word) for index, word in enumerate(schedule)]
    counts = LEAD_IN + SEGMENT * len(schedule)
    record = directory / f"{name}.txt"
    run_deck(directory, name, ramp_deck(header, netlist, 3.3, 1.2, 27, words, counts,
                                        [(0, (HIGH + LOW) / 2)], start, record))
    time, (ramp,) = read_wrdata(record)
    drops = []
    # The window spans two reference periods and ends before the next word is set.
    for index, word in words[1:]:
        samples = sample_counts(time, ramp, PRESETTLE + (index + SKIP) * COUNT, SEGMENT - SKIP)
        drops.append((word, drop_per_count(samples)))
    return drops


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))

    # per-word slopes at 27 C and 3.3 V
    start = settle_estimate(directory, "start_trim", header, netlist, 3.3, 1.2, 27, NOMINAL_WORD)
    first = word_drops(directory, "words_first", header, netlist, start, FIRST_WORDS)
    nominal = [drop for word, drop in first if word == NOMINAL_WORD]
    drift = abs(nominal[-1] - nominal[0]) / nominal[0]
    drops = {}
    for word, drop in first:
        drops.setdefault(word, []).append(drop)
    drops = {word: float(np.mean(values)) for word, values in drops.items()}
    guess = predict_word(drops)
    near = [word for word in (guess - 1, guess, guess + 1) if 0 <= word <= 31]
    for word, drop in word_drops(directory, "words_near", header, netlist, start, near):
        drops[word] = drop
    word = nearest_word({word: drops[word] for word in near + [NOMINAL_WORD]})
    untrimmed = 100.0 * (drops[NOMINAL_WORD] / TARGET_DROP - 1.0)

    # the chosen word at the point's own supply and temperature
    start = settle_estimate(directory, "start_point", header, netlist, vdd, vddl, temp, word)
    counts = int((VSTART - LOW) / TARGET_DROP * 1.08) + 20
    # The load's column level stays between the two crossing levels. A column
    # that moves during the ramp changes its slope (see doc/notes/ramp-ota-kick.md).
    colref = [(0, (HIGH + LOW) / 2)]
    record = directory / "point.txt"
    run_deck(directory, "point", ramp_deck(header, netlist, vdd, vddl, temp, [(0, word)], counts,
                                           colref, start, record))
    time, (ramp,) = read_wrdata(record)
    samples = sample_counts(time, ramp, PRESETTLE + START_SKIP * COUNT, counts - START_SKIP)
    error = gain_error_pct(samples, HIGH, LOW)

    for measured in sorted(drops):
        print(f"word {measured:2d}: {units(measured)} units, {drops[measured] * 1e3:.5f} mV per count")
    print(f"word 15 drift over the first run {100 * drift:.3f} %")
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
