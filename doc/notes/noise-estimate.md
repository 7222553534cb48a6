# Noise estimate by part

The noise bench (`python3 -m gencolumn.noise_estimate --simulate`) builds the CDS noise of one conversion from stationary .noise spectra, because ngspice has no periodic noise analysis. Each part has its own deck and its own operating point, and the spectra are weighted by when the conversion samples them:

| Part | Deck | Weighting |
|---|---|---|
| OTA | hold state and run state, loaded by the comparator and the 5 pF input capacitor | the sample frozen on C_int when the hold step opens, minus the crossing through the run-mode loop |
| Preamp with its offset loop | comparator in compare, input-referred | difference of two crossings, times 1 + β/(2 - β) for the held correction, over the input capacitors' share squared |
| Pixel and sink | pixel in the signal read, sink and bias, comparator on the column | difference of two crossings, printed as pixel, sink and the bias's current into the sink |
| DAC at full scale | DAC at word 15 into a fixed level | its current integrated on C_int in each read |
| kT/C | none | C_int and the two input capacitors, once in each read |

Each part is taken for a dark conversion and for a full-scale one, whose signal read is 1024 counts longer. The figure is the larger total, which is the full-scale one at every corner below.

## Loop factor

The loop deck used to read β from the offset-phase residuals before the first three updates. With a slower loop (hold capacitors of 2.5 pF) those updates are still in the loop's start-up, where the residual moves less in the first update than in the second, and the estimate read β = -0.53 and stopped. The deck now runs 12 updates, and the estimate takes the ratio of successive steps wherever both steps exceed 0.2 mV at the preamp output. β is one minus the median of the last three ratios. Once settled, the residual wanders by about 0.05 mV from update to update, so smaller steps are left out. The fast loop of this branch's comparator (β near 0.68) gives three ratios, and the slower loop nine.

## Results

`signoff sim signoff/gencolumn.toml noise --corner X`, schematic, this branch at 14a0648. Each part is the larger of its dark and full-scale figures, in uV rms after CDS referred to the column.

| Corner | β | OTA | Preamp | Pixel and sink | DAC | kT/C | Total | Earlier estimate |
|---|---|---|---|---|---|---|---|---|
| Budget | | 140 | 200 | 150 | 150 | 70 | 331 | |
| tt_3v3_27 | 0.685 | 106 | 286 | 136 | 200 | 66 | 395 | 717.5 |
| ss_3v0_85 | 0.511 | 112 | 347 | 149 | 187 | 69 | 441 | |
| ss_3v0_m20 | 0.813 | 92 | 320 | 120 | 181 | 58 | 402 | |
| ff_3v6_m20 | 0.703 | 101 | 232 | 126 | 217 | 64 | 362 | |

The earlier estimate gave 617 to 832 uV over the corners. The row's limit of 350 uV is missed at every corner, by 12 uV at ff_3v6_m20 and 91 uV at ss_3v0_85. The OTA, pixel-and-sink and kT/C parts are within their budgets at every corner. Two parts are over:

- The preamp, 232 to 347 uV against 200. At tt its input pair, the auxiliary amplifier's pair, the series input switches and the loads give 30, 23, 20 and 13% of its input-referred noise, and the offset loop multiplies its power by 1 + β/(2 - β) = 1.52 at β = 0.685. The preamp alone is 232 uV at tt.
- The DAC at full scale, 181 to 217 uV against 150. At tt most of it comes from the DAC's fixed 85 units and from the 130 reference units of the ramp reference (114 and 105 uV). The bias's core gives about 72 uV of it through ib_ref.

The pixel-and-sink part is split as follows at tt: the pixel's source follower 72 uV, the sink's own devices 31 uV and the bias's noise current into the sink 112 uV. The source follower's noise is mostly flicker. Its density falls as 1/f up to 100 kHz, and 43% of its power lies below 100 kHz. The bias's share comes from its constant-gm core, which every output mirror copies (see the note on the column sink's noise).

Even with the pixel-and-sink part at zero the total at tt would be 371 uV, so the row cannot be met by the pixel, the sink and the bias alone.

## Attempts on the bias core

The largest part that the pixel, the sink and the bias set is the bias core's noise, which reaches the column through the sink and the ramp through ib_ref. We scaled the core's four devices in width and its resistor in width by the same factor. That keeps every output current and, for a factor of four, halves the noise of the core (noise and startup benches, schematic, in scratch copies of this branch at 14a0648):

| Attempt | Core current | Pixel and sink at tt | DAC at tt | Total, tt / ss_3v0_85 / ss_3v0_m20 / ff_3v6_m20 | Startup |
|---|---|---|---|---|---|
| as built | 1 uA a branch | 136 | 200 | 395 / 441 / 402 / 362 | 1.58 to 1.85 us, met |
| core x4 | 4 uA a branch | 101 | 190 | 381 / 426 / 391 / 346 | 2.11 to 2.51 us, missed at every corner |
| core x9 | 9 uA a branch | 92 | 188 | 377 at tt, other corners not run | not run |

The x4 core draws 5.7 uA more from vdda (a transient of the bias alone into diodes, tt_3v3_27) and its outputs move by about -2.5% (sink 4.91 against 5.04 uA in the startup bench). The x4 core itself settles sooner, by about 0.4 us after the ramp, but it no longer overshoots. In the built bias the outputs carry about 3.5 uA for a moment at 0.3 us, which charges the sink's gate line and starts the ramp reference quickly. Without it the sink settles at 1.92 us and the ramp reference's vcp at 2.28 us (startup deck at tt_3v3_27 with vbp, vbn, su, vcp and the output currents saved). Neither attempt is kept. The gain of 11 to 18 uV closes the row only at ff_3v6_m20, the x4 core misses the startup row, and every block's bias current would move.

## With the preamp and OTA of the later repairs

In a scratch copy of this branch at 14a0648 we replaced the preamp, the auxiliary amplifier and the switched-capacitor low-pass with the preamp whose loads run at low gm and with the 2.5 pF hold of the slower offset loop, and the OTA with the one whose tail takes 7 uA (noise bench, schematic):

| Corner | β | OTA | Preamp | Pixel and sink | DAC | kT/C | Total | With the x4 core |
|---|---|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.243 | 97 | 280 | 136 | 200 | 66 | 388 | 369 |
| ss_3v0_85 | 0.204 | 102 | 320 | 149 | 187 | 69 | 418 | 404 |
| ss_3v0_m20 | 0.344 | 85 | 290 | 120 | 181 | 58 | 376 | not run |
| ff_3v6_m20 | 0.297 | 93 | 239 | 126 | 217 | 64 | 364 | not run |

The slower loop brings the loop factor's noise multiplier from 1.52 to 1.14 at tt, and the low-gm loads lower the share of the preamp and its input switches from 262 to 220 uV. The auxiliary amplifier's share rises from 116 to 172 uV, though, so the preamp alone goes from 232 to 262 uV and the preamp part falls only from 286 to 280 uV. The 7 uA OTA lowers its part by about 9 uV. The row is still missed at every corner, by 14 to 68 uV.

## What the estimate leaves out

The preamp's part is referred to the column through the input capacitor's share of the charge, 0.943 to 0.970, which counts only the charge sharing at each compare. The divider that the comparator's switched input forms with the column's and the ramp's source impedances (design review, H1) is not in it. The offset bench with the real sides reads 0.76 to 0.83 of the source difference at the preamp. With those fractions the preamp part grows by 1.16 to 1.26 times, and the totals with the later repairs above become 435, 484, 430 and 391 uV at tt_3v3_27, ss_3v0_85, ss_3v0_m20 and ff_3v6_m20. The loop deck still feeds the comparator from stand-ins of 10 and 2 kOhm.
