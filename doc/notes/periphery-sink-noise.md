# Column sink noise

The first noise estimate gave the pixel and the sink 249 uV after CDS at tt, against a budget of 150 uV (plan, section "After the corners"). The sink mirrors the 1 uA on ib_sink five times onto the column, so any noise current on ib_sink, from the bias's output mirror and from its constant-gm core, reaches the column five times larger. The self-cascode sink had only its gate capacitance on that line, while CDS passes noise above roughly 1/(2 pi T), 7 to 80 kHz for the 2 to 22 us between the two crossings.

We made the sink a plain mirror of long devices (1/10 um diode, five 1/10 um units in the output) and put a MOS capacitor on its gate line. The diode's gm falls to 4.2 uS at 1 uA, and with the 12/20 um capacitor, about 1.2 pF, the gate line has a pole at 0.56 MHz (small-signal run of the sink alone from 1 uA, col at 1.5 V, tt_3v3_27). The current gain is 5.00.

The capacitor is as large as start-up allows. At start-up the 1 uA from the bias must charge the gate line, and the startup row times the sink's current to 1% together with the bias and the ramp reference:

| Corner | settle_us | Sink settles (us) | Sink current (uA) |
|---|---|---|---|
| tt_3v3_27 | 1.58 | 1.58 | 5.04 |
| ss_3v0_85 | 1.81 | 1.81 | 5.02 |
| ss_3v0_m20 | 1.73 | 1.73 | 3.99 |
| ff_3v6_m20 | 1.85 | 1.39 | 5.31 |

(`signoff sim signoff/gencolumn.toml startup`, schematic, at 7450426.) The row allows 2 us, and at ss_3v0_85 the sink sets it.

The pixel bench (benches/pixel.sp, run as a plain deck at 7450426, schematic) shows that the column still holds still after the reset and settles after the transfer:

| Corner | Reset level (V) | Drift (mV/us) | Step (mV) | Settles to 0.5 mV (ns) | Swing (V) | Sink (uA) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 1.475 | -0.004 | 100.0 | 97 | 0.808 | 5.04 |
| ss_3v0_85 | 1.433 | -0.005 | 100.0 | 108 | 0.782 | 5.02 |
| ss_3v0_m20 | 1.324 | -0.004 | 100.1 | 100 | 0.783 | 3.98 |
| ff_3v6_m20 | 1.533 | -0.004 | 100.1 | 88 | 0.837 | 5.32 |

With the noise bench at 14a0648 the pixel-and-sink part is 120 to 149 uV over the four corners, within its budget at every corner (the note on the noise estimate has the table). At tt the bias's current into the sink gives 112 uV of its 136 uV, the pixel's source follower 72 uV and the sink's own devices 31 uV. Of the bias's share, the core gives about 108 uV and the sink's output mirror 29 uV. A lower pole would need a larger capacitor or a series resistor, and either one slows the start-up past the row's 2 us.
