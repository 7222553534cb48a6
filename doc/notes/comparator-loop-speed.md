# Comparator: offset loop too slow at first

With 2 pF hold capacitors (1 pF differential), a 25 fF flying sample capacitor and an aux amp loaded by diodes and a cross-coupled pair of 0.6 times their width, the offset-phase output fell by only about 17% per update, so the loop factor alpha(1+L) was near 0.17 instead of 0.3 to 1. The measured alpha was about 0.014, lower than the capacitor ratio because the sample capacitor loads the preamp output while it samples, and the aux amp gain was only about 9.

We halved the hold capacitors to 1 pF each and raised the cross-coupled pair to 0.8 of the diode width, which roughly doubles the aux amp gain. In the mismatch run of the offset bench at tt_3v3_27 the correction now goes about 75% of the way in the first update and has settled by the fifth.
