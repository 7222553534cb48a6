# Trim bench: strobes and run time

The trim bench drives the ramp block with its load as built, the comparator's input switches with their 5 pF capacitors (the ramp load of the ramp bench), and without the comparator core. The row is the product's: 256 counts of hold-off, then each read with its 20-count pre-run, with the word segments in the signal read and the 25 mV gap.

The word run of a process corner, at 27 C and 3.3 V, drives the ramp's ten switch lines and the load's six through the phase driver itself. The driver is fed from the logic's outputs at vddl through 1 kOhm, and its comparator lines carry the gate loads of the phase driver bench less the input switches. The run records every switch line and keeps, for each, the median edge at its logic line's rise and at its fall. The point runs replay those edges on the ramp's lines, scaled to the point's vdda, and give the load's lines trapezoids with the driver's delay and 10 to 90 % time. A point costs 4.3 CPU-min this way, and 12.5 CPU-min with the driver itself.

An earlier form put ideal 0.3 ns edges at the driver's delays. The driver's complements switch about 0.2 ns apart from their true lines, and with ideal edges that skew left C_ref about 11 mV off at the start of each period, so word 15's drop read 0.41 % above the driver's at tt and 0.6 % above at ff. The replayed edges carry the skew and the driver's edge times.

## Results

Schematic, one word run per process corner at 27 C and 3.3 V, with the reference as it now starts (see the note on the slope agreement). Gain errors are signed, in %.

| corner | word | -20 C, 3.0 V | -20 C, 3.6 V | 85 C, 3.0 V | 85 C, 3.6 V |
| --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 15 | not run | not run | not run | +0.248 |
| ff_3v6_m20 | 14 | +0.310 | +0.348 | +0.329 | +0.529 |

The other points of tt_3v3_27 and the points of ss_3v0_85 were not run with this bench. Word 15's drop at ff_3v6_m20 is 0.9816 mV per count across C_int, 0.52 % above the target, so the choice is word 14. Before the reference's start was mended, the same point at 85 C and 3.6 V gave +1.30 % with the ideal strobes, because vg still settled through the reset read at 3.6 V.

The replayed edges are not exact. At ff_3v6_m20, 85 C and 3.6 V with word 14, the point with the phase driver itself gives +0.450 %, against +0.529 % replayed. That 0.08 % of gain is above the 0.05 % within which a stand-in for the driver should read.

A trim bit that is set from the start now rises with vddl. When it was held at 1.2 V from time 0, word 15 stopped the cold start at ff_3v6_m20, -20 C and 3.6 V with "timestep too small" on vref at 119 ns.

With the comparator on the ramp, the tt point at 3.6 V and -20 C stopped with "timestep too small" at 6.265 us. The step collapsed inside a latch decision in count 292, seven counts after the reset read's crossing, with la, lb, da and db mid-swing. The bench no longer runs the comparator, so the comparator's own benches must look at this.
