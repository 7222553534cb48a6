# Ramp reference settling in the whole column

In the first whole-column run at tt_3v3_27 the ramp did not fall at all, and the post found no crossing in the reset read. The ramp reference has no start-up branch, and from a cold supply its loop starts slowly: node X has 5 pF to charge through the mirror's reference side, and the loop crosses at only 150 kHz. The block benches had hidden this, because they start the mirror gate and node X near their levels by .ic.

The column bench now holds the mirror gate at vdda − 0.705 V and node X at vref through the supply ramp and lets go at 300 ns. The ramp then starts at vstart as it should (15 mV above the column at the reset read), but the DAC current is still settling through the row: the ramp barely falls in the reset read and falls about 0.75 mV a count in the signal read, against 0.977. A compensation capacitor of 1 pF in place of 3 pF doubles the loop's speed but leaves 46 degrees of phase margin at tt, too little for the corners, so we kept 3 pF. The fix still to be made is in the reference itself: a start-up that precharges X and the mirror gate while rst_n is low, and a faster loop.

A run with the product's 256-count hold-off (5.1 us before the row) did not convert either. The ramp then falls about 0.4 mV a count in the reset read and 0.26 mV a count in the signal read, where the ramp bench gives 0.99, so slow settling is not the whole story. The reference's refa and refb from the phase driver, and the comparator's switched load on the ramp, are the next things to look at, each in a bench with that one part real.
