import math

import numpy as np
import pytest

from gencolumn.noise_estimate import (conversion_noise, integrated_current_variance,
                                      ktc_variance, sampled_difference_variance)
from gencolumn.record import RecordError

FREQ = np.logspace(2, 10, 161)


def test_white_difference_is_twice_the_band():
    # 1e-16 V^2/Hz behind a 100 MHz pole: noise bandwidth pi/2 * 100 MHz
    psd = 1e-16 / (1 + (FREQ / 1e8) ** 2)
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


def test_parts_add_up_in_either_order():
    white = np.full_like(FREQ, 1e-17)
    current = np.full_like(FREQ, 1e-27)
    times = {"reset": 0.26e-6, "signal": 2.3e-6, "between": 3.6e-6}
    spectra = {"column": (FREQ, white * 2), "preamp": (FREQ, white),
               "dac": (FREQ, current), "ota": (FREQ, white)}
    parts, total = conversion_noise(spectra, times, 8e-12, 300, 6e-9)
    assert total == pytest.approx(sum(parts.values()))
    assert parts["column"] == pytest.approx(2 * parts["preamp"], rel=1e-6)
    swapped = dict(spectra, column=(FREQ, white), preamp=(FREQ, white * 2))
    parts_swapped, total_swapped = conversion_noise(swapped, times, 8e-12, 300, 6e-9)
    assert total_swapped == pytest.approx(total)
    assert parts_swapped["preamp"] == pytest.approx(parts["column"])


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
