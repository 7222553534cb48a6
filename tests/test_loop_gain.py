import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from gencolumn import loop_gain
from gencolumn.record import RecordError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(3, 10, 281)


def two_pole(gain, first, second):
    """A loop gain with two real poles (Hz), and its margin and crossing worked out by hand."""
    def loop(frequency):
        s = 1j * frequency
        return gain / ((1 + s / first) * (1 + s / second))
    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return loop, margin, crossing


def sides(loop, frequency):
    """Driver and sense impedances of a gate-loaded break, and the open-circuit gain that gives loop."""
    s = 2j * math.pi * frequency
    sense = 1 / (1e-9 + s * 20e-15)
    driver = 1 / (20e-6 + s * 60e-15)
    return loop(frequency) * (sense + driver) / sense, sense, driver


def write(path, names, columns):
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for index, frequency in enumerate(FREQUENCY):
        fields = [frequency]
        for name in names:
            fields += [columns[name][index].real, columns[name][index].imag]
        rows.append(" ".join(f"{field:.12e}" for field in fields))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_phase(folder, phase, loop):
    """The two records that the bench writes, for a loop with a known gain behind gate-loaded sides."""
    gain, sense, driver = sides(loop, FREQUENCY)
    # unit voltage in series: the sense gate sees 1/(1 + G + Zo/Zi), the output that less 1
    senp = 1 / (1 + gain + driver / sense)
    outp = senp - 1
    write(loop_gain.record_path(folder, "cmfb_loop", phase, "voltage"), loop_gain.VOLTAGE_COLUMNS,
          {"v(outp)": outp, "v(outn)": outp, "v(senp)": senp, "v(senn)": senp})
    # unit current into the break: part into the sense gate, the rest into the driver
    node = 1 / (1 / sense + (1 + gain) / driver)
    into_sense = node / sense
    into_driver = 1 - into_sense
    write(loop_gain.record_path(folder, "cmfb_loop", phase, "current"), loop_gain.CURRENT_COLUMNS,
          {"i(vbp)": into_driver, "i(vbn)": into_driver, "i(vsp)": into_sense, "i(vsn)": into_sense})


def test_resistive_loop():
    # an open-circuit gain of 10 behind 1 kOhm and 5 kOhm to ground, into a 2 kOhm sense load
    voltage, current = np.array([8.75]), np.array([22.4])
    assert loop_gain.combined_gain(voltage, current)[0] == pytest.approx(100 / 17, rel=1e-9)


def test_known_loop_is_recovered(tmp_path):
    loop, margin, crossing = two_pole(30.0, 5e6, 150e6)
    write_phase(tmp_path, "compare", loop)
    frequency, gain = loop_gain.phase_loop(tmp_path, "cmfb_loop", "compare")
    assert np.allclose(gain, loop(frequency), rtol=1e-9)
    found, at = loop_gain.phase_margin(frequency, gain)
    assert found == pytest.approx(margin, abs=0.05)
    assert at == pytest.approx(crossing, rel=0.005)


def test_voltage_injection_alone_reads_high(tmp_path):
    loop, margin, crossing = two_pole(30.0, 5e6, 150e6)
    write_phase(tmp_path, "compare", loop)
    frequency, columns = loop_gain.read_ac(loop_gain.record_path(tmp_path, "cmfb_loop", "compare", "voltage"),
                                           loop_gain.VOLTAGE_COLUMNS)
    voltage = loop_gain.voltage_gain(columns)
    near = np.argmin(np.abs(frequency - crossing))
    assert abs(voltage[near] / loop(frequency[near]) - 1) > 0.2
    found, _ = loop_gain.phase_margin(frequency, voltage)
    assert abs(found - margin) > 1.0


def test_half_and_double_gain_are_told_apart(tmp_path):
    loop, margin, _ = two_pole(30.0, 5e6, 150e6)
    for scale in (0.5, 2.0):
        write_phase(tmp_path, "compare", lambda frequency: scale * loop(frequency))
        found, _ = loop_gain.phase_margin(*loop_gain.phase_loop(tmp_path, "cmfb_loop", "compare"))
        assert abs(found - margin) > 5.0


def test_inverted_loop_fails(tmp_path):
    loop, _, _ = two_pole(30.0, 5e6, 150e6)
    write_phase(tmp_path, "compare", lambda frequency: -loop(frequency))
    with pytest.raises(RecordError, match="not negative feedback"):
        loop_gain.phase_margin(*loop_gain.phase_loop(tmp_path, "cmfb_loop", "compare"))


@pytest.mark.parametrize("order", [("compare", "reset", "offset"), ("offset", "reset", "compare"),
                                   ("reset", "offset", "compare")])
def test_worst_phase_is_printed(tmp_path, order):
    # second poles from high to low, so margins fall from the first phase named to the last
    expected = {}
    for phase, second in zip(order, (300e6, 150e6, 80e6)):
        loop, margin, crossing = two_pole(30.0, 5e6, second)
        write_phase(tmp_path, phase, loop)
        expected[phase] = (margin, crossing)
    figures = loop_gain.cmfb_figures(tmp_path)
    worst = order[-1]
    assert figures["cmfb_phase_margin_deg"] == pytest.approx(expected[worst][0], abs=0.05)
    assert figures["cmfb_unity_mhz"] == pytest.approx(expected[worst][1] / 1e6, rel=0.005)
    for phase in order:
        assert figures[f"cmfb_{phase}_deg"] == pytest.approx(expected[phase][0], abs=0.05)


@pytest.mark.parametrize("margins,worst", [({"compare": (54.0, 1.8e8), "reset": (42.0, 2.5e8)}, "reset"),
                                           ({"compare": (42.0, 1.8e8), "reset": (54.0, 2.5e8)}, "compare")])
def test_worst_of_two_either_order(margins, worst):
    assert loop_gain.worst_phase(margins) == worst


def test_nan_margin_fails():
    with pytest.raises(RecordError):
        loop_gain.worst_phase({"compare": (float("nan"), 1.8e8), "reset": (42.0, 2.5e8)})


def test_missing_record_fails(tmp_path):
    loop, _, _ = two_pole(30.0, 5e6, 150e6)
    for phase in ("compare", "reset"):
        write_phase(tmp_path, phase, loop)
    with pytest.raises(RecordError, match="offset.*no record"):
        loop_gain.cmfb_figures(tmp_path)


def test_cleared_records_fail(tmp_path):
    loop, _, _ = two_pole(30.0, 5e6, 150e6)
    for phase in loop_gain.PHASES:
        write_phase(tmp_path, phase, loop)
    loop_gain.clear(tmp_path)
    with pytest.raises(RecordError, match="no record"):
        loop_gain.cmfb_figures(tmp_path)


@pytest.mark.parametrize("case,message", [("loop_garbled.txt", "could not convert"),
                                          ("loop_short_row.txt", "fields"),
                                          ("loop_nan.txt", "not finite"),
                                          ("loop_unpaired.txt", "complex pairs")])
def test_bad_record_fails(tmp_path, case, message):
    loop, _, _ = two_pole(30.0, 5e6, 150e6)
    write_phase(tmp_path, "compare", loop)
    shutil.copy(CASES / case, loop_gain.record_path(tmp_path, "cmfb_loop", "compare", "voltage"))
    with pytest.raises(RecordError, match=message):
        loop_gain.phase_loop(tmp_path, "cmfb_loop", "compare")


def test_no_crossing_fails():
    loop, _, _ = two_pole(30.0, 5e6, 150e6)
    with pytest.raises(RecordError, match="no unity crossing"):
        loop_gain.phase_margin(FREQUENCY, loop(FREQUENCY) / 60)
    loop, _, _ = two_pole(1e6, 1e12, 2e12)
    with pytest.raises(RecordError, match="no unity crossing"):
        loop_gain.phase_margin(FREQUENCY, loop(FREQUENCY))


def test_nan_gain_fails():
    loop, _, _ = two_pole(30.0, 5e6, 150e6)
    gain = loop(FREQUENCY)
    gain[100] = complex("nan")
    with pytest.raises(RecordError, match="not finite"):
        loop_gain.phase_margin(FREQUENCY, gain)
