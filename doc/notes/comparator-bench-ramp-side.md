# Comparator benches: the ramp side behind the input capacitor

After the 5 pF input capacitors went into input_switches, the overdrive bench failed at tt_3v3_27: after the 500 mV overdrive even the 3 mV test was decided wrong, and comparator_measure stopped with "the largest test was decided wrong". The circuits of the commit that added the capacitors fail the same way through `signoff sim signoff/gencolumn.toml overdrive --corner tt_3v3_27`, so the recovery of 0.6 mV recorded earlier is from the circuits before them.

The benches feed the ramp side from their input source through 2 kohm. With 5.1 pF on the node that is a time constant of 10 ns, and the input moves 8 ns into a count, 12 ns before the next compare, so the node keeps about a third of the last count's input. After a 500 mV overdrive that is some 150 mV of the wrong sign at the next strobe. The resolution bench's pairs alternate by a step each count and lose a third of it the same way.

The comparator is not at fault: in the column the ramp side never moves by more than a few millivolts a count, and the offset bench now gives it its real impedance (see the note on the offset bench with the real sides). These two benches test the comparator's own memory, so their ramp side now comes through 200 ohm, a time constant of 1 ns, and the node holds each count's input at the strobe. The column side is still the old stand-in (10 kohm and 1.5 pF at 1.2 V), which does not move.

| Run (schematic, tt_3v3_27, no mismatch) | Ramp side | recovery_mv | step_mv |
|---|---|---|---|
| circuits of 0485d72 | 2 kohm | fails (largest test wrong) | |
| circuits of 0485d72 | 200 ohm | 0.55 | |
| this branch, through signoff | 200 ohm | 0.45 | 0.1 (the smallest step tried) |

The first two rows are scratch runs of the benches in /tmp with the kit's tt models, one thread each. The third is `signoff sim signoff/gencolumn.toml resolution overdrive --corner tt_3v3_27`, which puts the trip at -0.03 mV (resolution) and -0.05 mV (overdrive); the other corners are in the comparator's design note.
