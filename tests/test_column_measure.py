import pytest

from column_record import LSB, make_record
from gencolumn.column_measure import measure
from gencolumn.record import RecordError


def test_known_conversion(tmp_path):
    path = tmp_path / "column.dat"
    code = make_record(path)
    figures = measure(path)
    assert code == 102
    assert figures["code"] == 102
    assert figures["reset_crossing"] == 13
    assert figures["signal_crossing"] == 115
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)
    assert figures["column_step_mv"] == pytest.approx(102.4 * LSB * 1e3, rel=1e-3)
    assert figures["code_error_lsb"] == pytest.approx(0.4, abs=0.01)
    assert figures["count_ns"] == pytest.approx(20.0, rel=1e-3)
    assert figures["reset_lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)
    assert figures["lsb_change_pct"] == pytest.approx(0.0, abs=0.01)


def test_doubled_code_is_an_error(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, code=204)
    assert measure(path)["code_error_lsb"] == pytest.approx(101.6, abs=0.01)


def test_negative_code_decodes_as_twos_complement(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, code=-102)
    figures = measure(path)
    assert figures["code"] == -102
    assert figures["code_error_lsb"] == pytest.approx(204.4, abs=0.01)


def test_larger_signal_moves_crossing(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, signal_lsb=40.6)
    figures = measure(path)
    assert figures["signal_crossing"] == 53
    assert figures["code"] == 40


def test_slope_change_between_reads_keeps_its_sign(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, signal_slope=1.004)
    assert measure(path)["lsb_change_pct"] == pytest.approx(0.4, abs=0.02)
    make_record(path, signal_slope=0.996)
    assert measure(path)["lsb_change_pct"] == pytest.approx(-0.4, abs=0.02)


def test_lsb_is_the_charge_step_when_the_load_bends_the_ramp(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, load_bend=0.064)
    figures = measure(path)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=2e-3)
    assert figures["output_drop_mv"] == pytest.approx(LSB * 1e3 / 1.064, rel=2e-3)
    assert figures["code"] == 102
    assert figures["code_error_lsb"] < 1.0


def test_rising_ramp_fails(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, slope_sign=-1.0, code=0)
    with pytest.raises(RecordError):
        measure(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, drop_columns=("comp",))
    with pytest.raises(RecordError, match="comp"):
        measure(path)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, truncate_at=150)
    with pytest.raises(RecordError):
        measure(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        measure(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        measure(tmp_path / "none.dat")


def test_powerup_pulse_before_the_reads_is_passed_over(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, powerup_pulse=True)
    figures = measure(path)
    assert figures["reset_crossing"] == 13
    assert figures["signal_crossing"] == 115
    assert figures["code_error_lsb"] == pytest.approx(0.4, abs=0.01)


def test_kick_below_the_column_as_a_read_starts_is_passed_over(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, start_kick=7e-3)
    figures = measure(path)
    assert figures["code"] == 102
    assert figures["column_step_mv"] == pytest.approx(102.4 * LSB * 1e3, rel=1e-3)


def test_column_is_read_where_the_comparator_decides(tmp_path):
    # Kicks take the ramp below the column 6 counts before the decision in the reset read
    # and 15 in the signal read, where the column, following the ramp by 5 %, still sits
    # 0.3 and 0.75 LSB higher.
    path = tmp_path / "column.dat"
    make_record(path, count_kick=6 * LSB, signal_kick=15 * LSB, col_follow=0.05)
    figures = measure(path)
    assert figures["code"] == 102
    assert figures["column_step_mv"] == pytest.approx(102.4 * LSB * 1e3, abs=0.03 * LSB * 1e3)
    assert figures["code_error_lsb"] == pytest.approx(0.4, abs=0.03)


def test_ramp_below_the_column_a_count_in_fails(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, reset_gap_lsb=-0.5, code=0)
    with pytest.raises(RecordError, match="below col"):
        measure(path)


def test_trip_is_read_in_each_read_with_its_sign(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, reset_trip=0.4e-3, signal_trip=0.9e-3)
    figures = measure(path)
    assert figures["trip_reset_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["trip_signal_mv"] == pytest.approx(0.9, abs=0.01)
    assert figures["trip_mv"] == pytest.approx(0.9, abs=0.01)
    assert figures["trip_shift_mv"] == pytest.approx(0.5, abs=0.01)


def test_worst_trip_is_taken_from_either_read(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, reset_trip=0.9e-3, signal_trip=0.4e-3)
    figures = measure(path)
    assert figures["trip_mv"] == pytest.approx(0.9, abs=0.01)
    assert figures["trip_shift_mv"] == pytest.approx(-0.5, abs=0.01)
    make_record(path, reset_trip=-0.7e-3, signal_trip=0.2e-3)
    figures = measure(path)
    assert figures["trip_reset_mv"] == pytest.approx(-0.7, abs=0.01)
    assert figures["trip_mv"] == pytest.approx(0.7, abs=0.01)


def test_missing_preamp_output_fails(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, drop_columns=("pre",))
    with pytest.raises(RecordError, match="pre"):
        measure(path)


def test_crossing_in_the_pre_run_fails(tmp_path):
    # a 10 LSB gap is used up within the 20-count pre-run, so the counted read starts low
    path = tmp_path / "column.dat"
    make_record(path, reset_gap_lsb=10, code=0)
    with pytest.raises(RecordError, match="first count"):
        measure(path)


def test_preamp_output_of_the_wrong_sign_fails(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, preamp_sign=-1.0)
    with pytest.raises(RecordError, match="does not fall"):
        measure(path)


def test_ramp_running_on_after_the_read_is_not_counted(tmp_path):
    # the ramp runs on between rows; a crossing inside the read is found as before
    path = tmp_path / "column.dat"
    make_record(path, run_on=10)
    figures = measure(path)
    assert figures["signal_crossing"] == 115
    assert figures["code"] == 102


def test_signal_read_crossing_after_its_counted_compares_fails(tmp_path):
    # 12.5 + 118 LSB put the crossing at count 130 of a 128-count read, which the logic
    # clips; the ramp running on must not supply the crossing
    path = tmp_path / "column.dat"
    make_record(path, signal_lsb=118, run_on=10, code=103)
    with pytest.raises(RecordError, match="clips"):
        measure(path)


def test_signal_read_shorter_than_its_counts_fails(tmp_path):
    path = tmp_path / "column.dat"
    make_record(path, run_on=-5)
    with pytest.raises(RecordError, match="before its 128 counted"):
        measure(path)
