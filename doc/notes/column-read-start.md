# Whole column: no figure at ss_3v0_m20

In the four-corner column runs of commit 1cf4d36 (schematic) the column converted at three corners, but at ss_3v0_m20 the post stopped with "ramp starts below col". The run's record showed two separate causes.

| Time (ns) | ramp − col (mV) | What happens |
|---|---|---|
| 54 to 61 | | ihold passes a 7 ns pulse while vdda and vddl ramp, before rst_n rises; the post took the run after it for the reset read |
| 5858.5 to 5859.0 | −25 to −37 | hold switch open, run switch not yet closed: the ramp swings below the column |
| 5859.5 | +31 | run switch closed, the ramp back above the column, settling to about +6 mV within the count |

The comparator's first compare of a read comes a count after the run switch closes, so neither the pulse nor the swing reaches the code. The post now takes the last two reads of the record as the reset and signal reads, and starts the crossing search one count into each read; a ramp still below the column there is refused as before. On the same record it now gives 0.34 LSB (code 104, crossings at counts 14 and 118) and a slope change of +0.27 %. The pytest cases hold a record with the power-up pulse, one with the swing, and one whose ramp starts below the column.

The swing itself is left as it is; its gap is the phase driver's break-before-make. At that corner the ramp sits only about 5 mV above the column in the hold before the read, against the 12 mV by which the bench sets vstart above the sampled column; the cause is not looked for yet.
