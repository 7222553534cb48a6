import fcntl

import numpy as np
import pytest

from gencolumn import trim
from gencolumn.ramp_measure import RampError


def test_units_of_words():
    assert trim.units(15) == 100
    assert trim.units(0) == 85
    assert trim.units(31) == 116
    with pytest.raises(ValueError):
        trim.units(32)


def test_prediction_from_a_known_line():
    drops = {word: 0.0101e-3 * trim.units(word) for word in (15, 0, 31)}
    assert trim.predict_word(drops) == 12
    drops = {word: 0.0095e-3 * trim.units(word) for word in (31, 0, 15)}
    assert trim.predict_word(drops) == 18


def test_prediction_refuses_a_reversed_trim():
    with pytest.raises(RampError):
        trim.predict_word({0: 1.1e-3, 31: 0.9e-3})
    with pytest.raises(RampError):
        trim.predict_word({15: 1e-3})


def test_word_schedule_drives_each_bit():
    points = trim.step_points([(1e-6, 1), (2e-6, 0)], 0, 1.2, 0)
    assert points == [(0, 0), (1e-6, 0), (1e-6 + trim.EDGE, 1.2), (2e-6, 1.2), (2e-6 + trim.EDGE, 0)]


def test_ramp_deck_sets_word_and_point(tmp_path):
    text, starts = trim.ramp_deck("head.spice", "net.spice", 3.0, 1.08, 85, [(0, 5), (24, 9)], [64, 48],
                                  [(0, 1.45)], tmp_path / "r.txt")
    assert ".include head.spice" in text and ".include net.spice" in text
    assert "ramp.spice" in text and "ota.spice" in text
    assert "phase_driver.spice" in text and "ramp_load.spice" in text and "input_switches.spice" in text
    assert "comparator.spice" not in text and "stdcell" not in text
    assert "option temp=85" in text
    assert "Vvdda vdda 0 PWL(0 0 1e-07 3)" in text
    # a cold start: no node is set, and every supply rises from zero
    assert ".ic" not in text
    assert "Vvddl vddl 0 PWL(0 0 1e-07 1.08)" in text and "Vref vref_s 0 PWL(0 0 1e-07 1.2)" in text
    assert starts == [trim.HOLD_OFF + trim.SHORT + trim.HOLD,
                      trim.HOLD_OFF + 2 * (trim.SHORT + trim.HOLD) + trim.PRE_RUN + 64]
    assert f"Vst vstart_s 0 {trim.HIGH + 0.025:g}" in text
    # bit 0 is high in both words, bit 1 falls and bit 3 rises at the second segment of the last read
    assert "Vt0 trim0_s 0 PWL(0 0 1e-07 1.08)" in text and "Vt4 trim4_s 0 PWL(0 0)" in text
    row = text.split("Vt3")[1].split("\n")[0]
    assert row.startswith(" trim3_s 0 PWL(0 0 ") and row.endswith("1.08)")
    change = float(row.split("PWL(")[1].split()[2])
    assert change == pytest.approx(trim.count_start(starts[1] + 24) + 10e-9)
    # the switch lines come from the phase driver, fed at vddl through a buffer's resistance
    assert "\nXdrv vdda vddl 0 in_cmp " in text and " phase_driver\n" in text
    assert "\nXload rampout col cmp cmp_b rst rst_b off off_b vdda 0 ramp_load\n" in text
    for name in trim.LOGIC_LINES:
        assert f"\nVl_{name} l_{name} 0 PWL(0 0" in text and f"\nRl_{name} l_{name} in_{name} 1000\n" in text
    assert "Vl_run l_run 0 PWL(0 0 1e-07 1.08 " in text
    for line in ("refa", "refa_b", "refb", "refb_b", "ishort", "ishort_b", "ihold", "ihold_b", "irun", "irun_b"):
        assert f"\nV{line} " not in text and f"\nCl_{line} {line} 0 " in text
    assert "Cw_ramp rampout 0 20f" in text


def test_reads_follow_the_product_row():
    steps, starts, end = trim.reads_schedule([64, 672])
    assert steps == [(0, "run"), (256, "short"), (264, "hold"), (272, "run"),
                     (356, "short"), (364, "hold"), (372, "run")]
    assert starts == [272, 372] and end == 1064


def spans_of(read_lengths):
    steps, _, end = trim.reads_schedule(read_lengths)
    return trim.logic_spans(steps, end), end


def test_logic_phases_tile_each_count():
    spans, end = spans_of([4, 4])
    # the ring rests in offset until count 0, then compare, reset and offset
    assert spans["off"][0] == (0, trim.count_start(0))
    for count in (0, 1, 100):
        start = trim.count_start(count)
        assert spans["cmp"][count] == pytest.approx((start, start + trim.PHASE))
        assert spans["rst"][count] == pytest.approx((start + trim.PHASE, start + 2 * trim.PHASE))
        assert spans["off"][count + 1] == pytest.approx((start + 2 * trim.PHASE, start + trim.COUNT))
    assert spans["hrst"] == [(0, pytest.approx(trim.count_start(14)))]


def test_strobes_fall_in_the_column_logic_counts():
    spans, _ = spans_of([4, 4])
    # reference in the reset phase of counts 6, 14, ...; sample in the offset phase of count 14 of 16;
    # share in the compare phase of the count after
    assert spans["ref"][0] == pytest.approx((trim.count_start(6) + trim.PHASE, trim.count_start(6) + 2 * trim.PHASE))
    assert spans["ref"][1][0] - spans["ref"][0][0] == pytest.approx(8 * trim.COUNT)
    assert spans["smp"][0] == pytest.approx((trim.count_start(14) + 2 * trim.PHASE, trim.count_start(15)))
    assert spans["shr"][0] == pytest.approx((trim.count_start(15), trim.count_start(15) + trim.PHASE))
    assert spans["smp"][1][0] - spans["smp"][0][0] == pytest.approx(16 * trim.COUNT)


def test_integrator_lines_follow_the_row():
    spans, _ = spans_of([64, 672])
    cs = trim.count_start
    assert spans["run"] == [(0, cs(256)), (cs(272), cs(356)), (cs(372), None)]
    assert spans["short"] == [(cs(256), cs(264)), (cs(356), cs(364))]
    assert spans["hold"] == [(cs(264), cs(272)), (cs(364), cs(372))]


def edges(points):
    """Half-swing times of a PWL's edges, and the level after each."""
    pairs = [((t0 + t1) / 2, v1) for (t0, _), (t1, v1) in zip(points, points[1:])
             if t1 - t0 == pytest.approx(trim.EDGE)]
    return [time for time, _ in pairs], [level for _, level in pairs]


def test_logic_line_follows_its_spans():
    spans = [(0, 1e-6), (2e-6, 3e-6), (4e-6, None)]
    run = trim.logic_points(spans, 1.2)
    assert run[:2] == [(0, 0), (trim.RAMP_UP, 1.2)]
    times, levels = edges(run)
    assert times == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6], abs=trim.EDGE)
    assert levels == [0, 1.2, 0, 1.2]
    assert [time for time, _ in run] == sorted(time for time, _ in run)
    late = trim.logic_points([(3e-6, 4e-6), (1e-6, 2e-6)][::-1], 1.08)
    assert late[0] == (0, 0) and late[1] == (1e-6, 0) and late[2] == (1e-6 + trim.EDGE, 1.08)
    assert trim.logic_points([], 1.2) == [(0, 0)]


def test_overlapping_logic_spans_fail():
    with pytest.raises(RampError):
        trim.logic_points([(1e-6, 2e-6), (1.5e-6, 3e-6)], 1.2)


def test_every_logic_line_reaches_the_driver():
    spans, end = spans_of([64, 672])
    assert set(spans) == set(trim.LOGIC_LINES)
    assert trim.count_start(end) > max(start for start, _ in spans["cmp"]) - 2 * trim.COUNT


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        trim.main()


def test_counts_from_another_origin():
    assert trim.count_start(0) == trim.FIRST_COUNT
    assert trim.count_start(3, 100e-9) == pytest.approx(160e-9)
    spans = trim.logic_spans([(0, "run")], 4, origin=100e-9)
    assert spans["hrst"] == [(0, pytest.approx(380e-9))] and spans["off"][0] == (0, 100e-9)
    assert spans["cmp"][1] == pytest.approx((120e-9, 120e-9 + trim.PHASE))


def corner_files(folder, temp, vdd, process="mos_tt"):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* corner temp={temp} vdd={vdd}\n.lib models.lib {process}\n.option seed=1\n.temp {temp}\n"
                      f".param vdd={vdd}\n.param vddl=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n")
    return header, netlist


def test_corner_key_follows_models_not_the_point(tmp_path):
    cold = corner_files(tmp_path / "a", -20, 3.0)
    hot = corner_files(tmp_path / "b", 85, 3.6)
    fast = corner_files(tmp_path / "c", -20, 3.0, "mos_ff")
    assert trim.corner_key(*cold) == trim.corner_key(*hot)
    assert trim.corner_key(*cold) != trim.corner_key(*fast)
    cold[1].write_text("* other cells\n")
    assert trim.corner_key(*cold) != trim.corner_key(*hot)


def step_edge(rising, delay=1e-9):
    low, high = (0.0, 1.0) if rising else (1.0, 0.0)
    return [(-trim.BEFORE, low), (delay, low), (delay + 0.3e-9, high), (trim.AFTER, high)]


def fake_templates():
    lines = {**trim.RAMP_LINES, **trim.LOAD_LINES}
    return {line: {"rise": step_edge(not inverted), "fall": step_edge(inverted)} for line, (_, inverted) in lines.items()}


def measured(folder, header, netlist):
    calls.append(folder)
    return [(word, 1e-3 + word * 1e-5) for _, word in trim.word_schedule()[1:]], fake_templates()


calls = []


def test_corner_words_run_once(tmp_path, monkeypatch):
    calls.clear()
    monkeypatch.setattr(trim, "word_drops", measured)
    first = corner_files(tmp_path / "spec" / "p1", -20, 3.0)
    second = corner_files(tmp_path / "spec" / "p2", 85, 3.6)
    drops, templates, folder = trim.corner_drops(first[0].parent, *first)
    again, _, same = trim.corner_drops(second[0].parent, *second)
    assert templates["refb"]["rise"][0] == (-trim.BEFORE, 1.0)
    assert len(calls) == 1 and same == folder and folder.parent == tmp_path / "spec"
    assert [word for word, _ in again] == [15, 0, 31, 15]
    assert [drop for _, drop in again] == pytest.approx([drop for _, drop in drops], rel=1e-8)
    other = corner_files(tmp_path / "spec" / "p3", -20, 3.0, "mos_ff")
    trim.corner_drops(other[0].parent, *other)
    assert len(calls) == 2


def test_corner_words_wait_for_the_first_point(tmp_path, monkeypatch):
    calls.clear()
    monkeypatch.setattr(trim, "word_drops", measured)
    header, netlist = corner_files(tmp_path / "spec" / "p1", -20, 3.0)
    folder = tmp_path / "spec" / f"trim_words_{trim.corner_key(header, netlist)}"
    folder.mkdir()
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        (folder / "drops.txt").write_text("".join(f"{word} 1.0e-3\n" for word in (15, 0, 31, 15)))
        (folder / "edges.json").write_text(__import__("json").dumps(fake_templates()))
    drops, _, _ = trim.corner_drops(header.parent, header, netlist)
    assert calls == [] and drops == [(15, 1e-3), (0, 1e-3), (31, 1e-3), (15, 1e-3)]


def test_garbled_or_foreign_word_figures_fail(tmp_path):
    path = tmp_path / "drops.txt"
    path.write_text("15 1.0e-3\n0 x\n31 1.1e-3\n15 1.0e-3\n")
    with pytest.raises(RampError):
        trim.read_drops(path)
    path.write_text("15 1.0e-3\n31 1.1e-3\n0 0.9e-3\n15 1.0e-3\n")
    with pytest.raises(RampError):
        trim.read_drops(path)
    path.write_text("15 1.0e-3\n0\n")
    with pytest.raises(RampError):
        trim.read_drops(path)


def test_garbled_or_missing_edges_fail(tmp_path):
    path = tmp_path / "edges.json"
    with pytest.raises(RampError):
        trim.read_templates(path)
    templates = fake_templates()
    path.write_text(__import__("json").dumps(templates))
    assert trim.read_templates(path)["irun_b"]["rise"][-1] == (trim.AFTER, 0.0)
    del templates["refa"]
    path.write_text(__import__("json").dumps(templates))
    with pytest.raises(RampError):
        trim.read_templates(path)
    templates = fake_templates()
    templates["cmp"]["fall"] = [(0.0, 1.0), (1e-9, 0.95)]
    path.write_text(__import__("json").dumps(templates))
    with pytest.raises(RampError):
        trim.read_templates(path)
    path.write_text("{not json")
    with pytest.raises(RampError):
        trim.read_templates(path)


def test_templates_follow_a_known_driver():
    # a driver that switches 1.2 ns after its logic line rises and 0.7 ns after it falls, in 0.4 ns
    spans = {"ref": [(100e-9, 106.67e-9), (260e-9, 266.67e-9), (420e-9, 426.67e-9)]}
    time = np.arange(0, 500e-9, 0.01e-9)
    wave = np.zeros_like(time)
    for start, end in spans["ref"]:
        wave = np.where((time > start + 1.0e-9) & (time < end + 0.9e-9), 3.3, wave)
        for centre, sign in ((start + 1.2e-9, 1), (end + 0.7e-9, -1)):
            ramp = np.clip((time - centre) / 0.4e-9 + 0.5, 0, 1)
            inside = np.abs(time - centre) < 0.2e-9
            wave = np.where(inside, 3.3 * (ramp if sign > 0 else 1 - ramp), wave)
    templates = trim.edge_templates(time, {"refa": wave}, spans, 3.3, 50e-9)
    (on, on_edge), (off, off_edge) = trim.trapezoid(templates["refa"])
    assert on + on_edge / 2 == pytest.approx(1.2e-9, abs=0.03e-9)
    assert off + off_edge / 2 == pytest.approx(0.7e-9, abs=0.03e-9)
    assert on_edge == pytest.approx(0.4e-9, abs=0.05e-9) and off_edge == pytest.approx(0.4e-9, abs=0.05e-9)
    # replayed at 3.0 V, each edge sits where the driver put it
    points = trim.replay_points(spans["ref"], templates["refa"], 3.0, False)
    assert max(value for _, value in points) == pytest.approx(3.0, abs=0.05)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert np.interp(260e-9 + 1.2e-9, times, values) == pytest.approx(1.5, abs=0.1)
    assert np.interp(266.67e-9 + 0.7e-9, times, values) == pytest.approx(1.5, abs=0.1)
    # an inverted driver is refused as the true line
    with pytest.raises(RampError):
        trim.edge_templates(time, {"refa": 3.3 - wave}, spans, 3.3, 50e-9)
