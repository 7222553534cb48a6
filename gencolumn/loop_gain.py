"""Loop gain and phase margin from a voltage and a current injection at one break."""
from pathlib import Path

import numpy as np

from gencolumn.record import RecordError, read_table

PHASES = ("compare", "reset", "offset")
VOLTAGE_COLUMNS = ("v(outp)", "v(outn)", "v(senp)", "v(senn)")
CURRENT_COLUMNS = ("i(vbp)", "i(vbn)", "i(vsp)", "i(vsn)")
# A negative-feedback loop reads near 0 degrees at its low end; near 180 the loop or its reading is inverted.
LOW_END_PHASE = 60.0


def read_ac(path, required):
    """Complex columns of an ac wrdata record (wr_singlescale, wr_vecnames), by name.

    ngspice writes each complex vector as two columns under the same name, real then imaginary.
    """
    names, data = read_table(path)
    if names[0] != "frequency" or len(names) % 2 == 0:
        raise RecordError(f"{path}: header is not frequency and complex pairs")
    pairs = names[1::2]
    if pairs != names[2::2]:
        raise RecordError(f"{path}: header is not frequency and complex pairs")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency does not rise")
    columns = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(pairs)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    return frequency, columns


def voltage_gain(columns):
    """Series voltage injection: the return over the injected side, both outputs at once."""
    return -(columns["v(outp)"] + columns["v(outn)"]) / (columns["v(senp)"] + columns["v(senn)"])


def current_gain(columns):
    """Shunt current injection: the current from the outputs over the current into the sense gates.

    i(vb) flows from the injection node to the output, i(vs) from it into the sense gate.
    """
    return (columns["i(vbp)"] + columns["i(vbn)"]) / (columns["i(vsp)"] + columns["i(vsn)"])


def combined_gain(voltage, current):
    """Loop gain with the load of each side on the other counted (Middlebrook's double injection)."""
    gain = (voltage * current - 1) / (voltage + current + 2)
    if not np.all(np.isfinite(gain)):
        raise RecordError("loop gain is not finite")
    return gain


def phase_margin(frequency, gain):
    """Worst phase margin over the unity crossings, and the frequency of that crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(gain) < 2:
        raise RecordError("frequency and gain do not pair")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise RecordError("loop gain is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError("frequency does not rise")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise RecordError("loop gain is zero")
    if magnitude[0] <= 1:
        raise RecordError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no unity crossing above it")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOW_END_PHASE:
        raise RecordError(f"loop phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not negative feedback")
    level = np.log(magnitude)
    index = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if len(index) == 0:
        raise RecordError(f"no unity crossing up to {frequency[-1]:.3g} Hz")
    fraction = level[index] / (level[index] - level[index + 1])
    logf = np.log(frequency)
    crossing = np.exp(logf[index] + fraction * (logf[index + 1] - logf[index]))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(crossing[worst])


def worst_phase(margins):
    """The phase whose margin is smallest, from {phase: (margin, crossing)}."""
    if not margins:
        raise RecordError("no phase measured")
    for name, (margin, crossing) in margins.items():
        if not (np.isfinite(margin) and np.isfinite(crossing)):
            raise RecordError(f"{name}: margin is not a number")
    return min(margins, key=lambda name: margins[name][0])


def record_path(folder, stem, phase, injection):
    return Path(folder) / f"{stem}_{phase}_{injection}.txt"


def phase_loop(folder, stem, phase):
    frequency, voltage = read_ac(record_path(folder, stem, phase, "voltage"), VOLTAGE_COLUMNS)
    current_frequency, current = read_ac(record_path(folder, stem, phase, "current"), CURRENT_COLUMNS)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise RecordError(f"{phase}: the two injections have different frequencies")
    return frequency, combined_gain(voltage_gain(voltage), current_gain(current))


def cmfb_figures(folder, stem="cmfb_loop"):
    """Figures of the preamp's common-mode loop in each phase, and the worst."""
    margins = {}
    for phase in PHASES:
        try:
            margins[phase] = phase_margin(*phase_loop(folder, stem, phase))
        except RecordError as error:
            raise RecordError(f"{phase}: {error}") from None
    figures = {}
    for phase, (margin, crossing) in margins.items():
        figures[f"cmfb_{phase}_deg"] = margin
        figures[f"cmfb_{phase}_unity_mhz"] = crossing / 1e6
    worst = worst_phase(margins)
    figures["cmfb_phase_margin_deg"] = margins[worst][0]
    figures["cmfb_unity_mhz"] = margins[worst][1] / 1e6
    return figures


def clear(folder, stem="cmfb_loop"):
    for phase in PHASES:
        for injection in ("voltage", "current"):
            record_path(folder, stem, phase, injection).unlink(missing_ok=True)
