# Ramp reference: eight-count pattern

The ramp's drop per count shows a pattern with the reference period: the count that holds refa drops about 0.6 mV more, and the next few counts drop less, so the average is right. The DAC current into a fixed 1.6 V source shows a sawtooth of about 5% peak to peak within each period, which follows the follower current as X recovers from the charge share. This is far from the well-under-1% that the DAC current should meet, and the 0.6 mV step is about 0.6 LSB of DNL every eight counts. The cause of the single-count step is not found yet. Slope measurements in the trim use windows of whole reference periods, where the pattern cancels.
