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

The column level moves 40 to 60 mV with process and 120 mV from -20 C to 85 C at the slow corner. It sits about 60 mV above the levels that benches/pixel.sp gives with the real bias, which we have not traced. The preamp sees 0.76 to 0.83 of the source difference, so an offset at its inputs counts 1.2 to 1.3 times at the column. Of a 3 mV step at tt_3v3_27 the ramp node keeps 0.91, the rest lost across the 16.7 kohm to the switched input's average current, and the column follows the ramp by 0.08, so the nodes differ by 0.83 of the step; the preamp's inputs, which share their charge with the capacitors in each compare, see 0.78 (at ff_3v6_m20: 0.92, 0.07 and 0.83).

## Cost

The bench now runs 310 counts instead of 287 and carries the pixel and the sink, eight more devices. In the scratch runs above it took 286,000 to 338,000 iterations and 90 to 114 s of transient time with the machine busy; the signoff runs are in the note on the offset margin.
