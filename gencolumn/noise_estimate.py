"""CDS noise of one conversion, estimated from .noise spectra.

ngspice has no periodic noise analysis, so we weight stationary spectra by the
sampling of a conversion. A noise that is sampled at two instants an interval
apart and subtracted has the variance of its spectrum weighted by
4 sin^2(pi f interval); the comparator's compare window adds a sinc^2 of its
length. A current integrated on a capacitor from a ramp start for a time T has
the variance of its spectrum weighted by (sin(pi f T) / (pi f C))^2.
"""
import math
import os
import sys

import numpy as np

from gencolumn.record import RecordError, read_wrdata
from gencolumn.spice import ROOT, SimulationError, run_deck, signoff_includes

BOLTZMANN = 1.380649e-23
DENSE_POINTS = 20000
OSCILLATIONS = 40


def _spectrum(freq, psd):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 4:
        raise RecordError("spectrum needs matching frequency and density arrays")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise RecordError("frequencies must rise from above 0")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise RecordError("a noise density is negative or not finite")
    return freq, psd


def _loglog(freq, psd, grid):
    floor = np.maximum(psd, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(floor)))


def _integrate(freq, psd, weight, average, interval):
    """Integral of psd*weight: dense below OSCILLATIONS/interval, averaged above."""
    corner = OSCILLATIONS / interval
    total = 0.0
    if corner > freq[0]:
        top = min(corner, freq[-1])
        grid = np.linspace(freq[0], top, DENSE_POINTS)
        total += np.trapezoid(_loglog(freq, psd, grid) * weight(grid), grid)
    if corner < freq[-1]:
        upper = freq[freq > corner]
        grid = np.concatenate(([max(corner, freq[0])], upper))
        total += np.trapezoid(_loglog(freq, psd, grid) * average(grid), grid)
    return total


def _window(freq, window):
    if not window:
        return np.ones_like(freq)
    return np.sinc(freq * window) ** 2


def sampled_difference_variance(freq, psd, interval, window=0.0):
    """Variance of v(t + interval) - v(t) for a one-sided voltage density psd (V^2/Hz)."""
    freq, psd = _spectrum(freq, psd)
    if interval <= 0:
        raise RecordError("interval must be positive")
    return _integrate(
        freq, psd,
        lambda f: 4 * np.sin(np.pi * f * interval) ** 2 * _window(f, window),
        lambda f: 2 * _window(f, window),
        interval)


def integrated_current_variance(freq, psd, duration, capacitance, window=0.0):
    """Variance of the voltage that a current density psd (A^2/Hz) leaves on a capacitor in duration."""
    freq, psd = _spectrum(freq, psd)
    if duration <= 0 or capacitance <= 0:
        raise RecordError("duration and capacitance must be positive")
    scale = 1.0 / (np.pi * capacitance) ** 2
    return _integrate(
        freq, psd,
        lambda f: scale * (np.sin(np.pi * f * duration) / f) ** 2 * _window(f, window),
        lambda f: scale * 0.5 / f ** 2 * _window(f, window),
        duration)


def ktc_variance(capacitance, kelvin):
    return BOLTZMANN * kelvin / capacitance


def conversion_noise(spectra, times, capacitance, kelvin, window):
    """Parts and total (V^2) for one conversion; times in s, spectra as (freq, psd)."""
    reset_time, signal_time, between = times["reset"], times["signal"], times["between"]
    parts = {}
    freq, psd = spectra["column"]
    parts["column"] = sampled_difference_variance(freq, psd, between, window)
    freq, psd = spectra["preamp"]
    parts["preamp"] = sampled_difference_variance(freq, psd, between, window)
    freq, psd = spectra["dac"]
    parts["dac"] = sum(integrated_current_variance(freq, psd, read, capacitance, window)
                       for read in (reset_time, signal_time))
    freq, psd = spectra["ota"]
    parts["ota"] = sum(sampled_difference_variance(freq, psd, read, window)
                       for read in (reset_time, signal_time))
    parts["ktc"] = 2 * ktc_variance(capacitance, kelvin)
    return parts, sum(parts.values())


def read_spectrum(path, column):
    columns = read_wrdata(path, (column,))
    names = list(columns)
    return columns[names[0]], columns[column] ** 2


PARTS = ("column", "dac", "ota", "preamp")
COUNT = 20e-9
COMPARE_WINDOW = 6e-9
INTEGRATOR_CAPACITANCE = 8e-12


def simulate(folder):
    """One .noise deck for each part, since the parts' operating points are found apart."""
    prelude = signoff_includes(skip=("bias", "column"))
    common = (ROOT / "benches" / "noise" / "common.sp").read_text()
    for part in PARTS:
        fragment = (ROOT / "benches" / "noise" / f"{part}.sp").read_text()
        run_deck(folder, f"noise_{part}", f"* noise of the {part}\n{prelude}{common}{fragment}.end\n")


def main(argv):
    try:
        folder = os.environ["SIGNOFF_DIR"]
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        if "--simulate" in argv:
            simulate(folder)
        spectra = {name: read_spectrum(os.path.join(folder, f"noise_{name}.dat"), "density")
                   for name in PARTS}
        # crossings near count 13 of the reset read; dark near 13, full scale near 1037
        worst = 0.0
        for case, signal_counts in (("dark", 13), ("full", 1037)):
            times = {"reset": 13 * COUNT, "signal": signal_counts * COUNT,
                     "between": (64 - 13 + 16 + signal_counts) * COUNT}
            parts, total = conversion_noise(spectra, times, INTEGRATOR_CAPACITANCE, kelvin,
                                            COMPARE_WINDOW)
            for name, value in parts.items():
                print(f"{case}_{name}_uv = {math.sqrt(value) * 1e6:.4g}")
            print(f"{case}_uv = {math.sqrt(total) * 1e6:.4g}")
            worst = max(worst, math.sqrt(total))
    except (RecordError, SimulationError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"cds_noise_uv = {worst * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
