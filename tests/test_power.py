import numpy as np
import pytest

from gencolumn.power import analog_parts, average, logic_part
from gencolumn.record import RecordError

PERIOD = 20e-9
STEP = 0.5e-9


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def phase(count):
    return np.where(count % 1 < 1 / 3, 1.2, 0.0)


def column_record(path, signal_ua=100.0, other_ua=50.0, drop=()):
    time = np.arange(0, 200 * PERIOD, STEP)
    count = time / PERIOD
    hold = ((count >= 8) & (count < 16)) | ((count >= 88) & (count < 96))
    run = ((count >= 16) & (count < 80)) | (count >= 96)
    signal = (count >= 96) & (count < 96 + 32)
    columns = {
        "time": time,
        "ivdda": np.where(signal, signal_ua, other_ua) * 1e-6,
        "ivddl": np.where(signal, 10.0, 20.0) * 1e-6,
        "ipix": np.full_like(time, 5e-6),
        "cmpin": phase(count),
        "irun": np.where(run, 3.3, 0.0),
        "ihold": np.where(hold, 3.3, 0.0),
        "vdda": np.full_like(time, 3.3),
        "vddl": np.full_like(time, 1.2),
    }
    for name in drop:
        del columns[name]
    write(path, columns)


def logic_record(path, read_ua=80.0, other_ua=40.0, time=None):
    if time is None:
        time = np.arange(0, 60 * PERIOD, STEP)
    count = time / PERIOD
    run = (count < 5) | (count >= 21)
    read = (count >= 21) & (count < 29)
    write(path, {
        "time": time,
        "ilogic": np.where(read, read_ua, other_ua) * 1e-6,
        "cmp": phase(count),
        "run": np.where(run, 1.2, 0.0),
        "vddl": np.full_like(time, 1.2),
    })


def test_average_of_a_square_wave():
    time = np.arange(0, 10 * PERIOD + STEP / 2, STEP)
    current = np.where((time / PERIOD) % 1 < 0.25, 8e-6, 0.0)
    assert average(time, current, 0, 10 * PERIOD) == pytest.approx(2e-6, rel=0.02)


def test_average_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(RecordError):
        average(time, np.ones_like(time), 0.5e-6, 2e-6)


def test_analog_parts_take_the_signal_read(tmp_path):
    path = tmp_path / "power_column.dat"
    column_record(path)
    parts = analog_parts(path)
    assert parts["vdda_mw"] == pytest.approx(0.100 * 3.3, rel=0.02)
    assert parts["vddl_analog_mw"] == pytest.approx(0.010 * 1.2, rel=0.02)
    assert parts["column_line_mw"] == pytest.approx(0.005 * 3.3, rel=0.02)


def test_analog_parts_follow_the_current(tmp_path):
    path = tmp_path / "power_column.dat"
    column_record(path, signal_ua=50.0, other_ua=100.0)
    assert analog_parts(path)["vdda_mw"] == pytest.approx(0.050 * 3.3, rel=0.02)


def test_analog_record_without_a_column_fails(tmp_path):
    path = tmp_path / "power_column.dat"
    column_record(path, drop=("ivdda",))
    with pytest.raises(RecordError):
        analog_parts(path)


def test_logic_part_takes_the_read(tmp_path):
    path = tmp_path / "power_logic.dat"
    logic_record(path)
    assert logic_part(path)["logic_mw"] == pytest.approx(0.080 * 1.2, rel=0.02)
    logic_record(path, read_ua=40.0, other_ua=80.0)
    assert logic_part(path)["logic_mw"] == pytest.approx(0.040 * 1.2, rel=0.02)


def test_logic_part_on_step_points(tmp_path):
    # uneven steps, fine at each count's start, and a time written twice as at a breakpoint
    count = np.arange(60)
    fine = (count[:, None] + np.linspace(0, 0.1, 11)[None, :]).ravel()
    coarse = (count[:, None] + np.linspace(0.2, 1, 4, endpoint=False)[None, :]).ravel()
    time = np.sort(np.concatenate((fine, coarse, [25.0]))) * PERIOD
    path = tmp_path / "power_logic.dat"
    logic_record(path, time=time)
    assert logic_part(path)["logic_mw"] == pytest.approx(0.080 * 1.2, rel=0.02)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        logic_part(tmp_path / "power_logic.dat")


def test_truncated_logic_record_fails(tmp_path):
    path = tmp_path / "power_logic.dat"
    logic_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(RecordError):
        logic_part(path)
