# Comparator: latch offset in the mismatch run

The first mismatch run of the offset bench at tt_3v3_27 gave 0.1 to 2.3 mV over the 8 samples (sigma 0.78 mV), with one sample above the specification's 2 mV. The corrections had settled in every sample by the fifth update, so the loop itself was not short of time. The offset loop nulls the preamp output in the offset phase, and cannot see the latch, whose offset reaches the input divided by the dynamic gain of about 20. With n-pair devices of 1/0.45 um the kit's mismatch gives about 10 mV per device, so near 14 mV for the pair and 0.7 mV at the input, which is most of what we saw.

We enlarged the n-pair to 2/1 um and the p-pair to 4/1 um, which brings the pair to about 7 mV and its share at the input to about 0.35 mV. Regeneration still ends well inside the reset phase, and resolution and overdrive recovery at tt_3v3_27 did not get worse (0.3 mV and 0.6 mV).
