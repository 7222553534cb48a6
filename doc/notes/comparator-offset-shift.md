# Comparator: the trip sits about 0.4 mV above zero

Without mismatch the trip point is +0.35 to +0.4 mV at tt_3v3_27 (resolution and overdrive benches). In the offset bench's mismatch runs with the second seed set (`--seed 2`) the signed trips run from -0.3 to +0.9 mV over the four corners, with a mean near +0.3 mV, so there most of the worst sample's offset is this shift. With CI's seed set they run from -1.3 to +1.3 mV, with a mean near +0.1 mV: there mismatch dominates, and taking the shift away alone would move the worst sample from -1.3 to about -1.7 mV.

We saved col, ramp, the preamp inputs ip and in, and the preamp outputs in a run of the offset deck without mismatch (tt_3v3_27, run folder build/diag/nom, reltol 3e-4, which puts this trip at +0.5 mV) and averaged them over counts 150 to 255, where the input is zero. Values are against the column source:

| Time in the count | col | ramp | ip | in |
|---|---|---|---|---|
| 0.2 ns, switches just closing | -0.28 mV | +0.31 mV | -18.2 mV | -18.2 mV |
| 0.5 ns | +2.5 mV | +15.7 mV | +14.2 mV | +24.8 mV |
| 2 ns | +1.5 mV | -2.3 mV | -1.0 mV | -4.7 mV |
| 4 ns | +0.4 mV | -1.3 mV | -0.6 mV | -2.5 mV |
| 6.2 ns, just before the strobe | +0.1 mV | +0.04 mV | +0.3 mV | +0.2 mV |

The shorted inputs come out of the offset phase about 18 mV below the column, and the series switches' turn-on charge kicks both sides up. The column's 1.5 pF takes its share with a small step and relaxes slowly through 10 kohm, while the ramp's 0.1 pF jumps by 16 mV and undershoots. For most of compare ip sits above in by 1 to 4 mV, and the preamp, whose output time constant is close to the compare time, integrates that as an input of a few tenths of a millivolt. The offset loop cannot see it, because in the offset phase the inputs are shorted and cut off from col and ramp.

In the column the shift is the same in both reads, and CDS removes it, but the offset row counts it. Not repaired yet, and a repair has to cut the mismatch part as well; a run with mismatch in one block at a time would show which block gives it. The candidates are a smaller and charge-balanced series switch (by hand estimate its n-channel half carries two to three times the p-channel half's channel charge at 1.2 V), and keeping the shorted inputs near the input level through the offset phase, so that the kick at the start of compare is smaller on both sides.
