# Comparator: offset margin

The specification holds the input offset to 2 mV, 256 counts after power-up, over the fixed-seed mismatch run at every corner. The offset bench reads it from a supply ramp with the bias block as the column connects it, and the logic's hold reset released in the compare phase of the first sample's count (see the note on the hold reset). The loop then has sixteen updates before count 256.

The loop's largest initial error is the aux amp's own offset, amplified onto the triode gates: the first corrections reach 100 to 230 mV of trp minus trn, and in many samples they have the other sign from the final one. Since the 200 fF capacitor across trp and trn went in, the loop answers an update over about one update period, so its corrections rise, overshoot by a few tens of millivolts and come back (the table at the end). The bench's loop factor, read as the ratio of successive steps as for a first-order loop, is therefore only a rough figure now (0.01 to 0.30). At count 256 the last update of CI's samples still moves the correction by up to 11 mV (ss_3v0_85, sample 3), which at the 0.05 mV of trip per mV of correction that a longer run of an earlier circuit showed is up to about 0.5 mV of trip.

## CI's seeds

`signoff sim signoff/gencolumn.toml offset --corner NAME -j 6`, schematic, samples 1 to 8 (sample n draws with seed n), at commit 974e1c7, with ten to fourteen simulations on the eight cores. The transient time is what each run prints.

| Corner | Worst offset_mv | Signed trips (mV) | Fraction the preamp sees | Loop factor | hold_level (mV) | Transient time a sample (s) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.96 (sample 4) | -0.96 to +0.32 | 0.744 to 0.790 | 0.16 to 0.28 | -14.9 to -13.6 | 232 to 309 |
| ss_3v0_85 | 0.61 (sample 5) | -0.61 to +0.27 | 0.729 to 0.772 | 0.02 to 0.28 | -21.6 to -19.4 | 217 to 318 |
| ss_3v0_m20 | 1.07 (sample 4) | -1.07 to +0.66 | 0.730 to 0.793 | 0.11 to 0.25 | -20.2 to -18.4 | 234 to 319 |
| ff_3v6_m20 | 1.26 (sample 3) | -1.26 to -0.05 | 0.818 to 0.833 | 0.16 to 0.28 | -21.1 to -19.7 | 261 to 347 |

## Second seed set

The same command with `--seed 2` (samples 20001 to 20008), with ten to fourteen simulations on the eight cores.

| Corner | Worst offset_mv | Signed trips (mV) | Fraction the preamp sees | Loop factor | hold_level (mV) | Transient time a sample (s) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.94 (sample 20004) | -0.94 to +0.51 | 0.763 to 0.805 | 0.12 to 0.25 | -14.8 to -13.8 | 321 to 575 |
| ss_3v0_85 | 0.95 (sample 20002) | -0.95 to +0.21 | 0.734 to 0.786 | 0.01 to 0.29 | -21.3 to -19.5 | 296 to 572 |
| ss_3v0_m20 | 1.05 (sample 20006) | -1.04 to +1.05 | 0.740 to 0.813 | 0.09 to 0.26 | -20.2 to -18.5 | 312 to 575 |
| ff_3v6_m20 | 1.25 (sample 20007) | -1.25 to +0.34 | 0.822 to 0.836 | 0.13 to 0.30 | -21.1 to -20.1 | 329 to 348 |

## Corrections after each update

trp minus trn in mV at the end of the offset phase of each share count for CI's samples, with the last step (update 16 less update 15):

| Corner | Sample | Trip (mV) | Updates 1 to 16 | Last step |
|---|---|---|---|---|
| tt_3v3_27 | 1 | -0.08 | 10.1 8.3 1.7 -7.4 -17.4 -27.2 -35.9 -43.1 -48.5 -52.3 -54.5 -55.5 -55.5 -54.8 -53.8 -52.5 | +1.23 |
| tt_3v3_27 | 2 | +0.16 | 6.2 -10.0 -33.3 -59.7 -85.8 -109.2 -128.5 -143.2 -153.1 -158.8 -160.9 -160.4 -158.0 -154.5 -150.6 -146.8 | +3.79 |
| tt_3v3_27 | 3 | -0.78 | -111.2 -179.4 -207.7 -208.8 -191.0 -161.8 -127.7 -93.7 -63.2 -38.2 -19.5 -6.9 0.1 2.6 1.8 -1.2 | -2.98 |
| tt_3v3_27 | 4 | -0.96 | 17.8 57.4 99.0 139.6 175.9 205.8 228.3 243.7 252.4 255.6 254.6 250.8 245.2 238.9 232.7 227.2 | -5.49 |
| tt_3v3_27 | 5 | -0.46 | 47.4 77.9 90.0 89.6 80.5 66.3 49.8 33.2 18.2 5.7 -3.9 -10.7 -14.8 -16.6 -16.8 -15.8 | +1.03 |
| tt_3v3_27 | 6 | +0.10 | -45.3 -81.2 -103.6 -116.1 -120.5 -119.0 -113.5 -105.8 -97.3 -89.1 -81.9 -76.1 -71.8 -69.0 -67.4 -66.9 | +0.51 |
| tt_3v3_27 | 7 | +0.32 | -23.8 -57.0 -84.7 -107.2 -123.7 -134.5 -140.2 -141.8 -140.3 -136.8 -132.2 -127.3 -122.7 -118.8 -115.7 -113.5 | +2.17 |
| tt_3v3_27 | 8 | -0.12 | -27.2 -32.4 -26.7 -14.4 1.6 18.6 34.8 48.9 60.4 69.0 74.9 78.3 79.8 79.7 78.7 77.0 | -1.70 |
| ss_3v0_85 | 1 | -0.36 | 10.5 10.7 6.6 -0.4 -9.2 -18.8 -28.6 -38.0 -46.7 -54.3 -60.7 -66.0 -70.1 -73.2 -75.3 -76.6 | -1.29 |
| ss_3v0_85 | 2 | -0.54 | 5.9 -5.7 -23.5 -45.5 -69.5 -93.7 -117.0 -138.2 -156.9 -172.6 -185.4 -195.3 -202.4 -207.1 -209.8 -210.8 | -0.97 |
| ss_3v0_85 | 3 | -0.26 | -79.4 -150.5 -190.1 -209.5 -213.3 -205.3 -189.0 -167.5 -143.2 -118.3 -94.2 -72.1 -52.5 -35.9 -22.3 -11.6 | +10.64 |
| ss_3v0_85 | 4 | +0.01 | 12.5 43.5 76.8 111.7 146.2 178.7 208.1 233.7 255.1 272.3 285.5 294.8 300.8 304.0 304.9 303.9 | -0.96 |
| ss_3v0_85 | 5 | -0.61 | 36.6 65.6 80.9 86.9 85.8 79.5 69.6 57.6 44.7 31.7 19.4 8.2 -1.6 -9.9 -16.5 -21.7 | -5.16 |
| ss_3v0_85 | 6 | -0.12 | -31.1 -66.7 -92.5 -112.1 -126.2 -135.6 -141.0 -143.2 -142.8 -140.6 -137.1 -132.9 -128.3 -123.7 -119.4 -115.5 | +3.94 |
| ss_3v0_85 | 7 | -0.12 | -9.8 -38.1 -63.7 -87.4 -108.6 -126.9 -141.9 -153.9 -162.8 -169.0 -172.8 -174.6 -174.9 -173.9 -172.1 -169.8 | +2.36 |
| ss_3v0_85 | 8 | +0.27 | -23.8 -34.5 -35.7 -31.0 -22.0 -10.5 2.4 15.7 28.6 40.5 51.1 60.2 67.8 73.8 78.4 81.6 | +3.27 |
| ss_3v0_m20 | 1 | -0.13 | 12.1 11.2 5.6 -2.6 -12.1 -21.7 -30.6 -38.2 -44.2 -48.6 -51.4 -52.8 -53.1 -52.5 -51.4 -50.0 | +1.41 |
| ss_3v0_m20 | 2 | +0.30 | 8.4 -3.0 -20.6 -41.3 -62.5 -82.4 -99.6 -113.3 -123.2 -129.6 -132.8 -133.3 -131.9 -129.1 -125.5 -121.7 | +3.78 |
| ss_3v0_m20 | 3 | -0.04 | -92.3 -156.1 -185.8 -191.4 -179.0 -154.7 -123.8 -91.0 -59.8 -32.5 -10.5 5.9 16.7 22.7 24.7 23.5 | -1.12 |
| ss_3v0_m20 | 4 | -1.07 | 16.5 47.8 81.3 114.7 145.6 171.9 192.7 207.8 217.2 221.6 221.9 219.2 214.3 208.4 202.2 196.3 | -5.91 |
| ss_3v0_m20 | 5 | -0.53 | 46.4 76.3 90.6 93.7 88.4 77.5 63.5 48.4 33.8 20.8 10.1 2.0 -3.6 -6.9 -8.2 -8.0 | +0.21 |
| ss_3v0_m20 | 6 | +0.24 | -37.4 -70.4 -92.4 -106.4 -113.4 -114.9 -112.2 -106.7 -99.7 -92.3 -85.1 -78.7 -73.5 -69.6 -66.9 -65.4 | +1.55 |
| ss_3v0_m20 | 7 | +0.66 | -11.8 -41.5 -67.4 -89.1 -106.1 -118.0 -125.1 -128.2 -127.9 -125.2 -121.0 -116.1 -111.0 -106.3 -102.3 -99.2 | +3.13 |
| ss_3v0_m20 | 8 | +0.00 | -26.9 -32.5 -28.8 -19.1 -6.0 8.6 23.0 36.1 47.1 55.8 62.0 65.9 67.9 68.3 67.5 65.9 | -1.58 |
| ff_3v6_m20 | 1 | -0.25 | 11.6 11.3 5.6 -2.1 -10.4 -18.5 -25.7 -31.8 -36.7 -40.4 -43.1 -44.8 -45.9 -46.4 -46.5 -46.4 | +0.12 |
| ff_3v6_m20 | 2 | -0.64 | 7.1 -7.1 -29.0 -53.3 -77.0 -98.3 -116.3 -130.5 -141.1 -148.5 -153.1 -155.5 -156.3 -156.0 -155.0 -153.6 | +1.38 |
| ff_3v6_m20 | 3 | -1.26 | -139.1 -206.2 -231.7 -229.5 -209.9 -181.2 -149.5 -119.2 -92.8 -71.5 -55.5 -44.3 -37.3 -33.5 -32.2 -32.5 | -0.30 |
| ff_3v6_m20 | 4 | -0.26 | 24.7 66.5 107.8 146.7 180.7 208.4 229.6 244.8 254.6 260.1 262.2 261.9 260.1 257.3 254.2 251.2 | -3.03 |
| ff_3v6_m20 | 5 | -0.45 | 60.3 94.3 106.3 105.0 95.1 80.8 64.9 49.3 35.4 23.6 14.3 7.3 2.4 -0.7 -2.5 -3.2 | -0.74 |
| ff_3v6_m20 | 6 | -0.25 | -58.0 -91.8 -110.8 -118.9 -119.5 -115.4 -108.7 -101.0 -93.3 -86.5 -80.8 -76.3 -73.0 -70.8 -69.4 -68.8 | +0.67 |
| ff_3v6_m20 | 7 | -0.25 | -33.1 -65.6 -92.0 -112.0 -126.0 -134.8 -139.6 -141.2 -140.7 -138.8 -136.2 -133.4 -130.8 -128.5 -126.6 -125.2 | +1.39 |
| ff_3v6_m20 | 8 | -0.05 | -31.7 -35.1 -27.8 -14.0 2.9 20.2 36.2 50.2 61.7 70.8 77.5 82.2 85.3 87.1 87.9 88.0 | +0.15 |
