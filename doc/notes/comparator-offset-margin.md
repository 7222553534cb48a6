# Comparator: offset margin

The offset row had no margin. With a seed set other than CI's, one sample at ff_3v6_m20 reached 2.1 mV on an earlier circuit, whose corrections settled by the fifth update, so the residual was set by the loop's gain L. We raised L and slowed the loop to a loop factor near 0.3 per update (a 6 fF flying capacitor, 2.5 pF hold capacitors and the aux amp's cross-coupled pair at 0.9 of its diodes), gave the preamp loads of low gm, and fed the offset bench through stand-ins of the real sides (see the note on the offset bench with the real sides). This note records the offset bench on those circuits at every corner, with CI's seeds and with a second seed set.

With both seed sets every sample that the bench can read stays at or below 1.22 mV, against the specification's 2 mV. Two things take the margin: at ss_3v0_85 the loop has not settled by count 256, and at ss_3v0_m20 the bench's own column drifts in some samples, which the measure now refuses.

## The loop as built

We ran CI's sample 1 at tt_3v3_27 twice from its own deck with the hold nodes, the preamp outputs and both inputs saved, once as it is and once with hrst held high, which keeps the hold capacitors at vsc and opens the loop. With the loop open, the aux amp's own offset puts -155 mV on trp minus trn, the preamp's output difference at the end of the offset phase is -20 mV, and the trip is +0.90 mV. With the loop closed, the hold difference settles 0.30 mV lower, trp minus trn moves to -175 mV, the offset-phase output to +4.2 mV, and the trip to -0.50 mV. So the aux amp's gain is about 67 from the hold to the triode gates, and the preamp's offset-phase output moves 1.21 mV per mV there, a loop gain L near 81. With the measured loop factor of 0.33 that is a share of 0.004 per update, as the capacitors give. The offset-phase output does not settle near zero but at +4.2 mV, which we have not traced.

In this sample most of the correction cancels the aux amp's own offset, not the preamp's. The first correction, read 19 ns after the first share, is mostly the aux amp's own output, and in many samples it has the other sign from the final one (CI's sample 5 at tt_3v3_27 goes from +67 to -194 mV). So the loop's largest initial error is the aux amp's amplified offset, up to 430 mV on trp minus trn, and a sample that starts far from its final correction is still settling at count 256 where the loop factor is lowest.

## CI's seeds

`signoff sim signoff/gencolumn.toml offset --corner NAME -j 2`, schematic, 8 samples a corner (sample n draws with seed n). The figures are those of the measure as it now stands, which refuses three runs at ss_3v0_m20 (below). The transient time is what each run prints, and the CPU time is the user time of the whole command over its 8 samples, with two runs at once and the machine busy.

| Corner | Worst offset_mv | Signed trips (mV) | Fraction the preamp sees | Loop factor | Transient time a sample (s) | CPU-min a sample |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.50 (sample 1, 7) | -0.50 to +0.50 | 0.779 to 0.785 | 0.26 to 0.36 | 91 to 93 | 1.55 |
| ss_3v0_85 | 0.82 (sample 2) | -0.37 to +0.82 | 0.751 to 0.760 | 0.20 to 0.23 | 84 to 88 | 1.43 |
| ss_3v0_m20 | 0.37 (sample 7; 2, 5, 8 not readable) | -0.37 to +0.22 | 0.764 to 0.772 | 0.30 to 0.34 | 84 to 97 | 1.53 |
| ff_3v6_m20 | 0.85 (sample 1) | -0.85 to +0.35 | 0.829 to 0.835 | 0.16 to 0.30 | 96 to 111 | 1.74 |

The plan allows 1.25 CPU-min a sample. The loop factor of sample 1 at tt_3v3_27 (0.26) and at ff_3v6_m20 (0.16) is not the loop's. In that sample the correction settles within four updates, and the measure reads the ratio of the later steps, a wander of a few tens of microvolts. Without it the factor is 0.32 to 0.36 at tt_3v3_27 and 0.26 to 0.30 at ff_3v6_m20. The corrections after every update are in the tables at the end.

At ss_3v0_85 the loop takes only 0.20 to 0.23 of the remaining error per update, and the corrections of samples 2 and 5 must move about 190 and 330 mV. Their last update still moves trp minus trn by 1.9 and 2.5 mV. We ran sample 5 from its own deck with the zero input held for 512 counts instead of 256 (the mismatch draw is the same, and so are its first 16 corrections). Its correction settles 8.4 mV further on, and its trip falls from +0.82 to +0.43 mV, about 0.05 mV per mV of correction. So half of the worst offset at the slow hot corner is a loop that has not settled by count 256.

At ss_3v0_m20 the offset bench itself fails in samples 2, 5 and 8. Their bench pixel's floating diffusion droops by about 19 uV a count after its reset (2.387 V at count 100, 2.384 V at count 255 in sample 2, whose inner nodes we saved), and the column follows it at about 16 uV a count. The ramp source's copy of the column level is held from count 190 on, so the column falls 0.5 to 1 mV below it during the zero window and goes on falling through the sweep. The measure then read a fraction of 1.03, more than a passive divider can give, and referred the trip to a moving zero (0.35, 0.36 and 0.80 mV, against 0.30, 0.30 and 0.90 mV read against the sources). The measure now fails a run whose preamp input drifts by more than 0.05 mV over the zero window, a quarter of the sweep step, or whose fraction is above 1, so the offset row fails at ss_3v0_m20 until the bench is mended. Over the runs at the other corners the zero window drifts by at most 12 uV. We have not found the cause of the droop. It shows at ss_3v0_m20 only, in three of CI's samples and two of the second set, and the same pixel drives the column. We ran a scratch copy of the deck whose level copy tracks the column through the whole run, through a configuration of our own, at ss_3v0_m20 with CI's seeds. None of its runs drifts, and all eight give 0.08 to 0.30 mV. But the ramp source then follows the column's response to the ramp, the preamp reads a fraction of 0.81 instead of 0.77, so such a bench gives offsets about 6 % low. At tt_3v3_27 the same deck reads a fraction of 0.83 instead of 0.78 and offsets of 0.17 to 0.58 mV, each trip within 0.15 mV of the deck's. Keeping the pixel in reset through the run would hold the column still without that error, at a level a little off its released reset level; it has not been run.

## Second seed set

`signoff sim signoff/gencolumn.toml offset --corner NAME -j 2 --seed 2`. The option draws another set of samples, numbered 20001 to 20008, the set that was recorded before on the earlier circuits. Figures and times as above. Sample 20002 settles within two updates, and its loop factor at tt_3v3_27 (0.42) and ss_3v0_m20 (0.45) is read from the wander as well.

| Corner | Worst offset_mv | Signed trips (mV) | Fraction the preamp sees | Loop factor | Transient time a sample (s) | CPU-min a sample |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.50 (sample 20001) | -0.50 to +0.50 | 0.776 to 0.787 | 0.32 to 0.42 | 88 to 94 | 1.53 |
| ss_3v0_85 | 1.22 (sample 20008) | -0.55 to +1.22 | 0.746 to 0.762 | 0.20 to 0.27 | 72 to 90 | 1.33 |
| ss_3v0_m20 | 0.62 (sample 20008; 20003, 20007 not readable) | -0.37 to +0.62 | 0.761 to 0.770 | 0.29 to 0.45 | 76 to 85 | 1.35 |
| ff_3v6_m20 | 0.85 (sample 20001) | -0.85 to +0.34 | 0.826 to 0.836 | 0.27 to 0.34 | 93 to 104 | 1.62 |

The worst sample of both sets is 20008 at ss_3v0_85, at +1.22 mV. Its correction has the farthest to go, from +178 mV after the first update to -250 mV after the sixteenth, and the last update still moves it by 3.9 mV. At a loop factor of 0.20 about 16 mV of correction is then still to come, which by the figure of the long run above is about 0.7 mV of its trip. The same sample gives +0.50 mV at tt_3v3_27, where the loop is faster.

## What would restore the margin

The residual of a settled loop is small at every corner. What is left is the loop's settling at the slow hot corner, where the factor falls to 0.20, from an initial error that is mostly the aux amp's own offset. A factor near 0.3 at ss_3v0_85 would put it near 0.45 at tt_3v3_27, where the loop's noise factor 1 + β/(2 - β) grows from 1.18 to 1.29. Less offset at the aux amp's outputs, from a larger aux input pair and better matched loads, shortens the start without touching the noise. Neither has been tried.

## Corrections after each update

trp minus trn in mV at the end of the offset phase of each share count, with the last step (update 16 less update 15) and the transient time.

| Corner | Sample | Trip (mV) | Loop factor | Updates 1 to 16 | Last step | Time (s) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 1 | -0.50 | 0.26 | -148.8 -170.2 -174.9 -175.6 -175.6 -175.5 -175.5 -175.4 -175.4 -175.4 -175.4 -175.4 -175.4 -175.4 -175.4 -175.4 | +0.02 | 93 |
| tt_3v3_27 | 2 | +0.50 | 0.32 | 12.0 -32.0 -64.3 -85.8 -100.3 -110.2 -117.1 -121.7 -124.9 -127.1 -128.6 -129.6 -130.3 -130.8 -131.1 -131.3 | -0.20 | 92 |
| tt_3v3_27 | 3 | -0.30 | 0.35 | -198.4 -204.2 -190.9 -179.2 -171.3 -166.1 -162.7 -160.5 -159.2 -158.2 -157.7 -157.3 -157.0 -156.9 -156.8 -156.7 | +0.08 | 93 |
| tt_3v3_27 | 4 | +0.10 | 0.32 | -164.5 -165.4 -153.6 -142.9 -135.2 -129.9 -126.3 -123.8 -122.2 -121.0 -120.2 -119.7 -119.3 -119.1 -118.9 -118.8 | +0.13 | 93 |
| tt_3v3_27 | 5 | +0.30 | 0.35 | 67.0 -8.3 -71.5 -113.6 -141.3 -159.6 -171.7 -179.6 -184.8 -188.1 -190.3 -191.8 -192.7 -193.3 -193.7 -193.9 | -0.24 | 91 |
| tt_3v3_27 | 6 | -0.50 | 0.33 | -8.3 -24.7 -34.9 -40.4 -43.7 -45.9 -47.4 -48.4 -49.0 -49.5 -49.8 -50.0 -50.1 -50.2 -50.3 -50.3 | -0.02 | 92 |
| tt_3v3_27 | 7 | -0.50 | 0.34 | -17.2 -31.8 -42.1 -47.7 -51.3 -53.7 -55.2 -56.3 -56.9 -57.4 -57.7 -57.9 -58.1 -58.2 -58.2 -58.3 | -0.03 | 92 |
| tt_3v3_27 | 8 | -0.30 | 0.36 | -14.4 -19.1 -22.7 -23.9 -24.5 -24.8 -25.0 -25.1 -25.2 -25.3 -25.3 -25.3 -25.4 -25.4 -25.4 -25.4 | +0.01 | 93 |
| ss_3v0_85 | 1 | -0.17 | 0.21 | -152.4 -178.9 -187.0 -192.2 -196.2 -199.3 -201.7 -203.7 -205.2 -206.4 -207.4 -208.1 -208.7 -209.1 -209.5 -209.8 | -0.28 | 84 |
| ss_3v0_85 | 2 | +0.82 | 0.20 | 32.1 -10.1 -45.2 -73.3 -95.9 -113.9 -128.4 -139.9 -149.2 -156.6 -162.4 -167.1 -170.8 -173.8 -176.1 -178.0 | -1.85 | 84 |
| ss_3v0_85 | 3 | -0.36 | 0.23 | -261.2 -277.5 -262.5 -248.4 -237.4 -228.9 -222.4 -217.4 -213.5 -210.6 -208.2 -206.5 -205.1 -204.0 -203.2 -202.6 | +0.64 | 86 |
| ss_3v0_85 | 4 | +0.23 | 0.21 | -166.4 -174.8 -168.2 -161.8 -156.5 -152.4 -149.0 -146.4 -144.3 -142.7 -141.4 -140.3 -139.5 -138.8 -138.3 -137.9 | +0.42 | 88 |
| ss_3v0_85 | 5 | +0.82 | 0.22 | 85.8 33.5 -24.9 -71.8 -109.0 -138.4 -161.7 -180.0 -194.4 -205.7 -214.5 -221.4 -226.8 -231.0 -234.2 -236.7 | -2.51 | 87 |
| ss_3v0_85 | 6 | -0.17 | 0.21 | -7.3 -19.2 -25.8 -30.6 -34.4 -37.3 -39.7 -41.5 -43.0 -44.2 -45.1 -45.8 -46.4 -46.9 -47.2 -47.5 | -0.29 | 87 |
| ss_3v0_85 | 7 | -0.37 | 0.21 | -5.8 -14.9 -25.5 -33.8 -40.4 -45.6 -49.8 -53.0 -55.6 -57.7 -59.3 -60.6 -61.6 -62.4 -63.0 -63.5 | -0.50 | 87 |
| ss_3v0_85 | 8 | -0.17 | 0.22 | -27.6 -29.1 -29.9 -30.5 -30.9 -31.1 -31.4 -31.5 -31.7 -31.8 -31.9 -31.9 -32.0 -32.0 -32.1 -32.1 | -0.02 | 87 |
| ss_3v0_m20 | 1 | -0.17 | 0.32 | -158.8 -176.1 -178.3 -179.6 -180.6 -181.2 -181.7 -182.0 -182.2 -182.4 -182.5 -182.5 -182.6 -182.6 -182.6 -182.6 | -0.01 | 97 |
| ss_3v0_m20 | 2 | not readable, drift | | 17.7 -33.5 -73.5 -101.6 -121.2 -135.0 -144.6 -151.3 -155.9 -159.1 -161.4 -162.9 -164.0 -164.7 -165.2 -165.5 | -0.29 | 92 |
| ss_3v0_m20 | 3 | -0.37 | 0.34 | -243.7 -234.6 -208.6 -190.9 -179.4 -171.9 -166.9 -163.6 -161.5 -160.0 -159.1 -158.4 -158.0 -157.7 -157.5 -157.4 | +0.13 | 95 |
| ss_3v0_m20 | 4 | +0.22 | 0.30 | -162.2 -156.7 -143.2 -133.7 -127.2 -122.7 -119.5 -117.3 -115.8 -114.7 -113.9 -113.4 -113.1 -112.8 -112.6 -112.5 | +0.13 | 95 |
| ss_3v0_m20 | 5 | not readable, drift | | 74.5 -2.1 -65.6 -110.4 -141.3 -162.4 -176.7 -186.3 -192.6 -196.8 -199.6 -201.4 -202.6 -203.4 -203.9 -204.3 | -0.33 | 90 |
| ss_3v0_m20 | 6 | -0.17 | 0.30 | -13.2 -23.2 -28.5 -32.4 -35.1 -37.1 -38.4 -39.4 -40.0 -40.5 -40.8 -41.1 -41.2 -41.3 -41.4 -41.4 | -0.05 | 91 |
| ss_3v0_m20 | 7 | -0.37 | 0.31 | -11.9 -22.9 -31.5 -37.9 -42.5 -45.6 -47.8 -49.3 -50.4 -51.1 -51.7 -52.0 -52.2 -52.4 -52.5 -52.6 | -0.09 | 84 |
| ss_3v0_m20 | 8 | not readable, drift | | -17.4 -20.1 -21.8 -23.3 -24.4 -25.1 -25.6 -26.0 -26.2 -26.4 -26.5 -26.6 -26.6 -26.7 -26.7 -26.7 | -0.01 | 84 |
| ff_3v6_m20 | 1 | -0.85 | 0.16 | -143.4 -168.4 -179.5 -181.2 -181.5 -181.6 -181.6 -181.7 -181.7 -181.7 -181.7 -181.8 -181.8 -181.8 -181.8 -181.7 | +0.03 | 106 |
| ff_3v6_m20 | 2 | +0.35 | 0.26 | 12.0 -21.5 -49.6 -65.9 -77.4 -85.8 -92.1 -96.8 -100.2 -102.7 -104.6 -106.0 -107.1 -107.8 -108.4 -108.8 | -0.38 | 105 |
| ff_3v6_m20 | 3 | -0.65 | 0.30 | -179.4 -194.9 -193.4 -185.5 -179.0 -174.3 -171.0 -168.8 -167.2 -166.0 -165.2 -164.7 -164.3 -164.0 -163.8 -163.6 | +0.18 | 96 |
| ff_3v6_m20 | 4 | -0.05 | 0.26 | -154.5 -164.5 -162.2 -153.8 -146.7 -141.5 -137.6 -134.8 -132.7 -131.2 -130.0 -129.2 -128.6 -128.1 -127.8 -127.5 | +0.30 | 100 |
| ff_3v6_m20 | 5 | -0.25 | 0.29 | 66.2 -0.3 -61.0 -101.6 -130.0 -150.2 -164.6 -174.9 -182.1 -187.3 -190.9 -193.4 -195.2 -196.5 -197.3 -197.9 | -0.58 | 111 |
| ff_3v6_m20 | 6 | -0.84 | 0.28 | -5.8 -27.4 -44.5 -51.7 -56.2 -59.4 -61.6 -63.3 -64.5 -65.4 -66.1 -66.5 -66.9 -67.1 -67.3 -67.3 | -0.08 | 109 |
| ff_3v6_m20 | 7 | -0.85 | 0.28 | -12.5 -31.8 -47.0 -53.1 -56.8 -59.5 -61.4 -62.8 -63.8 -64.6 -65.1 -65.5 -65.8 -66.0 -66.1 -66.2 | -0.06 | 104 |
| ff_3v6_m20 | 8 | -0.45 | 0.29 | -0.6 -11.6 -20.7 -22.6 -23.2 -23.6 -23.9 -24.1 -24.2 -24.3 -24.4 -24.5 -24.5 -24.5 -24.5 -24.5 | +0.02 | 104 |
| tt_3v3_27 | 20001 | -0.50 | 0.32 | -16.5 -47.6 -70.5 -85.3 -95.1 -101.8 -106.3 -109.3 -111.4 -112.8 -113.8 -114.5 -114.9 -115.2 -115.4 -115.5 | -0.12 | 91 |
| tt_3v3_27 | 20002 | -0.10 | 0.42 | 227.3 271.3 270.4 267.4 265.6 264.5 263.8 263.5 263.2 263.1 263.0 263.0 263.0 262.9 262.9 262.9 | -0.00 | 93 |
| tt_3v3_27 | 20003 | -0.10 | 0.32 | -10.4 40.8 74.8 99.4 116.3 127.9 135.8 141.1 144.7 147.2 148.8 150.0 150.7 151.2 151.6 151.8 | +0.25 | 94 |
| tt_3v3_27 | 20004 | +0.10 | 0.32 | 105.9 84.6 61.2 45.7 35.4 28.4 23.7 20.5 18.3 16.9 15.9 15.2 14.8 14.4 14.2 14.1 | -0.12 | 93 |
| tt_3v3_27 | 20005 | -0.50 | 0.36 | -34.6 -21.3 -2.5 12.0 21.7 28.0 32.1 34.7 36.4 37.4 38.1 38.6 38.8 39.0 39.1 39.2 | +0.09 | 88 |
| tt_3v3_27 | 20006 | -0.10 | 0.32 | 81.9 32.8 -7.0 -33.7 -51.6 -63.8 -72.1 -77.8 -81.6 -84.2 -86.0 -87.2 -88.0 -88.5 -88.9 -89.2 | -0.24 | 90 |
| tt_3v3_27 | 20007 | -0.10 | 0.34 | 14.6 34.0 46.6 56.5 63.4 68.0 71.0 73.1 74.4 75.3 75.9 76.3 76.6 76.7 76.8 76.9 | +0.09 | 91 |
| tt_3v3_27 | 20008 | +0.50 | 0.33 | 144.4 46.2 -36.3 -92.0 -129.8 -155.5 -173.0 -184.7 -192.7 -198.1 -201.6 -204.0 -205.6 -206.7 -207.4 -207.9 | -0.47 | 90 |
| ss_3v0_85 | 20001 | -0.18 | 0.20 | 23.3 -7.1 -37.5 -62.1 -81.7 -97.4 -110.0 -120.1 -128.2 -134.6 -139.8 -143.9 -147.2 -149.8 -151.9 -153.5 | -1.66 | 87 |
| ss_3v0_85 | 20002 | -0.36 | 0.27 | 190.2 259.6 288.9 308.7 323.3 334.1 342.1 347.9 352.2 355.3 357.5 359.1 360.3 361.1 361.7 362.2 | +0.44 | 90 |
| ss_3v0_85 | 20003 | -0.55 | 0.20 | -72.3 -19.3 24.0 58.7 86.6 108.9 126.8 141.1 152.5 161.6 168.9 174.7 179.2 182.9 185.8 188.1 | +2.30 | 75 |
| ss_3v0_85 | 20004 | +0.22 | 0.20 | 126.4 112.0 87.7 67.6 51.7 39.0 28.9 20.8 14.4 9.2 5.1 1.9 -0.8 -2.8 -4.5 -5.8 | -1.32 | 72 |
| ss_3v0_85 | 20005 | -0.37 | 0.22 | 19.2 11.5 9.1 7.6 6.5 5.7 5.1 4.6 4.2 3.9 3.7 3.5 3.4 3.3 3.2 3.1 | -0.06 | 76 |
| ss_3v0_85 | 20006 | +0.22 | 0.20 | 82.6 45.8 12.6 -14.0 -35.3 -52.4 -66.1 -77.0 -85.8 -92.9 -98.5 -103.1 -106.7 -109.6 -111.9 -113.8 | -1.85 | 76 |
| ss_3v0_85 | 20007 | -0.16 | 0.21 | 5.6 22.8 36.3 47.1 55.6 62.4 67.8 72.0 75.4 78.0 80.1 81.7 83.0 84.0 84.8 85.5 | +0.63 | 80 |
| ss_3v0_85 | 20008 | +1.22 | 0.20 | 177.9 112.2 36.8 -24.0 -72.6 -111.6 -142.9 -168.0 -188.0 -204.0 -216.7 -226.8 -234.8 -241.1 -246.1 -250.0 | -3.91 | 81 |
| ss_3v0_m20 | 20001 | -0.18 | 0.30 | 0.5 -34.5 -61.7 -81.3 -95.3 -105.2 -112.1 -117.0 -120.5 -122.9 -124.6 -125.8 -126.6 -127.2 -127.6 -127.9 | -0.28 | 79 |
| ss_3v0_m20 | 20002 | -0.17 | 0.45 | 221.3 282.1 296.7 302.2 304.9 306.4 307.2 307.6 307.8 308.0 308.0 308.1 308.1 308.1 308.1 308.1 | +0.00 | 79 |
| ss_3v0_m20 | 20003 | not readable, drift | | -32.4 28.3 70.3 100.4 121.8 136.8 147.3 154.7 159.8 163.3 165.8 167.5 168.6 169.4 170.0 170.4 | +0.39 | 77 |
| ss_3v0_m20 | 20004 | +0.02 | 0.29 | 109.6 81.9 54.6 34.8 20.9 11.1 4.2 -0.7 -4.2 -6.6 -8.3 -9.4 -10.3 -10.9 -11.4 -11.7 | -0.30 | 76 |
| ss_3v0_m20 | 20005 | -0.37 | 0.33 | -19.5 -10.3 1.2 8.8 13.8 17.1 19.3 20.8 21.8 22.4 22.9 23.2 23.4 23.5 23.6 23.7 | +0.06 | 81 |
| ss_3v0_m20 | 20006 | +0.03 | 0.29 | 67.4 19.6 -17.5 -44.3 -63.3 -76.9 -86.6 -93.4 -98.3 -101.7 -104.1 -105.8 -107.0 -107.9 -108.4 -108.8 | -0.40 | 80 |
| ss_3v0_m20 | 20007 | not readable, drift | | 1.9 24.8 40.8 51.5 58.8 63.8 67.3 69.7 71.4 72.5 73.3 73.8 74.2 74.4 74.6 74.7 | +0.10 | 85 |
| ss_3v0_m20 | 20008 | +0.62 | 0.31 | 159.2 56.7 -28.5 -89.3 -132.6 -163.2 -184.7 -199.6 -210.0 -217.1 -221.9 -225.1 -227.4 -228.9 -230.0 -230.7 | -0.70 | 82 |
| ff_3v6_m20 | 20001 | -0.85 | 0.27 | -20.9 -48.0 -69.5 -80.7 -88.3 -93.7 -97.7 -100.6 -102.7 -104.2 -105.4 -106.2 -106.8 -107.2 -107.5 -107.7 | -0.19 | 100 |
| ff_3v6_m20 | 20002 | +0.15 | 0.34 | 249.0 272.7 255.2 244.1 237.3 233.0 230.2 228.3 227.0 226.2 225.6 225.2 225.0 224.8 224.7 224.6 | -0.02 | 104 |
| ff_3v6_m20 | 20003 | +0.15 | 0.27 | 20.5 48.6 68.1 87.6 102.6 113.6 121.6 127.5 131.7 134.8 137.0 138.6 139.8 140.6 141.2 141.7 | +0.48 | 95 |
| ff_3v6_m20 | 20004 | -0.05 | 0.27 | 108.4 93.5 74.7 65.0 58.6 53.9 50.6 48.2 46.4 45.1 44.2 43.5 43.0 42.6 42.3 42.2 | -0.12 | 98 |
| ff_3v6_m20 | 20005 | -0.65 | 0.30 | -43.6 -27.3 -5.6 16.4 32.8 44.3 52.4 58.1 62.0 64.8 66.7 68.1 69.0 69.7 70.2 70.5 | +0.37 | 95 |
| ff_3v6_m20 | 20006 | -0.25 | 0.28 | 80.0 38.8 0.5 -23.6 -40.3 -52.4 -61.1 -67.4 -72.0 -75.3 -77.7 -79.5 -80.8 -81.7 -82.3 -82.7 | -0.43 | 93 |
| ff_3v6_m20 | 20007 | -0.05 | 0.28 | 23.2 35.7 43.6 54.7 63.5 69.8 74.3 77.5 79.8 81.5 82.7 83.5 84.1 84.6 84.9 85.1 | +0.27 | 96 |
| ff_3v6_m20 | 20008 | +0.34 | 0.28 | 138.1 55.0 -19.2 -70.0 -106.3 -132.7 -151.8 -165.8 -175.9 -183.2 -188.5 -192.3 -195.1 -197.1 -198.5 -199.5 | -0.99 | 93 |
