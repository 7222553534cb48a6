"""Writes the noise records: ascii raw files of a noise1 plot with two devices behind 1 MHz poles.

noise_small.raw is whole; noise_garbled.raw has one value cut, noise_truncated.raw stops after two
points, and in noise_unbalanced.raw one device's density no longer adds up to the output.
"""
import math
from pathlib import Path

HERE = Path(__file__).parent
NAMES = ["frequency", "inoise_spectrum", "onoise_m.x1.m1", "onoise_m.x1.m1_flicker",
         "onoise_m.x1.m1_thermal", "onoise_r.x2.r1", "onoise_spectrum"]


def pole(freq, density):
    return density / math.sqrt(1 + (freq / 1e6) ** 2)


def rows():
    table = []
    for freq in (1e3, 1e4, 1e5, 1e6, 1e7):
        thermal = pole(freq, 3e-8)
        flicker = 2e-8 * math.sqrt(1e3 / freq)
        device = math.hypot(thermal, flicker)
        resistor = pole(freq, 4e-8)
        output = math.hypot(device, resistor)
        table.append([freq, output / 2, device, flicker, thermal, resistor, output])
    return table


def text(table, points=None):
    lines = ["Title: * noise test record", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(NAMES)}", f"No. Points: {points or len(table)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(NAMES)]
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return lines


whole = text(rows())
(HERE / "noise_small.raw").write_text("\n".join(whole) + "\n")

cut = list(whole)
cut[cut.index("Values:") + 2 * len(NAMES) + 4] = "\t3.4e-0x8"
(HERE / "noise_garbled.raw").write_text("\n".join(cut) + "\n")

(HERE / "noise_truncated.raw").write_text("\n".join(whole[:whole.index("Values:") + 1 + 2 * len(NAMES)]) + "\n")

unbalanced = rows()
unbalanced[2][5] *= 3
(HERE / "noise_unbalanced.raw").write_text("\n".join(text(unbalanced)) + "\n")
