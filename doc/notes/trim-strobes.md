# Trim bench: strobes and run time

The trim bench drives the ramp block alone. Its ten switch lines come from PWL sources at vdda with 0.3 ns edges, and the deck holds no phase driver, kit buffer or comparator. The ramp output keeps its 20 fF wire load. The row is still the product's: 256 counts of hold-off, a 64-count reset read and the signal read, with the word segments in the signal read.

Each edge sits where the phase driver puts that line's half swing in the product's row. We take the logic's times and add the driver's delays, read from a run of the phase driver bench at tt, 3.3 V, 1.2 V and 27 C (its kit buffers driven through 100 ohm with 0.15 ns edges). Over 3.0 to 3.6 V these move by 0.3 ns at most.

| line | after its logic line rises | after it falls |
| --- | --- | --- |
| refa, refa_b | 1.68, 1.87 ns | 0.81, 1.04 ns |
| refb, refb_b | 0.62, 0.45 ns | 2.08, 1.86 ns |
| ishort, ishort_b | 1.51, 1.72 ns | 0.68, 0.89 ns |
| ihold, ihold_b | 1.56, 1.77 ns | 0.68, 0.89 ns |
| irun, irun_b | 1.54, 1.73 ns | 0.66, 0.85 ns |

With the driver and comparator in the deck a point cost about 38 CPU-min and a corner's word run 11 CPU-min. Now a point takes 0.5 to 0.8 CPU-min and a word run 0.3 to 0.4 CPU-min. The hold-off is 256 of the word run's 434 counts and 256 of a point's 1026. The whole word run is well inside its budget, so we keep the column's row start.

## Drop per count

At tt_3v3_27, word 15 gives 0.97607 and 0.97564 mV per count across C_int, against 0.971 mV in the column bench. That is +0.52 % and +0.48 %, so the mean sits on the edge of the 0.5 % we allow this bench. With the real driver the same run gave 0.9721 and 0.9719 mV, so the ideal strobes add 0.41 %. At ff_3v6_m20 they add 0.6 % (0.9820 and 0.9831 mV, against 0.9761 and 0.9772 mV with the driver).

The offset comes from the driver's skew, not from its delays. In the driver each complement switches about 0.2 ns apart from its true line, and with 0.3 ns edges that is most of an edge. refb_b rises 0.17 ns before refb falls, so the half-size dummy fills while refb's switch is still closed, and refb's own charge then lands on C_ref. We saved C_ref's node in the word run at tt. C_ref starts each period at −9.9 mV, against +1.3 mV when each complement switches with its true line. That 11 mV on C_ref is about 1 % of the 77 fC it carries. With the complements switching with their true lines, word 15 gives 0.9672 and 0.9669 mV. The driver's slower edges (refa's 10 to 90 % is 0.6 ns) take back part of the skew.

## Results

Schematic, one word run per process corner at 27 C and 3.3 V. Gain errors are signed, in %.

| corner | word | -20 C, 3.0 V | -20 C, 3.6 V | 85 C, 3.0 V | 85 C, 3.6 V | run folder |
| --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 15 | −0.017 | +0.257 | +0.054 | +0.595 | build/tr_tt |
| ss_3v0_85 | 16 | −0.411 | −0.297 | −0.422 | −0.108 | build/tr_ss |
| ff_3v6_m20 | 14 | +0.246 | +0.576 | +0.398 | +1.304 | build/tr_ff |

The ff point at 85 C and 3.6 V is over the 1 % limit. Two things add up there. A word step is about 1 % of gain, and the bias of the ideal strobes moves ff's choice from 15 to 14. With word 15 the same point gives +0.25 % (build/ff15b). The other part is the supply. From 3.0 to 3.6 V the drop across C_int moves by only 0.16 %, but vg starts each read about 10 mV higher and is still settling in the 64-count reset read. The correlated double sampling does not cancel this, and the gain error rises by 0.9 %. At -20 C and 3.6 V, word 15 gives −0.44 % here, against +0.47 % with the driver and comparator, so at that point this bench reads 0.9 % below the product's row.

A trim bit that is set from the start now rises with vddl. When it was held at 1.2 V from time 0, word 15 stopped the cold start at ff_3v6_m20, -20 C and 3.6 V with "timestep too small" on vref at 119 ns.

With the comparator on the ramp, the tt point at 3.6 V and -20 C stopped with "timestep too small" at 6.265 us. The step collapsed inside a latch decision in count 292, seven counts after the reset read's crossing, with la, lb, da and db mid-swing. The bench no longer runs the comparator, so the comparator's own benches must look at this.
