# Comparator: offset bench with the real sides

The offset bench fed the comparator from stand-ins, 10 kohm and 1.5 pF at 1.2 V on the column side and 2 kohm and 0.1 pF on the ramp side, which are neither side's impedance (design review, finding H1). With the 5 pF input capacitors inside input_switches, what the comparator keeps of its own switch kicks and how much of the input difference reaches the preamp both depend on those impedances, so the bench now gives each side its real one.

## The two sides

| Side | In the bench | Impedance at the comparator's frequencies |
|---|---|---|
| column | the bench pixel, reset once and then at its reset level, the column_sink from an ideal 1 uA into ib_sink, and 1.5 pF of line beside the pixel's own 1 pF | the source follower's 1/gm into 2.5 pF of line and the 5 pF capacitor |
| ramp | a source through 16.7 kohm | the OTA's closed-loop output, 1/gm for gm near 60 uS, into the 5 pF capacitor: about 85 ns, four counts |

The pixel's row lines and reset drain come from bench levels, as in the column bench, and its reset falls at 240 ns. The ramp source sits at the column's own level: a bench copy of col tracks it through 10 kohm into 10 pF (five counts) from 0.3 to 3.8 us and then holds, and the schedule is added to that. So the source difference is the schedule exactly, while col itself still moves with the comparator's load.

## Reading the trip through the preamp's inputs

Behind four counts of time constant the ramp node lags a sweep of 0.2 mV a count by about 0.7 mV, so the trip read against the sources (printed as sweep_trip_mv) is about half a millivolt high. The bench therefore records the preamp's input difference, ramp side minus column side, just before the strobe (6.2 ns into the count). Its value with the sources equal (counts 232 to 255) is the zero, and 20 counts of +3 mV held after the sweep, five time constants, give the fraction of the source difference that the preamp sees. The sweep, from -3.6 mV up by 0.2 mV a count, is read from the count where the preamp's input is lowest (the ramp node first falls from zero), and each count's input is referred back to the sources through the fraction. The trip is midway between the last 0 and the first 1 on that scale, and offset_mv is its magnitude: the offset referred to the column.

## Without mismatch

Scratch runs of benches/offset.sp with the kit's corner models without mismatch, in /tmp, one thread each, on this branch's circuits (schematic):

| Corner | Column level (V) | Fraction the preamp sees | Trip (mV) | Trip against the sources (mV) | Loop factor per update |
|---|---|---|---|---|---|
| tt_3v3_27 | 1.524 | 0.780 | -0.10 | +0.5 | 0.32 |
| ss_3v0_85 | 1.482 | 0.757 | -0.17 | +0.5 | 0.20 |
| ss_3v0_m20 | 1.364 | 0.766 | -0.17 | +0.5 | 0.29 |
| ff_3v6_m20 | 1.584 | 0.831 | -0.25 | +0.3 | 0.27 |

The column level moves 40 to 60 mV with process and 120 mV from -20 C to 85 C at the slow corner. It sits about 60 mV above the levels that benches/pixel.sp gives with the real bias, probably lifted by the comparator's kicks during the pixel's reset (below); we have not compared the two benches directly. The preamp sees 0.76 to 0.83 of the source difference, so an offset at its inputs counts 1.2 to 1.3 times at the column. Of a 3 mV step at tt_3v3_27 the ramp node keeps 0.91, the rest lost across the 16.7 kohm to the switched input's average current, and the column follows the ramp by 0.08, so the nodes differ by 0.83 of the step; the preamp's inputs, which share their charge with the capacitors in each compare, see 0.78 (at ff_3v6_m20: 0.92, 0.07 and 0.83).

## Floating nodes at the default gmin

At ss_3v0_m20 the measure refused some samples because the preamp's input drifted over the zero window (CI's samples 2, 5 and 8 and the second set's 20003 and 20007 on the circuits before the sink's gate-line filter; sample 1 of the two we ran on the circuits as they now stand, whose draws differ). We saved the floating diffusion, col, ib_sink, the pixel's source, the photodiode node and the comparator's column-side input of sample 1 (schematic, scratch deck with the extra saves, otherwise the bench as it was).

| Node | 2.0 us | 4.64 us (count 232) | 5.10 us (count 255) | Rate |
|---|---|---|---|---|
| floating diffusion | 2.38196 V | 2.37945 V | 2.37902 V | -0.95 mV/us |
| photodiode (bench, 2 fF) | 2.00032 V | 1.99809 V | 1.99770 V | -0.85 mV/us |
| col | 1.36776 V | 1.36568 V | 1.36533 V | -0.78 mV/us |
| ib_sink | 1.13864 V | 1.13862 V | 1.13862 V | still |

The reset and transfer gates sit at 0 V, the sink's gate line is still, and the column follows the floating diffusion at the follower's gain. Both floating nodes fall in straight lines, and the photodiode node, which touches nothing but the transfer gate and its 2 fF, falls at the rate that 1 pS gives on its 2.35 fF: the default gmin. In sample 2 of the same run both nodes stay within 6 uV over 3 us. The logs tell the two apart: every sample that drifted at the default gmin, in the earlier runs at all four corners with both seed sets and in ours, is one whose gmin stepping failed (its operating point then came from source stepping or from a transient one), and every such sample drifted. The current tolerance is not the cause (abstol 1e-15 gives the same waveforms to 1 uV). So the droop is the simulator's conductance on a femtofarad node, not the pixel's leakage, which at -20 C is orders of magnitude smaller.

The bench now sets gmin to 1e-15. Sample 1 still falls back to a transient operating point, but its floating diffusion moves by under 1 uV over the zero window, and it reads +0.22 mV. Sample 2 moves by 0.0001 mV, and the transient time is no longer (84 and 85 s against 98 and 100 s at the default gmin, with the machine busy). With CI's seeds at ss_3v0_m20 three samples fall back, all eight are readable, and the zero window drifts by at most 1.6 uV. At tt_3v3_27, where no sample falls back, every trip is the same to 0.0001 mV as at the default gmin. One sample of the second set at ss_3v0_m20, 20002, stops with a timestep too small at gmin 1e-15 and at 1e-14, and at the default gmin it drifts; it is open (the note on the offset margin has the figures).

We also ran samples 1 and 2 with the pixel kept in reset through the run. The reset gate and drain are both at 3.3 V, so the floating diffusion stays in a soft reset, creeping in subthreshold: the column sits 82 mV above its released level (1.448 V against 1.366 V at count 232 in sample 1), and the zero window drifts by +0.14 mV in sample 1 and -0.07 mV in sample 2, both refused. Keeping the pixel in reset is not a still column with these row levels.

The same pixel and sink without the comparator settle at a column level of 1.250 V (floating diffusion 2.243 V) at ss_3v0_m20; with it, at 1.366 V (2.382 V). The comparator's input kicks on the column during the soft reset lift the floating diffusion, which is where the column level above that of the pixel bench comes from. The column bench has the same floating nodes at the default gmin, but it runs without mismatch, and its logs that we found (eight runs at tt_3v3_27) do not fall back, so it has not shown the droop.

## Cost

The bench now runs 310 counts instead of 287 and carries the pixel and the sink, eight more devices. In the scratch runs above it took 286,000 to 338,000 iterations and 90 to 114 s of transient time with the machine busy; the signoff runs are in the note on the offset margin.
