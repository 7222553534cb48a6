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
import re
import sys
from pathlib import Path

import numpy as np

from gencolumn.decks import figures
from gencolumn.record import RecordError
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


def held_and_crossing_variance(freq, held, crossing, interval, window=0.0):
    """Variance of a crossing sample minus a sample held an interval earlier.

    The two densities are one source seen through two states of a circuit (hold and run), in
    phase where both pass it, so their cross term is 2 sqrt(held crossing) cos(2 pi f interval).
    The compare window weights the crossing sample only.
    """
    freq, held = _spectrum(freq, held)
    freq, crossing = _spectrum(freq, crossing)
    if interval <= 0:
        raise RecordError("interval must be positive")
    root = np.sqrt(held * crossing)

    def dense(f):
        gate = np.sinc(f * window) if window else np.ones_like(f)
        cross = np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(root, 1e-300))))
        hold = _loglog(freq, held, f)
        run = _loglog(freq, crossing, f)
        return hold + run * gate ** 2 - 2 * cross * gate * np.cos(2 * np.pi * f * interval)

    corner = OSCILLATIONS / interval
    total = 0.0
    if corner > freq[0]:
        grid = np.linspace(freq[0], min(corner, freq[-1]), DENSE_POINTS)
        total += np.trapezoid(dense(grid), grid)
    if corner < freq[-1]:
        grid = np.concatenate(([max(corner, freq[0])], freq[freq > corner]))
        total += np.trapezoid(_loglog(freq, held, grid)
                              + _loglog(freq, crossing, grid) * _window(grid, window), grid)
    return total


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
    if capacitance <= 0:
        raise RecordError("capacitance must be positive")
    return BOLTZMANN * kelvin / capacitance


LOOP_UPDATES = 12
# The first update starts from the hold reset, so its step is left out.
LOOP_SETTLED = 1
# Once settled, the residual wanders by about 0.05 mV from update to update,
# so only steps above this (mV at the preamp output) give a ratio.
LOOP_FLOOR_MV = 0.2
# the deck's level before a measure; a residual this large is a failed measure
LOOP_FAILED_MV = 1000


def loop_residuals(values):
    """Offset-phase residuals printed by the loop deck, in update order."""
    residuals = []
    for update in range(LOOP_UPDATES):
        name = f"loop_residual_{update}"
        if name not in values:
            raise RecordError(f"no {name}")
        residuals.append(values[name])
    return residuals


def loop_factor(residuals):
    """Loop factor per update from offset-phase residuals a whole update apart.

    A constant kick per update shifts every residual alike, so we take the ratio of successive
    steps above the floor. The loop's first updates are slower while the hold and the auxiliary
    amplifier settle, so the factor is the median of the last three ratios.
    """
    residuals = np.asarray(residuals, dtype=float)
    if residuals.shape != (LOOP_UPDATES,):
        raise RecordError("the loop factor needs a residual for each update")
    if not np.all(np.isfinite(residuals)) or np.any(np.abs(residuals) >= LOOP_FAILED_MV):
        raise RecordError("a residual is missing or its measure failed")
    steps = np.diff(residuals[LOOP_SETTLED:])
    ratios = [after / before for before, after in zip(steps[:-1], steps[1:])
              if abs(before) >= LOOP_FLOOR_MV and abs(after) >= LOOP_FLOOR_MV]
    if len(ratios) < 2:
        raise RecordError("the residual moves too little to read the loop factor")
    beta = 1 - float(np.median(ratios[-3:]))
    if not 0 < beta < 2:
        raise RecordError(f"loop factor {beta:.3g} is outside 0 to 2, where the loop settles")
    return beta


def loop_noise_factor(beta):
    """Noise power of the preamp and of the correction that holds its past samples."""
    if not 0 < beta < 2:
        raise RecordError(f"loop factor {beta:.3g} is outside 0 to 2")
    return 1 + beta / (2 - beta)


def seen_fraction(input_capacitance, port_capacitance):
    """Share of the column-to-ramp distance that the preamp sees after sharing charge."""
    if not 0 < input_capacitance <= port_capacitance:
        raise RecordError("the port capacitance must hold the input capacitor")
    return input_capacitance / port_capacitance


# ngspice ascii raw files of a noise1 plot

class NoiseRecord:
    def __init__(self, freq, output, devices, inoise=None):
        self.freq = freq
        self.output = output
        self.devices = devices
        self.inoise = inoise


def read_noise_raw(path):
    """Frequency, output density, input density and each device's output density (V^2/Hz)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no noise record")
    lines = path.read_text(errors="replace").splitlines()
    try:
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RecordError(f"{path}: not an ascii raw file") from None
    names = [line.split()[1] for line in lines[start:values - 1]]
    if len(names) != count:
        raise RecordError(f"{path}: {len(names)} variables listed, header says {count}")
    if not names or names[0] != "frequency":
        raise RecordError(f"{path}: not a noise spectrum")
    numbers = []
    for number, line in enumerate(lines[values:], start=values + 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line.strip()}'") from None
    if len(numbers) != points * count:
        raise RecordError(f"{path}: {len(numbers)} values for {points} points of {count}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    if "onoise_spectrum" not in columns:
        raise RecordError(f"{path}: no onoise_spectrum")
    freq = data[:, 0]
    output = data[:, columns["onoise_spectrum"][0]] ** 2
    inoise = (data[:, columns["inoise_spectrum"][0]] ** 2
              if "inoise_spectrum" in columns else None)
    # a device's total is named; its parts carry the total's name and a suffix
    contributors = [name for name in columns
                    if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in contributors
              if not any(name.startswith(other + "_") for other in contributors if other != name)]
    devices = {}
    for name in totals:
        if len(columns[name]) != 1:
            raise RecordError(f"{path}: device {name} listed twice")
        devices[name.split(".", 1)[1]] = data[:, columns[name][0]] ** 2
    if not devices:
        raise RecordError(f"{path}: no device densities")
    summed = sum(devices.values())
    if not np.allclose(summed, output, rtol=0.01, atol=0):
        raise RecordError(f"{path}: device densities do not add up to the output")
    _spectrum(freq, output)
    return NoiseRecord(freq, output, devices, inoise)


def group_densities(record, groups, left_out=()):
    """Output density of each group of devices, by instance path; every device must be placed."""
    sums = {name: np.zeros_like(record.freq) for name in groups}
    for device, psd in record.devices.items():
        placed = [name for name, prefixes in groups.items()
                  if any(device.startswith(prefix) for prefix in prefixes)]
        if len(placed) > 1:
            raise RecordError(f"device {device} is in groups {', '.join(placed)}")
        if placed:
            sums[placed[0]] += psd
        elif not any(device.startswith(prefix) for prefix in left_out):
            raise RecordError(f"device {device} is in no group")
    return sums


# one conversion

COUNT = 20e-9
COMPARE_WINDOW = 6e-9
PRE_RUN = 20
RESET_READ = 64
RESET_STEP = 16
# a 25 mV gap and a lag near 4 counts put the crossing about 30 counts after the ramp starts
CROSSING = 30
FULL_SCALE = 1024

BUDGETS_UV = {"ota": 140, "preamp": 200, "column": 150, "dac": 150, "ktc": 70}
TOTAL_LIMIT_UV = 350


def read_times(signal_counts):
    """Ramp start to crossing in each read, and crossing to crossing, in seconds."""
    reset = CROSSING * COUNT
    signal = (CROSSING + signal_counts) * COUNT
    between = (PRE_RUN + RESET_READ - CROSSING + RESET_STEP) * COUNT + signal
    return {"reset": reset, "signal": signal, "between": between}


def conversion_noise(spectra, times, caps, kelvin, beta, fraction, window=COMPARE_WINDOW):
    """Parts (V^2, referred to the column) of one conversion.

    spectra: freq and densities for column (and its shares), preamp (input-referred),
    dac (A^2/Hz), ota_hold and ota_run; caps: c_int, c_col, c_ramp in F.
    """
    freq = spectra["freq"]
    between = times["between"]
    parts, shares = {}, {}
    for name, psd in spectra["column_shares"].items():
        shares[name] = sampled_difference_variance(freq, psd, between, window)
    parts["column"] = sampled_difference_variance(freq, spectra["column"], between, window)
    bare = sampled_difference_variance(freq, spectra["preamp"], between, window)
    shares["preamp_alone"] = bare / fraction ** 2
    shares["preamp_loop"] = bare * (loop_noise_factor(beta) - 1) / fraction ** 2
    for name, psd in spectra.get("preamp_shares", {}).items():
        shares[f"preamp_{name}"] = (sampled_difference_variance(freq, psd, between, window)
                                    * loop_noise_factor(beta) / fraction ** 2)
    parts["preamp"] = shares["preamp_alone"] + shares["preamp_loop"]
    parts["dac"] = sum(integrated_current_variance(freq, spectra["dac"], times[read], caps["c_int"],
                                                   window)
                       for read in ("reset", "signal"))
    parts["ota"] = sum(held_and_crossing_variance(freq, spectra["ota_hold"], spectra["ota_run"],
                                                  times[read], window)
                       for read in ("reset", "signal"))
    parts["ktc"] = 2 * sum(ktc_variance(caps[name], kelvin) for name in ("c_int", "c_col", "c_ramp"))
    return parts, shares


# decks and their groups

DECKS = ("column", "preamp", "dac", "ota_hold", "ota_run", "loop")
COLUMN_GROUPS = {"pixel": ("xpix.xsf.", "xpix.xsel."), "sink": ("xsink.",), "sink_bias": ("xbias.",)}
COLUMN_LEFT_OUT = ("xpix.xrst.", "xpix.xtx.", "xpix.xcfd.", "xcmp3.")
# the preamp's part by block, input-referred
PREAMP_GROUPS = {"core": ("xcmp2.xpre.", "xcmp2.xsw."), "aux": ("xcmp2.xaux.", "xcmp2.xsc."),
                 "latch": ("xcmp2.xlat.",), "bias": ("xbias.",)}
OTA_HOLD_GROUPS = {"ota": ("xota.", "xbias.")}
# the hold switches' noise on C_int is its kT/C, counted apart
OTA_HOLD_LEFT_OUT = ("xint.", "xcmp1.")
OTA_RUN_GROUPS = {"ota": ("xota.", "xbias.", "xint.")}
OTA_RUN_LEFT_OUT = ("xcmp1.",)


def simulate(folder):
    """One deck for each part, since the parts' operating points are found apart."""
    prelude = signoff_includes(skip=("bias", "column"))
    common = (ROOT / "benches" / "noise" / "common.sp").read_text()
    logs = {}
    for part in DECKS:
        fragment = (ROOT / "benches" / "noise" / f"{part}.sp").read_text()
        logs[part] = run_deck(folder, f"noise_{part}",
                              f"* noise bench: {part}\n{prelude}{common}{fragment}.end\n")
    return logs


# Each deck prints its operating point first; ngspice finds some of them only through its
# transient fallback, which can end elsewhere, so a spectrum from another state must fail.
OPERATING_POINTS = {"col_v": (1.2, 1.8), "sink_gate_v": (0.3, 1.6),
                    "hold_plate_v": (1.48, 1.54), "hold_vg_v": (1.48, 1.54),
                    "run_ramp_v": (1.475, 1.495), "preamp_out_mv": (-50, 50)}


def check_operating_points(values):
    for name, (low, high) in OPERATING_POINTS.items():
        if name not in values:
            raise RecordError(f"no operating point {name}")
        if not low <= values[name] <= high:
            raise RecordError(f"operating point {name} = {values[name]:.4g}, outside {low} to {high}")


def read_logs(folder):
    found = {}
    for part in ("column", "ota_hold", "ota_run", "preamp", "loop"):
        log = Path(folder) / f"noise_{part}.log"
        if not log.is_file():
            raise RecordError(f"{log}: no log")
        try:
            found.update(figures(log.read_text(errors="replace"), log))
        except SimulationError as error:
            raise RecordError(str(error)) from None
    return found


def load_spectra(folder):
    folder = Path(folder)
    column = read_noise_raw(folder / "noise_column.raw")
    shares = group_densities(column, COLUMN_GROUPS, COLUMN_LEFT_OUT)
    preamp = read_noise_raw(folder / "noise_preamp.raw")
    if preamp.inoise is None:
        raise RecordError("the preamp record has no input-referred density")
    gain = np.divide(preamp.inoise, preamp.output, out=np.zeros_like(preamp.output),
                     where=preamp.output > 0)
    preamp_shares = {name: psd * gain for name, psd in group_densities(preamp, PREAMP_GROUPS).items()}
    dac = read_noise_raw(folder / "noise_dac.raw")
    hold = read_noise_raw(folder / "noise_ota_hold.raw")
    run = read_noise_raw(folder / "noise_ota_run.raw")
    freq = column.freq
    for record in (preamp, dac, hold, run):
        if record.freq.shape != freq.shape or not np.allclose(record.freq, freq):
            raise RecordError("the decks' frequency grids differ")
    return {"freq": freq,
            "column": sum(shares.values()),
            "column_shares": shares,
            "preamp": preamp.inoise,
            "preamp_shares": preamp_shares,
            # the ccvs reads 1 V per A
            "dac": dac.output,
            "ota_hold": group_densities(hold, OTA_HOLD_GROUPS, OTA_HOLD_LEFT_OUT)["ota"],
            "ota_run": group_densities(run, OTA_RUN_GROUPS, OTA_RUN_LEFT_OUT)["ota"]}


def _uv(variance):
    return math.sqrt(variance) * 1e6


def main(argv):
    try:
        folder = os.environ["SIGNOFF_DIR"]
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        if "--simulate" in argv:
            simulate(folder)
        values = read_logs(folder)
        check_operating_points(values)
        spectra = load_spectra(folder)
        beta = loop_factor(loop_residuals(values))
        fraction = seen_fraction(values["c_input"], values["c_port"])
        caps = {"c_int": values["c_int"], "c_col": values["c_input"], "c_ramp": values["c_ramp"]}
        print(f"loop_beta = {beta:.4g}")
        print(f"preamp_fraction = {fraction:.4g}")
        worst, worst_parts = 0.0, {}
        for case, signal_counts in (("dark", 0), ("full", FULL_SCALE)):
            parts, shares = conversion_noise(spectra, read_times(signal_counts), caps, kelvin,
                                             beta, fraction)
            total = sum(parts.values())
            for name, value in parts.items():
                print(f"{case}_{name}_uv = {_uv(value):.4g}")
                worst_parts[name] = max(worst_parts.get(name, 0.0), _uv(value))
            for name, value in shares.items():
                print(f"{case}_{name}_uv = {_uv(value):.4g}")
            print(f"{case}_uv = {_uv(total):.4g}")
            worst = max(worst, _uv(total))
    except (RecordError, SimulationError, KeyError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, budget in BUDGETS_UV.items():
        verdict = "within" if worst_parts[name] <= budget else "over"
        print(f"{name}_worst_uv = {worst_parts[name]:.4g}")
        print(f"# {name}: {worst_parts[name]:.1f} uV, {verdict} its {budget} uV budget")
    print(f"cds_noise_uv = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
