# Column code error: where the step is read

The function rows judge the CDS code against the column step in LSB. The column bench first read the step as the column voltage where the falling ramp first met the column in each read, searched from one count in. The comparator's switches kick the ramp node by several millivolts within every count (about +10 mV 2 ns in and -6 mV 7 ns in at tt_3v3_27), so that search found a kick, not the crossing: one count into the reset read, and 16 counts before the comparator decided in the signal read. The column follows the ramp by about 5 % of their distance between crossings, so the column read at those times was off by a few tenths of a millivolt, and by different amounts in the two reads.

The step is now the column averaged over the count whose decision first reads low, in each read, which is where the conversion crosses. A pytest case with kicks that cross the column 6 and 15 counts early and a column that follows the ramp by 5 % gives 0.42 LSB with the new reading and 0.03 LSB with the old one, against 0.40 LSB built in.

Read again from the records of the two last clean-clone CI runs (schematic), the figures move as follows:

| Run | Corner | Code | Old step, mV | New step, mV | Old error, LSB | New error, LSB |
|---|---|---|---|---|---|---|
| b82b69a | tt_3v3_27 | 104 | 100.41 | 100.14 | 0.58 | 0.86 |
| b82b69a | ss_3v0_85 | 104 | 100.17 | 100.08 | 0.45 | 0.54 |
| b82b69a | ss_3v0_m20 | 104 | 100.31 | 100.17 | 0.32 | 0.47 |
| b82b69a | ff_3v6_m20 | 104 | 100.76 | 100.25 | 0.75 | 1.27 |
| 036f59e | tt_3v3_27 | 105 | 100.70 | 100.36 | 1.25 | 1.60 |
| 036f59e | ss_3v0_85 | 105 | 100.42 | 100.28 | 1.23 | 1.38 |
| 036f59e | ss_3v0_m20 | 104 | 100.43 | 100.31 | 0.16 | 0.28 |
| 036f59e | ff_3v6_m20 | 104 | 100.96 | 100.40 | 0.52 | 1.10 |

The code counts whole counts, so it may differ from the step by up to one LSB as the two crossings fall within their counts. Every error above is positive, and two exceed one LSB, so about +0.5 LSB more is systematic: the code is high by about half a per cent of the step. At tt_3v3_27 the later run misses the 1.5 LSB of function_typical.

We have not found the cause, but the records of the b1db9b5 run (same circuits and numbers as 036f59e) narrow it. Averaged over the count in which the comparator first decides low:

| Corner | ramp - col, reset read (mV) | ramp - col, signal read (mV) | vg, signal minus reset (mV) | Code | Step / LSB | C_int span / LSB |
|---|---|---|---|---|---|---|
| tt_3v3_27 | -2.93 | -4.49 | 0.02 | 105 | 103.40 | 105.04 |
| ss_3v0_85 | -3.28 | -4.63 | 0.13 | 105 | 103.62 | 105.16 |
| ss_3v0_m20 | -4.20 | -4.70 | -0.02 | 104 | 103.72 | 104.22 |
| ff_3v6_m20 | -2.23 | -3.03 | 0.11 | 104 | 102.90 | 103.84 |

The code follows the voltage across C_int between the two deciding counts, within the crossings' quantization, and the OTA's input sits at the same level in both, so the LSB and the ramp are not the cause. The comparator decides with the ramp 0.5 to 1.6 mV further below the column in the signal read, with the column about 100 mV lower, so its effective trip moves with the input level by about 1 % of it, which is the systematic part of the code error. The averages hold the switches' kicks on both nodes, so they are not the comparator's own input difference.

The offset bench, with the column held at the two levels of the column bench (1.483 V and 1.383 V, nominal devices, tt_3v3_27, copies of benches/offset.sp run by `signoff sim` in a scratch configuration), trips at 0.3 mV at both, within its 0.2 mV sweep step. Its ramp and column come from 2 kOhm and 10 kOhm sources, while in the column the ramp comes from the integrator and the column from the pixel's follower, so the kicks that the input switches leave on the two nodes at the strobe may depend on the level there and not in the offset bench. We then saved the preamp's input nodes in a copy of the column bench at tt_3v3_27 (the same figures again, `signoff sim` of a scratch configuration). Near the end of compare, 6.2 to 6.4 ns into a count, the difference of the preamp's inputs (column side minus ramp side) in the last count that decided high and the first that decided low was:

| Read | Last high count | First low count |
|---|---|---|
| reset | 2.33 mV (count 9) | 3.13 mV (count 10) |
| signal | 3.25 mV (count 114) | 3.90 mV (count 115) |

So the comparator's trip at its own inputs lies between 2.3 and 3.1 mV in the reset read and between 3.3 and 3.9 mV in the signal read: it moves between the reads by 0.1 to 1.6 mV.

Two causes that the offset bench could show did not show there (nominal devices, tt_3v3_27, its stand-in sources, sweeps of 0.2 mV a count): with the column held at 1.483 V and at 1.383 V the trip was 0.3 mV at both, and a sweep downward from 3 mV tripped between 0.6 and 0.4 mV whether or not it followed 100 counts of the ramp falling from 103 mV to 4 mV above the column, as in the signal read. The comparator's recovery after 500 mV of the opposite sign, 0.6 mV in the overdrive bench, is of the same size as the move, but a history like the signal read's did not move the trip in the offset bench. What the column has and the offset bench lacks is the phase driver's real edges and the ramp and column as driven by the integrator and the pixel; the next runs should put those into the offset bench one at a time.
