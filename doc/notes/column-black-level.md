# Column bench: where the black-level loop samples the column

## What failed

In the clean-clone CI run of 382ecb2 the column bench at ss_3v0_m20 gave code 103 for a 100.07 mV step, and the function row counted it as met at 0.39 LSB. But the reset read crossed at count 25, and the signal read did not cross within its 128 counted compares: the logic clipped the read, and 128 - 25 = 103 happened to lie near the step. The measure had taken the crossing from the ramp running on after the read (count 129). It now looks for each crossing only within the read's counted compares (64 and 128) and fails a read that does not cross there.

## Why the gap was wrong

The fixture stands in for the chip's black-level loop: it samples the column once and holds vstart 25 mV above it. It sampled 120 to 180 ns after the pixel's reset fell, before the row. We read the records of that run: at ss_3v0_m20 the column was then still settling from the reset and lay 15 mV above its level in the reads, so the gap was about 35 mV, and the reset read used 25 of its counts.

Moving the pixel's reset 300 ns earlier let the column settle before the sample, and showed a second effect (`signoff sim ... column` at tt_3v3_27 and ss_3v0_m20, scratch worktrees of 73ca21b). Before the row the ramp stalls about 365 mV below the column, and the comparator's switched input, which pulls the column towards the ramp by about 5 % of their distance in every compare (the pending row column-load), holds the column about 10 mV low at tt_3v3_27. When the integrator's reset lifts the ramp to vstart, the column rises by those 10 mV, the gap shrinks to 15 mV, and the reset read crossed at count 1.

## The fix

We first moved the sample into the integrator's hold step, counts 10 to 13 of the row. That put the gap right, but at ss_3v0_m20 vstart then fell by 150 mV inside the row (from the hold's start value to the column), after the short step had charged the ramp-side capacitor to the old level, and the OTA's virtual ground crept up by 7 mV through the whole reset read. The code came out 2.4 LSB off the step there (the row h below).

The fixture now samples twice: before the row, 420 to 480 ns after the pixel's reset, as before; and again in the integrator's short step, counts 4 to 6.5 of the row, where the ramp has risen to vstart and the column has returned to its level in the reads. vstart then moves by a few millivolts only, and settles through the source's 1 kOhm before the short step ends, so the ramp-side capacitor is charged to its final level. The pixel's reset stays 540 ns before the row.

## Runs

`signoff sim signoff/gencolumn.toml column --corner NAME`, schematic, reltol 5e-4, scratch worktrees with the fixture as stated.

| Fixture | Corner | Code | Step (mV) | code_error_lsb | Crossings |
|---|---|---|---|---|---|
| sample before the row, reset 240 ns before it (CI run of 382ecb2) | ss_3v0_m20 | 103, clipped | 100.07 | 0.39 as read then | 25 / 129 |
| sample before the row, reset 240 ns before it (CI run of 382ecb2) | tt_3v3_27 | 102 | 99.16 | 0.086 | 16 / 118 |
| sample before the row, reset 540 ns before it | tt_3v3_27 | 102 | 99.20 | 0.135 | 1 / 103 |
| sample before the row, reset 540 ns before it | ss_3v0_m20 | 104 | 100.14 | 0.531 | 7 / 111 |
| sample in the hold step (h) | tt_3v3_27 | 102 | 99.22 | 0.153 | 12 / 114 |
| sample in the hold step (h) | ss_3v0_m20 | 101 | 100.08 | 2.399 | 19 / 120 |
| sample in the hold step (h) | ss_3v0_85 | 101 | 98.59 | 0.875 | 15 / 116 |
| sample in the hold step (h) | ff_3v6_m20 | 103 | 100.03 | 0.475 | 9 / 112 |
| two samples, the second in the short step (as built) | tt_3v3_27 | 102 | 99.22 | 0.147 | 9 / 111 |
| two samples, the second in the short step (as built) | ss_3v0_85 | 102 | 98.57 | 0.143 | 8 / 110 |
| two samples, the second in the short step (as built) | ff_3v6_m20 | 102 | 99.98 | 0.469 | 9 / 111 |
| two samples, the second in the short step (as built) | ss_3v0_m20 | stopped | | | |

With the fixture as built the reset read crosses 8 or 9 counts after the pre-run at three corners. At ss_3v0_m20 the run stopped with 'timestep too small' at 6.487 us, inside the latch decision at the reset read's crossing, with about 4 mV at the preamp's output (about 0.2 mV at its input); this is the stop listed in signoff/pending as latch-timestep, and the function rows at that corner stand in signoff/pending with it.

The same deck at ss_3v0_m20 with reltol 3e-4, the next setting of the tolerance study, ran through: code 104 for a 100.13 mV step, 0.555 LSB, crossings 11 and 115, trip 0.039 and 0.035 mV, lsb_change_pct -0.034 % (scratch worktree of 4038747, schematic). So the stop is not in the circuit's conversion but in where the simulator's steps meet a slow latch decision.

## The power bench

The power bench shares the fixture but starts its row after a 2-count hold-off, 477 ns in, so a reset 540 ns before the row fell before time zero. In the clean-clone CI run of 4038747 its pixel therefore never came out of reset properly and the column line drew nothing (0.501 mW in all). The fixture now lets the reset fall 540 ns before the row or at 200 ns, whichever is later. The power bench at tt_3v3_27 then gave 0.511 mW with 0.013 mW of column line (`signoff sim`, commit 201b7d0, schematic), and the column bench at tt_3v3_27 gave the same figures as before the change.
