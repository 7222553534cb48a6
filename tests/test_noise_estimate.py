import math
from pathlib import Path

import numpy as np
import pytest

from gencolumn.noise_estimate import (OPERATING_POINTS, check_operating_points, conversion_noise, group_densities,
                                      held_and_crossing_variance, integrated_current_variance,
                                      ktc_variance, loop_factor, loop_noise_factor, loop_residuals, read_logs,
                                      read_noise_raw, read_times, sampled_difference_variance,
                                      seen_fraction)
from gencolumn.record import RecordError

FREQ = np.logspace(2, 10, 161)
CASES = Path(__file__).parent / "cases"


def pole(density, corner):
    return density / (1 + (FREQ / corner) ** 2)


def test_white_difference_is_twice_the_band():
    # 1e-16 V^2/Hz behind a 100 MHz pole: noise bandwidth pi/2 * 100 MHz
    psd = pole(1e-16, 1e8)
    variance = sampled_difference_variance(FREQ, psd, 2e-6)
    assert variance == pytest.approx(2 * 1e-16 * math.pi / 2 * 1e8, rel=0.02)


def test_window_sets_the_noise_bandwidth():
    psd = np.full_like(FREQ, 1e-16)
    variance = sampled_difference_variance(FREQ, psd, 2e-6, window=5e-9)
    # sinc^2 of 5 ns has a noise bandwidth of 1/(2 * 5 ns)
    assert variance == pytest.approx(2 * 1e-16 / (2 * 5e-9), rel=0.03)


def test_integrated_white_current():
    psd = np.full_like(FREQ, 1e-26)
    variance = integrated_current_variance(FREQ, psd, 2e-6, 8e-12)
    assert variance == pytest.approx(1e-26 * 2e-6 / 2 / (8e-12) ** 2, rel=0.03)


def test_longer_read_integrates_more():
    psd = np.full_like(FREQ, 1e-26)
    short = integrated_current_variance(FREQ, psd, 1e-6, 8e-12)
    long = integrated_current_variance(FREQ, psd, 4e-6, 8e-12)
    assert long / short == pytest.approx(4, rel=0.05)


def test_flicker_is_cancelled_by_a_short_interval():
    psd = 1e-10 / FREQ
    near = sampled_difference_variance(FREQ, psd, 1e-7)
    far = sampled_difference_variance(FREQ, psd, 1e-5)
    assert near < far


def test_ktc():
    assert math.sqrt(ktc_variance(8e-12, 300)) == pytest.approx(22.75e-6, rel=0.01)


# frozen sample and crossing

def test_held_sample_of_a_single_pole():
    # white 1e-16 V^2/Hz behind a 1 MHz pole holds S0 * pi/2 * 1 MHz, whatever the interval
    held = pole(1e-16, 1e6)
    variance = held_and_crossing_variance(FREQ, held, np.zeros_like(FREQ), 600e-9)
    assert variance == pytest.approx(1e-16 * math.pi / 2 * 1e6, rel=0.02)


def test_crossing_sample_of_a_single_pole_through_the_window():
    crossing = pole(1e-16, 1e6)
    alone = held_and_crossing_variance(FREQ, np.zeros_like(FREQ), crossing, 600e-9)
    windowed = held_and_crossing_variance(FREQ, np.zeros_like(FREQ), crossing, 600e-9, 6e-9)
    assert alone == pytest.approx(1e-16 * math.pi / 2 * 1e6, rel=0.02)
    # a 6 ns window passes a 1 MHz band almost whole
    assert windowed == pytest.approx(alone, rel=0.02)


def test_same_source_held_and_crossing_is_a_difference():
    # one single-pole process sampled an interval apart: 2 sigma^2 (1 - exp(-2 pi fp interval))
    psd = pole(1e-16, 1e6)
    sigma2 = 1e-16 * math.pi / 2 * 1e6
    for interval in (100e-9, 600e-9):
        expected = 2 * sigma2 * (1 - math.exp(-2 * math.pi * 1e6 * interval))
        variance = held_and_crossing_variance(FREQ, psd, psd, interval)
        assert variance == pytest.approx(expected, rel=0.03)


def test_held_and_crossing_add_when_far_apart():
    held = pole(1e-16, 1e6)
    crossing = pole(3e-16, 4e6)
    both = held_and_crossing_variance(FREQ, held, crossing, 20e-6)
    expected = math.pi / 2 * (1e-16 * 1e6 + 3e-16 * 4e6)
    assert both == pytest.approx(expected, rel=0.03)
    swapped = held_and_crossing_variance(FREQ, crossing, held, 20e-6)
    assert swapped == pytest.approx(both, rel=0.01)


# offset loop

@pytest.mark.parametrize("beta, factor", [(0.3, 1 + 0.3 / 1.7), (0.75, 1.6)])
def test_loop_noise_factor(beta, factor):
    assert loop_noise_factor(beta) == pytest.approx(factor, rel=1e-9)


@pytest.mark.parametrize("beta", [0.3, 0.75])
def test_loop_noise_factor_matches_the_update(beta):
    # each update moves the correction beta of the way to the sampled noise; a compare sees
    # its own noise and the correction, which holds the past samples
    rng = np.random.default_rng(7)
    sampled = rng.standard_normal(100000)
    compared = rng.standard_normal(100000)
    correction, seen = 0.0, []
    for offset_phase, compare in zip(sampled, compared):
        seen.append(compare - correction)
        correction += beta * (offset_phase - correction)
    assert np.var(seen[1000:]) == pytest.approx(loop_noise_factor(beta), rel=0.03)


def settling(beta, kick=0.4, offset=-50.0, start=()):
    """Residuals (mV) of a loop that takes beta of the way per update, after a start-up."""
    residuals = [kick + offset * (1 - beta) ** step for step in range(12)]
    for update, value in enumerate(start):
        residuals[update] = value
    return residuals


@pytest.mark.parametrize("beta", [0.3, 0.75])
def test_loop_factor_from_residuals(beta):
    assert loop_factor(settling(beta)) == pytest.approx(beta, rel=1e-9)
    assert loop_factor([value * -2 for value in settling(beta)]) == pytest.approx(beta, rel=1e-9)


def test_loop_factor_skips_the_start_up():
    # the first updates move slowly while the hold settles, then the loop takes 0.3 per update
    residuals = settling(0.3, start=(-53.0, -48.2, -40.9))
    assert loop_factor(residuals) == pytest.approx(0.3, rel=1e-9)


def test_loop_factor_passes_over_the_settled_wander():
    # a fast loop is settled after five updates, then wanders by 0.05 mV
    residuals = settling(0.68)
    for update in range(6, 12):
        residuals[update] += 0.05 * (-1) ** update
    assert loop_factor(residuals) == pytest.approx(0.68, rel=0.02)


def test_loop_factor_tells_slow_from_fast():
    slow, fast = loop_factor(settling(0.2)), loop_factor(settling(0.6))
    assert slow == pytest.approx(0.2, rel=1e-9) and fast == pytest.approx(0.6, rel=1e-9)
    assert loop_noise_factor(fast) > loop_noise_factor(slow)


def test_loop_factor_reads_every_update_in_order():
    values = {f"loop_residual_{update}": value for update, value in enumerate(settling(0.3))}
    assert loop_factor(loop_residuals(values)) == pytest.approx(0.3, rel=1e-9)
    values.pop("loop_residual_7")
    with pytest.raises(RecordError):
        loop_residuals(values)


def test_loop_factor_refuses_a_loop_that_does_not_settle():
    with pytest.raises(RecordError):
        loop_factor([10.0] * 12)
    with pytest.raises(RecordError):
        loop_factor([10.0 * (-1.2) ** step for step in range(12)])
    with pytest.raises(RecordError):
        loop_factor(settling(0.3)[:5])
    with pytest.raises(RecordError):
        loop_noise_factor(2.0)


def test_loop_factor_refuses_a_failed_measure():
    residuals = settling(0.3)
    residuals[9] = 1000.0
    with pytest.raises(RecordError):
        loop_factor(residuals)
    residuals[9] = float("nan")
    with pytest.raises(RecordError):
        loop_factor(residuals)


def test_seen_fraction():
    assert seen_fraction(5e-12, 5.2e-12) == pytest.approx(0.9615, rel=1e-3)
    with pytest.raises(RecordError):
        seen_fraction(5.2e-12, 5e-12)


# one conversion

def spectra(column_pixel, column_sink, preamp):
    white = np.full_like(FREQ, 1e-17)
    return {"freq": FREQ,
            "column": column_pixel + column_sink,
            "column_shares": {"pixel": column_pixel, "sink": column_sink},
            "preamp": preamp, "dac": np.full_like(FREQ, 1e-27),
            "ota_hold": pole(1e-16, 1e6), "ota_run": white}


CAPS = {"c_int": 8e-12, "c_col": 5e-12, "c_ramp": 5e-12}


def test_parts_add_up_and_shares_follow_their_sources():
    white = np.full_like(FREQ, 1e-17)
    parts, shares = conversion_noise(spectra(white * 2, white, white), read_times(0), CAPS, 300,
                                     0.3, 1.0)
    assert parts["column"] == pytest.approx(shares["pixel"] + shares["sink"], rel=1e-6)
    assert shares["pixel"] == pytest.approx(2 * shares["sink"], rel=1e-6)
    swapped, swapped_shares = conversion_noise(spectra(white, white * 2, white), read_times(0), CAPS,
                                               300, 0.3, 1.0)
    assert swapped["column"] == pytest.approx(parts["column"], rel=1e-6)
    assert swapped_shares["sink"] == pytest.approx(shares["pixel"], rel=1e-6)
    assert parts["ktc"] == pytest.approx(2 * 300 * 1.380649e-23 * (1 / 8e-12 + 2 / 5e-12), rel=1e-6)


def test_preamp_part_carries_the_loop_and_the_fraction():
    white = np.full_like(FREQ, 1e-17)
    low, _ = conversion_noise(spectra(white, white, white), read_times(0), CAPS, 300, 0.3, 1.0)
    high, shares = conversion_noise(spectra(white, white, white), read_times(0), CAPS, 300, 0.75, 1.0)
    assert high["preamp"] / low["preamp"] == pytest.approx(1.6 / (1 + 0.3 / 1.7), rel=1e-6)
    assert shares["preamp_loop"] / shares["preamp_alone"] == pytest.approx(0.6, rel=1e-6)
    divided, _ = conversion_noise(spectra(white, white, white), read_times(0), CAPS, 300, 0.75, 0.8)
    assert divided["preamp"] / high["preamp"] == pytest.approx(1 / 0.64, rel=1e-6)


def test_full_scale_integrates_the_dac_longer():
    white = np.full_like(FREQ, 1e-17)
    dark, _ = conversion_noise(spectra(white, white, white), read_times(0), CAPS, 300, 0.3, 1.0)
    full, _ = conversion_noise(spectra(white, white, white), read_times(1024), CAPS, 300, 0.3, 1.0)
    # white current: variance grows with the sum of the two reads' lengths
    assert full["dac"] / dark["dac"] == pytest.approx((30 + 1054) / 60, rel=0.05)


def test_read_times():
    times = read_times(100)
    assert times["reset"] == pytest.approx(30 * 20e-9)
    assert times["signal"] == pytest.approx(130 * 20e-9)
    assert times["between"] == pytest.approx((54 + 16 + 130) * 20e-9)


# records

def test_noise_record_reads_devices():
    record = read_noise_raw(CASES / "noise_small.raw")
    assert sorted(record.devices) == ["x1.m1", "x2.r1"]
    assert record.freq[0] == 1e3 and record.freq[-1] == 1e7
    assert record.devices["x2.r1"][3] == pytest.approx((4e-8 / math.sqrt(2)) ** 2, rel=1e-9)
    assert record.inoise == pytest.approx(record.output / 4, rel=1e-9)


def test_groups_place_every_device():
    record = read_noise_raw(CASES / "noise_small.raw")
    groups = group_densities(record, {"a": ("x1.",), "b": ("x2.",)})
    assert groups["a"] + groups["b"] == pytest.approx(record.output, rel=1e-9)
    left = group_densities(record, {"a": ("x1.",)}, left_out=("x2.",))
    assert left["a"] == pytest.approx(groups["a"])
    with pytest.raises(RecordError):
        group_densities(record, {"a": ("x1.",)})
    with pytest.raises(RecordError):
        group_densities(record, {"a": ("x1.",), "b": ("x",)})


@pytest.mark.parametrize("name", ["noise_garbled.raw", "noise_truncated.raw",
                                  "noise_unbalanced.raw", "noise_missing.raw"])
def test_bad_noise_record_fails(name):
    with pytest.raises(RecordError):
        read_noise_raw(CASES / name)


def test_wrdata_record_is_not_a_noise_record():
    with pytest.raises(RecordError):
        read_noise_raw(CASES / "ramp_truncated.txt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        read_logs(tmp_path)


def test_unprinted_figure_fails(tmp_path):
    for part in ("column", "ota_hold", "ota_run", "preamp", "loop"):
        (tmp_path / f"noise_{part}.log").write_text("c_int = 8e-12\n")
    (tmp_path / "noise_loop.log").write_text("loop_residual_0 = $&residual_mv\n")
    with pytest.raises(RecordError):
        read_logs(tmp_path)


def test_negative_density_fails():
    psd = np.full_like(FREQ, 1e-16)
    psd[10] = -1e-16
    with pytest.raises(RecordError):
        sampled_difference_variance(FREQ, psd, 1e-6)


def test_nan_density_fails():
    psd = np.full_like(FREQ, 1e-16)
    psd[3] = float("nan")
    with pytest.raises(RecordError):
        sampled_difference_variance(FREQ, psd, 1e-6)


def test_truncated_spectrum_fails():
    with pytest.raises(RecordError):
        sampled_difference_variance(FREQ[:2], np.ones(2), 1e-6)


def test_operating_point_elsewhere_fails():
    values = {name: (low + high) / 2 for name, (low, high) in OPERATING_POINTS.items()}
    check_operating_points(values)
    for name, (low, high) in OPERATING_POINTS.items():
        for wrong in (low - 0.1 * (high - low) - 1e-3, high + 0.1 * (high - low) + 1e-3):
            with pytest.raises(RecordError):
                check_operating_points(dict(values, **{name: wrong}))
    with pytest.raises(RecordError):
        check_operating_points({name: value for name, value in values.items() if name != "col_v"})
