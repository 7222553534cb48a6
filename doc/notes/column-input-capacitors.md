# Column: the comparator's input capacitors and the pre-run

## What failed

The CDS code sat above the column step in every column run: 0.28 to 1.60 LSB over eight clean-clone CI runs, with 1.60 LSB and code 105 at tt_3v3_27 in the run of b1db9b5, over the 1.5 LSB of function_typical. In those records the comparator decided with the ramp 2.9 mV below the column in the reset read and 4.5 mV below it in the signal read at tt_3v3_27, while the offset bench, without mismatch, tripped at 0.3 mV (see the note on the column code error). The trip moved with the input level between the reads, and CDS keeps whatever differs between them.

## Why

The comparator saw its two inputs through very different impedances. On the column side it had the column line, about 2.5 pF behind the pixel's follower; on the ramp side the integrator output, small at the comparator's frequencies, whose loop recovers in about 8 ns. The series switches and the input short kick a few femtocoulombs into each side at every phase edge, and what each side kept of its kick at the strobe differed and moved with the level. The offset bench did not show it, because its stand-ins (10 kOhm with 1.5 pF, 2 kOhm with 0.1 pF) are neither side's impedance.

## The fix

- 5 pF of cap_cmim on each input ahead of the series switches (input_switches), so that each kick is a fraction of a millivolt and what is left at the strobe is common to both sides. No resistor is in series, so the divider with the switched input (design review H1) is only the charge share; the offset bench reads 0.75 to 0.84 of the source difference at the preamp with the real sides.
- The ramp-side capacitor is brought to vstart from the vstart source in the integrator's short step (XS5n and XS5p), because the OTA cannot slew its charge in the reset.
- Each read opens with a 20-count pre-run before its first counted compare, and the fixture's vstart gap is 25 mV (design review H3). The ramp-side lag, about 4 counts, has settled before counting starts, and both reads carry the same pre-run, so CDS removes it.
- The column bench prints the comparator's trip in each read: ramp minus column where the preamp's output crosses zero, interpolated between the last count that decided high and the first that decided low. The project's rows trip (at most 1 mV) and trip_shift (within 0.3 mV) judge it.

## Runs

`signoff sim signoff/gencolumn.toml column --corner NAME` in scratch worktrees of 6e66f6e (the merged comparator, noise and ramp work), schematic, reltol 5e-4 as the note on the column bench's tolerance chose, one thread each with five to eight other simulations on the machine. The 95 mV and 50 mV steps change only the signal packet's target. ff_3v0_85 is the fast, hot, low-supply crossing (ff devices, bcs passives, 3.0 V, 85 C, vddl 1.08 V), run through a scratch configuration of its own.

| Corner | Step target | Code | Step (mV) | code_error_lsb | Crossings, reset / signal | Trip reset / signal (mV) | trip_shift_mv | lsb_change_pct | Charge from vstart a row (pC) |
|---|---|---|---|---|---|---|---|---|---|
| tt_3v3_27 | 100 mV | 102 | 99.16 | 0.086 | 16 / 118 | 0.071 / 0.064 | -0.007 | -0.038 | 0.685 |
| tt_3v3_27 | 95 mV | stopped at 7.667 us with reltol 5e-4 (below) | | | | | | | |
| tt_3v3_27 | 95 mV, reltol 3e-4 | 97 | 94.04 | 0.189 | 16 / 113 | 0.073 / 0.067 | -0.006 | -0.034 | 0.683 |
| tt_3v3_27 | 50 mV | 50 | 49.07 | 0.526 | 16 / 66 | 0.071 / 0.068 | -0.003 | -0.045 | 0.673 |
| ff_3v0_85 | 100 mV | 100 | 98.35 | 0.515 | 5 / 105 | 0.085 / 0.077 | -0.007 | -0.032 | 0.783 |

Crossings count from the end of the pre-run. These runs use the fixture's earlier black-level sample, taken once before the row; the note on where the black-level loop samples the column gives the runs with the fixture as built. The trip is now under 0.1 mV in both reads and moves by under 0.01 mV between them, against 2.9 and 4.5 mV before. Every code error is within the 1.5 LSB of function_typical; what is left is the crossings' quantization, as a whole code is judged against a step that is not whole.

At the fast, hot, low-supply crossing the reset read crosses 5 counts after the pre-run, 25 counts after the ramp departs, so its lag has settled; the signal read of a 100 mV step crosses at count 105 of 128. Before the pre-run the reset read crossed at count 4 with the lag still building.

The charge is what the vstart source delivers from the start of the row to the start of the signal read, both resets included, after a hold-off that leaves the ramp low.

## The 95 mV run

At reltol 5e-4 the 95 mV run stopped with 'timestep too small' at 7.667 us, in the reset before the signal read. We read its records: the transfer gate's rising edge lifts the column by about 33 mV, through the ramp held at vstart, before the packet pulls it down, and a latch decision there, with the preamp's output at about 8 mV (about 0.4 mV at its input), took over 1 ns to resolve and the simulator stopped inside it. This is the stop listed in signoff/pending as latch-timestep: the latch leaving its metastable point, where a failed Newton step of the device model gives no way on. The 100 mV and 50 mV runs pass through the same place with a larger input at the strobe. The same step with reltol 3e-4, the next setting of the tolerance study, ran through (the row above).
