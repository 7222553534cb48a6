# Trim bench: strobes and run time

The trim bench used to drive the reference and a stand-in load from ideal pulse sources, and its drop per count did not match the column's. It now runs the product's row as the column bench does: the column logic's lines, written as PWL sources, drive the phase driver through kit buffers, and the column's comparator loads the ramp. The row is the product's, with 256 counts of hold-off, a 64-count reset read and the signal read, and the word segments of the trim sit in the signal read.

We compared four ways of making the strobes on the same word run (tt_3v3_27, 27 C, 3.3 V, schematic). The figure is word 15's drop per count across C_int in its two segments, against 0.971 mV in the column bench.

| strobes | load on the ramp | word 15, mV per count | CPU of the word run |
| --- | --- | --- | --- |
| phase driver from the logic lines | comparator | 0.9721, 0.9719 | 11.3 min |
| ideal pulses, 0.3 ns edges | comparator | 0.9672, 0.9669 | 3.3 min |
| ideal pulses, 0.3 ns edges | none | 0.9670, 0.9666 | 1.0 min |
| phase driver record, replayed as PWL | comparator | 0.9759, 0.9755 | 8.4 min |

The comparator moves the drop across C_int by only 0.02 %, while it moves the ramp output's drop by about 5 %. The strobe edges move it by 0.5 %: each refa and refb edge injects charge into C_ref and X, and that charge is about 1 % of the 77 fC that C_ref carries each period. So the bench needs the driver's own edges, and only the real driver gave the column's figure.

We tried to record the driver once for 18 counts (13 CPU-s) and replay its lines as PWL sources with a 2 mV fit. Each count then carried about 200 breakpoints, so the run cost nearly as much as the driver itself, and the drop came out 0.4 % high, since ideal sources take none of the switches' charge back into the lines. We dropped it.

The trim is made once for each process corner, at 27 C and 3.3 V, so the points of a corner now share one word run. The first point to arrive runs it in a folder named by a hash of the corner's models, the netlist and our circuits and code. The other points wait on a lock and read its figures.

At ff_3v6_m20 the cold start failed with "timestep too small" on vref 30 ns into the supply ramp when the first step was 1 ns. With a 0.25 ns first step, as the column bench uses, it starts. The maximum step stays 5 ns.

The bench is far over its CPU budget. A point run is 1024 counts of driver, ramp and comparator, 35 CPU-min at ff_3v6_m20, against 2.5 CPU-min a point in the plan, and a corner's word run adds 11 CPU-min. Of a count's CPU, about 70 % goes to the phase driver and 30 % to the comparator. The ramp alone takes less than a tenth.

| point | word | words at 27 C, 3.3 V (word 15) | gain error |
| --- | --- | --- | --- |
| tt_3v3_27, 3.6 V, -20 C | 15 | 0.9720, 0.9719 mV | none: "timestep too small" at 6.265 us |
| ff_3v6_m20, 3.6 V, -20 C | 15 | 0.9761, 0.9772 mV | +0.47 % |

The tt point stops in the reset phase of count 292, seven counts after the reset read's crossing, with ngspice blaming vref. It stops at the same time with the Gear order held to 2, so it is not the integration order. We saved every node up to the stop. vref is quiet there. What moves is the comparator's latch: its nodes la, lb, da and db are mid-swing, 1.44 to 1.66 V, and comp_out moved 0.35 V in the last 140 ps, so the step collapses inside a latch decision. Why this decision, with the ramp 5.6 mV below the column, is not yet found.
