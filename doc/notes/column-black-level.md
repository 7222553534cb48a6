# Column bench: where the black-level loop samples the column

## What failed

In the clean-clone CI run of 382ecb2 the column bench at ss_3v0_m20 gave code 103 for a 100.07 mV step, and the function row counted it as met at 0.39 LSB. But the reset read crossed at count 25, and the signal read did not cross within its 128 counted compares: the logic clipped the read, and 128 - 25 = 103 happened to lie near the step. The measure had taken the crossing from the ramp running on after the read (count 129). It now looks for each crossing only within the read's counted compares (64 and 128) and fails a read that does not cross there.

## Why the gap was wrong

The fixture stands in for the chip's black-level loop: it samples the column once and holds vstart 25 mV above it. It sampled 120 to 180 ns after the pixel's reset fell, before the row. We read the records of that run: at ss_3v0_m20 the column was then still settling from the reset and lay 15 mV above its level in the reads, so the gap was about 35 mV, and the reset read used 25 of its counts.

Moving the pixel's reset 300 ns earlier let the column settle before the sample, and showed a second effect (`signoff sim ... column` at tt_3v3_27 and ss_3v0_m20, scratch worktrees of 73ca21b). Before the row the ramp stalls about 365 mV below the column, and the comparator's switched input, which pulls the column towards the ramp by about 5 % of their distance in every compare (the pending row column-load), holds the column about 10 mV low at tt_3v3_27. When the integrator's reset lifts the ramp to vstart, the column rises by those 10 mV, the gap shrinks to 15 mV, and the reset read crossed at count 1.

## The fix

The fixture now samples the column in the integrator's hold step, counts 10 to 13 of the row, where the ramp sits at vstart as it does at the start of each read. vstart moves to its new level there, and the hold step's last three counts bring the plate and the ramp-side capacitor to it through the source's 1 kOhm. The pixel's reset stays 540 ns before the row.

## Runs

`signoff sim signoff/gencolumn.toml column --corner NAME`, schematic, reltol 5e-4, scratch worktrees with the fixture as stated.

| Fixture | Corner | Code | Step (mV) | code_error_lsb | Crossings |
|---|---|---|---|---|---|
| sample before the row, reset 240 ns before it (CI run of 382ecb2) | ss_3v0_m20 | 103, clipped | 100.07 | 0.39 as read then | 25 / 129 |
| sample before the row, reset 240 ns before it (CI run of 382ecb2) | tt_3v3_27 | 102 | 99.16 | 0.086 | 16 / 118 |
| sample before the row, reset 540 ns before it | tt_3v3_27 | 102 | 99.20 | 0.135 | 1 / 103 |
| sample before the row, reset 540 ns before it | ss_3v0_m20 | 104 | 100.14 | 0.531 | 7 / 111 |
