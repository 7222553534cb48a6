# Comparator: offset margin

The offset row had no margin. With a seed set other than CI's, one sample at ff_3v6_m20 reached 2.1 mV on an earlier circuit, whose corrections settled by the fifth update, so the residual was set by the loop's gain L. We raised L and slowed the loop to a loop factor near 0.3 per update (a 6 fF flying capacitor, 2.5 pF hold capacitors and the aux amp's cross-coupled pair at 0.9 of its diodes), gave the preamp loads of low gm, and fed the offset bench through stand-ins of the real sides (see the note on the offset bench with the real sides). This note records the offset bench on those circuits at every corner, with CI's seeds and with a second seed set.

On the circuits as they now stand, with the bench at gmin 1e-15, every sample that the bench can read stays at or below 1.78 mV (ff_3v6_m20, CI's sample 8), against the specification's 2 mV. One sample, 20002 at ss_3v0_m20, stops with a timestep too small, so with the second seed set the row is not measured at that corner. The drift that the measure refused at ss_3v0_m20 was the simulator's: the pixel's floating nodes drained through the default gmin, 1 pS, in samples whose gmin stepping failed (the note on the offset bench with the real sides, section on floating nodes at the default gmin). The margin is now thin for another reason: with the new draws, CI's sample 8 trips at -1.27 mV at tt_3v3_27 and -1.78 mV at ff_3v6_m20, with its loop settled.

## The loop as built

We ran CI's sample 1 at tt_3v3_27 twice from its own deck with the hold nodes, the preamp outputs and both inputs saved, once as it is and once with hrst held high, which keeps the hold capacitors at vsc and opens the loop. With the loop open, the aux amp's own offset puts -155 mV on trp minus trn, the preamp's output difference at the end of the offset phase is -20 mV, and the trip is +0.90 mV. With the loop closed, the hold difference settles 0.30 mV lower, trp minus trn moves to -175 mV, the offset-phase output to +4.2 mV, and the trip to -0.50 mV. So the aux amp's gain is about 67 from the hold to the triode gates, and the preamp's offset-phase output moves 1.21 mV per mV there, a loop gain L near 81. With the measured loop factor of 0.33 that is a share of 0.004 per update, as the capacitors give. The offset-phase output does not settle near zero but at +4.2 mV, which we have not traced.

In this sample most of the correction cancels the aux amp's own offset, not the preamp's. The first correction, read 19 ns after the first share, is mostly the aux amp's own output, and in many samples it has the other sign from the final one (CI's sample 5 at tt_3v3_27 goes from +67 to -194 mV). So the loop's largest initial error is the aux amp's amplified offset, up to 430 mV on trp minus trn, and a sample that starts far from its final correction is still settling at count 256 where the loop factor is lowest.

The figures in this section are from the earlier runs, on the sink before its gate-line filter.

## CI's seeds

`signoff sim signoff/gencolumn.toml offset --corner NAME -j 2`, schematic, 8 samples a corner (sample n draws with seed n), on the circuits as they now stand, with the sink's gate-line filter, which changes every sample's draw. The bench runs at gmin 1e-15 (the note on the offset bench, section on floating nodes at the default gmin). The transient time is what each run prints, and the CPU time is the user time of the whole command over its 8 samples, with two or three runs at once and the machine busy. "Fell back" lists the samples whose operating point fell back to a transient one.

| Corner | Worst offset_mv | Signed trips (mV) | Fraction the preamp sees | Loop factor | Transient time a sample (s) | CPU-min a sample | Fell back |
|---|---|---|---|---|---|---|---|
| tt_3v3_27 | 1.27 (sample 8) | -1.27 to +0.30 | 0.779 to 0.784 | 0.31 to 0.33 | 87 to 100 | 1.55 | none |
| ss_3v0_85 | 1.14 (sample 8) | -1.14 to +0.62 | 0.753 to 0.762 | 0.19 to 0.21 | 83 to 87 | 1.43 | none |
| ss_3v0_m20 | 0.94 (sample 8) | -0.94 to +0.22 | 0.765 to 0.771 | 0.28 to 0.31 | 82 to 101 | 1.51 | 1, 4, 6 |
| ff_3v6_m20 | 1.78 (sample 8) | -1.78 to +0.15 | 0.829 to 0.835 | 0.25 to 0.28 | 94 to 101 | 1.63 | none |

At tt_3v3_27 the bench at the default gmin, run on the same circuits with `-j 1`, gives every sample's trip, fraction and last correction within 0.0001 mV, 0.0001 and 0.004 mV of these; no sample there falls back. At ss_3v0_m20 samples 1, 4 and 6 fall back, all eight are readable, and the zero window drifts by at most 1.6 uV (224 uV in sample 1 at the default gmin). The plan allows 1.25 CPU-min a sample; the bench takes 1.5 to 1.6.

CI's sample 8 is the worst at every corner run, and its loop has settled: at ff_3v6_m20 its last update moves the correction by 0.41 mV at a factor of 0.25, so about 1.2 mV of correction is still to come, which by the figure of the long run below is under 0.1 mV of trip. So -1.78 mV is that sample's residual, not the loop's settling. We have not traced it.

At ss_3v0_85 the loop takes 0.19 to 0.21 of the remaining error per update, and in samples 1 and 2 the last update still moves the correction by about 2 mV; they trip at +0.62 and -0.74 mV. The worst there is again sample 8, at -1.14 mV, whose correction has settled (last step 0.05 mV).

On the earlier draws at ss_3v0_85 the loop took only 0.20 to 0.23 of the remaining error per update, and the corrections of samples 2 and 5 had to move about 190 and 330 mV. We ran sample 5 from its own deck with the zero input held for 512 counts instead of 256 (the same draw and the same first 16 corrections). Its correction settled 8.4 mV further on, and its trip fell from +0.82 to +0.43 mV, about 0.05 mV per mV of correction. So half of the worst offset at the slow hot corner was a loop that had not settled by count 256.

## Second seed set

`signoff sim signoff/gencolumn.toml offset --corner NAME -j 2 --seed 2` (ss_3v0_85 with `-j 1`, ff_3v6_m20 with `-j 3`), samples 20001 to 20008, figures and times as above.

| Corner | Worst offset_mv | Signed trips (mV) | Fraction the preamp sees | Loop factor | Transient time a sample (s) | CPU-min a sample | Fell back |
|---|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.89 (sample 20004, 20008) | -0.89 to -0.10 | 0.778 to 0.789 | 0.29 to 0.39 | 82 to 94 | 1.47 | none |
| ss_3v0_85 | 0.95 (sample 20008) | -0.95 to +0.03 | 0.756 to 0.763 | 0.20 to 0.25 | 77 to 88 | 1.39 | none |
| ss_3v0_m20 | 0.76 (sample 20008; 20002 not readable) | -0.76 to +0.02 | 0.765 to 0.773 | 0.29 to 0.34 | 88 to 143 | 1.48 | none |
| ff_3v6_m20 | 1.42 (sample 20004, 20008) | -1.42 to +0.15 | 0.828 to 0.838 | 0.26 to 0.33 | 95 to 103 | 1.65 | none |

With this set the worst is 20004 and 20008 at ff_3v6_m20, at -1.42 mV. At ss_3v0_m20 sample 20002 stops at 4.29 us with a timestep too small at node cmp, after 143 s of transient time. At the default gmin the same sample runs to the end but drifts by 0.224 mV over the zero window and is refused, both with the kit's default gmin stepping (which fails, and source stepping finds the operating point) and with `gminsteps=10`; at gmin 1e-14 it stops at 3.61 us, in the same phase of the count (7.8 ns in). That sample is open.

On the earlier draws the worst sample of both sets was 20008 at ss_3v0_85, at +1.22 mV, whose correction still moved by 3.9 mV at the last update: about 0.7 mV of its trip was a loop that had not settled.

## What would restore the margin

On the earlier draws the residual of a settled loop was small at every corner, and what was left was the loop's settling at the slow hot corner, where the factor falls to 0.20, from an initial error that is mostly the aux amp's own offset. A factor near 0.3 at ss_3v0_85 would put it near 0.45 at tt_3v3_27, where the loop's noise factor 1 + β/(2 - β) grows from 1.18 to 1.29. Less offset at the aux amp's outputs, from a larger aux input pair and better matched loads, shortens the start without touching the noise. On the new draws a settled sample, CI's sample 8, leaves 1.3 to 1.8 mV, so a shorter start alone would not restore the margin. Neither has been tried.

## Corrections after each update

trp minus trn in mV at the end of the offset phase of each share count, with the last step (update 16 less update 15) and the transient time. On the circuits as they now stand, bench at gmin 1e-15:

| Corner | Sample | Trip (mV) | Loop factor | Updates 1 to 16 | Last step | Time (s) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 1 | +0.10 | 0.33 | 153.4 103.3 55.8 23.8 2.4 -12.1 -21.9 -28.5 -32.9 -35.9 -38.0 -39.3 -40.3 -40.9 -41.3 -41.6 | -0.27 | 98 |
| tt_3v3_27 | 2 | -0.30 | 0.32 | -196.7 -149.7 -103.2 -69.6 -46.4 -30.7 -19.9 -12.6 -7.6 -4.2 -1.9 -0.4 0.7 1.5 2.0 2.3 | +0.36 | 95 |
| tt_3v3_27 | 3 | +0.10 | 0.31 | 40.7 52.5 58.4 63.5 67.2 69.8 71.6 72.8 73.6 74.2 74.6 74.8 75.0 75.1 75.2 75.3 | +0.07 | 100 |
| tt_3v3_27 | 4 | -0.89 | 0.31 | 42.1 59.2 71.5 81.5 88.8 93.9 97.3 99.7 101.4 102.5 103.3 103.8 104.1 104.4 104.6 104.7 | +0.13 | 99 |
| tt_3v3_27 | 5 | +0.30 | 0.32 | -170.5 -146.2 -114.8 -91.5 -75.6 -64.8 -57.6 -52.6 -49.3 -47.0 -45.5 -44.5 -43.8 -43.3 -43.0 -42.7 | +0.24 | 87 |
| tt_3v3_27 | 6 | -0.10 | 0.31 | -110.0 -97.9 -78.1 -62.3 -51.1 -43.2 -37.8 -34.0 -31.4 -29.6 -28.3 -27.5 -26.9 -26.4 -26.1 -25.9 | +0.22 | 87 |
| tt_3v3_27 | 7 | -0.69 | 0.33 | -68.1 -43.9 -19.4 -1.2 11.4 19.8 25.5 29.3 31.9 33.6 34.8 35.6 36.1 36.5 36.7 36.9 | +0.17 | 88 |
| tt_3v3_27 | 8 | -1.27 | 0.31 | -4.7 1.1 12.8 22.6 29.7 34.7 38.2 40.6 42.2 43.4 44.2 44.7 45.1 45.3 45.5 45.7 | +0.14 | 90 |
| ss_3v0_85 | 1 | +0.62 | 0.20 | 140.1 110.3 73.0 42.7 18.5 -0.8 -16.2 -28.5 -38.3 -46.2 -52.5 -57.5 -61.5 -64.7 -67.2 -69.3 | -2.02 | 86 |
| ss_3v0_85 | 2 | -0.74 | 0.20 | -249.0 -221.5 -183.3 -152.3 -127.7 -108.4 -93.1 -80.9 -71.2 -63.5 -57.4 -52.5 -48.7 -45.6 -43.1 -41.1 | +1.97 | 86 |
| ss_3v0_85 | 3 | +0.03 | 0.20 | 21.3 30.1 36.4 41.3 45.3 48.5 51.1 53.1 54.7 56.0 57.0 57.8 58.5 59.0 59.4 59.7 | +0.33 | 83 |
| ss_3v0_85 | 4 | -0.94 | 0.21 | 48.7 72.6 91.1 106.0 118.0 127.5 135.1 141.1 145.9 149.7 152.7 155.1 157.0 158.5 159.7 160.7 | +0.95 | 84 |
| ss_3v0_85 | 5 | +0.03 | 0.21 | -211.3 -209.4 -189.1 -172.0 -158.5 -147.8 -139.3 -132.6 -127.3 -123.1 -119.7 -117.1 -114.9 -113.3 -111.9 -110.8 | +1.07 | 87 |
| ss_3v0_85 | 6 | -0.36 | 0.19 | -116.9 -113.8 -97.4 -83.5 -72.1 -63.0 -55.7 -49.8 -45.1 -41.2 -38.2 -35.7 -33.7 -32.1 -30.8 -29.7 | +1.05 | 86 |
| ss_3v0_85 | 7 | -0.94 | 0.20 | -78.9 -59.9 -35.8 -16.1 -0.3 12.3 22.3 30.3 36.6 41.7 45.8 49.0 51.5 53.6 55.2 56.5 | +1.29 | 86 |
| ss_3v0_85 | 8 | -1.14 | 0.20 | 68.2 68.3 68.9 69.5 70.1 70.6 70.9 71.2 71.5 71.7 71.8 72.0 72.1 72.1 72.2 72.3 | +0.05 | 87 |
| ss_3v0_m20 | 1 | +0.22 | 0.29 | 149.8 95.8 48.4 15.1 -8.4 -24.9 -36.6 -44.8 -50.5 -54.6 -57.5 -59.5 -61.0 -62.0 -62.7 -63.1 | -0.48 | 82 |
| ss_3v0_m20 | 2 | -0.37 | 0.30 | -221.5 -170.5 -124.0 -92.1 -70.1 -54.7 -44.0 -36.4 -31.1 -27.4 -24.8 -22.9 -21.6 -20.7 -20.1 -19.6 | +0.47 | 85 |
| ss_3v0_m20 | 3 | +0.02 | 0.31 | 35.9 38.5 38.4 37.8 37.3 36.9 36.6 36.4 36.3 36.3 36.2 36.1 36.1 36.1 36.1 36.1 | +0.00 | 89 |
| ss_3v0_m20 | 4 | -0.75 | 0.31 | 47.7 76.4 96.0 110.7 121.4 128.9 134.1 137.7 140.2 141.9 143.1 143.9 144.5 144.9 145.2 145.4 | +0.19 | 87 |
| ss_3v0_m20 | 5 | +0.22 | 0.30 | -198.7 -174.9 -145.8 -126.0 -112.4 -103.1 -96.6 -92.0 -88.9 -86.7 -85.1 -84.0 -83.3 -82.7 -82.4 -82.1 | +0.26 | 98 |
| ss_3v0_m20 | 6 | -0.17 | 0.28 | -119.5 -105.7 -87.4 -73.3 -62.9 -55.4 -50.0 -46.2 -43.4 -41.5 -40.1 -39.1 -38.3 -37.8 -37.4 -37.2 | +0.27 | 96 |
| ss_3v0_m20 | 7 | -0.56 | 0.30 | -79.1 -48.7 -21.4 -2.4 10.9 20.2 26.8 31.4 34.6 36.9 38.5 39.6 40.4 41.0 41.3 41.6 | +0.27 | 99 |
| ss_3v0_m20 | 8 | -0.94 | 0.30 | 25.9 34.8 43.4 49.2 53.3 56.1 58.1 59.5 60.5 61.2 61.7 62.1 62.3 62.5 62.6 62.7 | +0.09 | 101 |
| ff_3v6_m20 | 1 | +0.15 | 0.28 | 165.4 123.4 79.2 50.4 30.1 15.6 5.0 -2.6 -8.1 -12.1 -15.0 -17.1 -18.6 -19.7 -20.5 -21.1 | -0.54 | 98 |
| ff_3v6_m20 | 2 | -0.65 | 0.26 | -165.9 -134.0 -96.8 -63.2 -37.9 -19.3 -5.7 4.4 11.8 17.2 21.2 24.1 26.3 27.9 29.1 30.0 | +0.88 | 97 |
| ff_3v6_m20 | 3 | +0.15 | 0.27 | 61.6 71.9 77.8 87.1 94.7 100.4 104.7 107.8 110.1 111.7 113.0 113.9 114.6 115.1 115.4 115.7 | +0.29 | 97 |
| ff_3v6_m20 | 4 | -1.04 | 0.25 | 44.9 45.6 44.6 49.5 53.9 57.4 59.9 61.8 63.2 64.3 65.1 65.7 66.1 66.4 66.7 66.9 | +0.22 | 97 |
| ff_3v6_m20 | 5 | +0.15 | 0.27 | -147.2 -127.3 -98.0 -70.9 -50.6 -35.8 -25.0 -17.1 -11.3 -7.1 -4.1 -1.8 -0.2 1.0 1.9 2.6 | +0.68 | 101 |
| ff_3v6_m20 | 6 | -0.25 | 0.26 | -102.3 -98.0 -85.3 -69.9 -57.7 -48.6 -41.8 -36.8 -33.0 -30.2 -28.1 -26.5 -25.4 -24.5 -23.9 -23.3 | +0.53 | 101 |
| ff_3v6_m20 | 7 | -0.84 | 0.28 | -59.0 -48.3 -33.7 -17.7 -5.5 3.5 9.9 14.5 17.8 20.2 21.9 23.2 24.1 24.7 25.1 25.5 | +0.38 | 96 |
| ff_3v6_m20 | 8 | -1.78 | 0.25 | -19.5 -20.0 -12.8 -1.9 6.9 13.6 18.7 22.4 25.3 27.4 28.9 30.1 31.0 31.6 32.1 32.5 | +0.41 | 94 |
| tt_3v3_27 | 20001 | -0.10 | 0.32 | 0.7 34.2 60.0 79.1 92.4 101.5 107.7 111.9 114.8 116.7 118.0 118.9 119.6 120.0 120.2 120.5 | +0.21 | 89 |
| tt_3v3_27 | 20002 | -0.10 | 0.39 | -207.4 -242.9 -241.6 -236.6 -232.9 -230.5 -229.1 -228.2 -227.6 -227.3 -227.1 -226.9 -226.9 -226.8 -226.8 -226.8 | +0.03 | 91 |
| tt_3v3_27 | 20003 | -0.50 | 0.29 | -106.9 -127.4 -130.0 -129.9 -129.5 -129.1 -128.9 -128.7 -128.6 -128.5 -128.4 -128.4 -128.4 -128.4 -128.3 -128.3 | +0.02 | 88 |
| tt_3v3_27 | 20004 | -0.89 | 0.34 | -133.9 -144.0 -134.4 -125.5 -119.1 -114.9 -112.1 -110.2 -109.0 -108.2 -107.7 -107.3 -107.1 -106.9 -106.8 -106.8 | +0.08 | 89 |
| tt_3v3_27 | 20005 | -0.10 | 0.33 | 31.8 44.9 53.6 60.7 65.7 69.2 71.6 73.1 74.2 74.9 75.4 75.8 76.0 76.1 76.2 76.3 | +0.07 | 93 |
| tt_3v3_27 | 20006 | -0.30 | 0.33 | -261.5 -277.1 -262.7 -248.9 -239.1 -232.6 -228.1 -225.2 -223.2 -221.9 -221.0 -220.3 -219.9 -219.7 -219.5 -219.3 | +0.14 | 94 |
| tt_3v3_27 | 20007 | -0.89 | 0.32 | 26.6 2.2 -19.3 -33.3 -42.6 -48.9 -53.3 -56.2 -58.2 -59.6 -60.5 -61.1 -61.6 -61.9 -62.1 -62.2 | -0.13 | 82 |
| tt_3v3_27 | 20008 | -0.89 | 0.32 | -128.3 -117.0 -99.5 -85.3 -75.4 -68.6 -64.0 -60.8 -58.7 -57.3 -56.3 -55.7 -55.2 -54.9 -54.7 -54.6 | +0.15 | 82 |
| ss_3v0_85 | 20001 | -0.35 | 0.20 | -34.6 -1.6 30.5 56.6 77.6 94.5 108.1 119.0 127.7 134.7 140.3 144.8 148.4 151.2 153.5 155.4 | +1.82 | 86 |
| ss_3v0_85 | 20002 | +0.02 | 0.25 | -167.3 -220.1 -238.9 -250.9 -259.7 -266.3 -271.3 -275.0 -277.8 -279.9 -281.4 -282.6 -283.5 -284.1 -284.6 -285.0 | -0.36 | 84 |
| ss_3v0_85 | 20003 | -0.38 | 0.20 | -37.2 -70.4 -89.2 -103.7 -115.2 -124.3 -131.6 -137.5 -142.1 -145.8 -148.8 -151.1 -153.0 -154.5 -155.6 -156.6 | -0.93 | 88 |
| ss_3v0_85 | 20004 | -0.76 | 0.21 | -123.3 -144.2 -143.8 -142.0 -140.5 -139.2 -138.2 -137.5 -136.8 -136.4 -136.0 -135.7 -135.5 -135.3 -135.1 -135.0 | +0.11 | 86 |
| ss_3v0_85 | 20005 | -0.17 | 0.21 | 37.2 54.0 65.8 75.2 82.8 88.8 93.5 97.3 100.3 102.7 104.6 106.1 107.3 108.2 108.9 109.5 | +0.59 | 82 |
| ss_3v0_85 | 20006 | +0.03 | 0.22 | -248.7 -283.3 -285.2 -284.4 -283.5 -282.8 -282.2 -281.7 -281.4 -281.1 -280.9 -280.7 -280.6 -280.5 -280.4 -280.4 | +0.06 | 83 |
| ss_3v0_85 | 20007 | -0.76 | 0.20 | 10.3 -1.2 -14.4 -25.1 -33.6 -40.4 -45.9 -50.3 -53.8 -56.6 -58.9 -60.7 -62.1 -63.3 -64.2 -65.0 | -0.75 | 81 |
| ss_3v0_85 | 20008 | -0.95 | 0.21 | -156.2 -152.7 -138.0 -125.5 -115.5 -107.6 -101.4 -96.5 -92.6 -89.5 -87.0 -85.1 -83.5 -82.3 -81.4 -80.6 | +0.77 | 77 |
| ss_3v0_m20 | 20001 | -0.17 | 0.30 | -19.5 22.0 54.2 76.7 92.7 104.0 111.9 117.5 121.5 124.3 126.2 127.6 128.6 129.2 129.7 130.0 | +0.34 | 97 |
| ss_3v0_m20 | 20002 | stopped, timestep too small | | | | |
| ss_3v0_m20 | 20003 | -0.37 | 0.30 | -78.3 -104.2 -115.8 -124.2 -130.2 -134.4 -137.4 -139.5 -140.9 -141.9 -142.6 -143.1 -143.4 -143.7 -143.8 -144.0 | -0.13 | 95 |
| ss_3v0_m20 | 20004 | -0.56 | 0.32 | -138.9 -138.8 -125.0 -115.2 -108.7 -104.2 -101.1 -99.0 -97.5 -96.5 -95.9 -95.5 -95.1 -94.9 -94.7 -94.6 | +0.10 | 96 |
| ss_3v0_m20 | 20005 | -0.17 | 0.31 | 27.3 45.8 58.1 66.3 72.0 76.0 78.7 80.6 82.0 82.9 83.5 83.9 84.2 84.5 84.6 84.7 | +0.12 | 89 |
| ss_3v0_m20 | 20006 | +0.02 | 0.34 | -263.2 -272.8 -258.1 -247.6 -240.8 -236.3 -233.4 -231.4 -230.1 -229.3 -228.7 -228.3 -228.1 -227.9 -227.8 -227.7 | +0.08 | 92 |
| ss_3v0_m20 | 20007 | -0.56 | 0.29 | 20.9 0.2 -17.3 -30.2 -39.4 -45.9 -50.5 -53.8 -56.1 -57.7 -58.9 -59.7 -60.3 -60.7 -61.0 -61.2 | -0.20 | 89 |
| ss_3v0_m20 | 20008 | -0.76 | 0.31 | -143.6 -125.5 -104.4 -89.9 -79.9 -73.0 -68.3 -65.0 -62.8 -61.2 -60.1 -59.3 -58.8 -58.4 -58.2 -58.0 | +0.17 | 88 |
| ff_3v6_m20 | 20001 | +0.15 | 0.28 | 20.0 39.3 54.9 71.5 84.4 93.8 100.6 105.6 109.2 111.7 113.6 115.0 115.9 116.7 117.2 117.6 | +0.41 | 101 |
| ff_3v6_m20 | 20002 | -0.65 | 0.33 | -217.9 -250.6 -251.7 -244.2 -237.9 -233.5 -230.5 -228.5 -227.1 -226.2 -225.6 -225.2 -224.9 -224.8 -224.6 -224.5 | +0.11 | 101 |
| ff_3v6_m20 | 20003 | -0.85 | 0.26 | -121.0 -139.1 -142.1 -138.5 -135.1 -132.6 -130.6 -129.2 -128.2 -127.4 -126.9 -126.5 -126.2 -126.0 -125.8 -125.6 | +0.16 | 101 |
| ff_3v6_m20 | 20004 | -1.42 | 0.29 | -134.8 -150.5 -148.4 -140.4 -133.9 -129.1 -125.7 -123.3 -121.6 -120.4 -119.5 -118.9 -118.4 -118.1 -117.9 -117.7 | +0.20 | 99 |
| ff_3v6_m20 | 20005 | -0.05 | 0.27 | 35.5 39.7 41.4 47.6 52.9 56.9 59.7 61.8 63.3 64.4 65.2 65.8 66.2 66.5 66.7 66.9 | +0.21 | 103 |
| ff_3v6_m20 | 20006 | -0.65 | 0.27 | -260.0 -280.3 -272.1 -257.8 -246.3 -237.9 -231.7 -227.2 -223.9 -221.5 -219.8 -218.5 -217.5 -216.8 -216.3 -215.9 | +0.42 | 102 |
| ff_3v6_m20 | 20007 | -1.23 | 0.27 | 38.8 9.5 -17.7 -33.6 -44.5 -52.4 -58.2 -62.4 -65.5 -67.7 -69.4 -70.5 -71.4 -72.1 -72.5 -72.8 | -0.29 | 95 |
| ff_3v6_m20 | 20008 | -1.42 | 0.26 | -111.3 -111.6 -103.9 -91.8 -82.0 -74.7 -69.3 -65.4 -62.5 -60.3 -58.7 -57.6 -56.7 -56.1 -55.7 -55.3 | +0.39 | 97 |
