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

We have not found the cause. One observation from the same records: sampling ramp minus column 6 ns into each count, near the end of compare, the sampled difference crosses zero 4.7 counts before the comparator's first low decision in the reset read and 6.0 counts before it in the signal read (tt_3v3_27, 036f59e). The comparator thus seems to trip about 1.3 mV further below the column in the signal read, 100 mV lower, than in the reset read. A trip that moves with the input level, for example through the input switches' charge, or the offset loop's update landing between the two crossings, would each give such a difference; neither is shown yet.
