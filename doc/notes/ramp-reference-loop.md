# Ramp reference: loop topology

We first had the loop amplifier drive the gate of the reference side of the mirror directly, with the mirror's cascoded drain on node X. That loop has two integrating nodes: the mirror gate (about 24 pF of unit gates) and X, whose only DC load is the switched capacitor, about 2.4 MΩ on average. A zero would need a resistor in series with the dominant capacitor, which is the device gates themselves, so the loop could only be made stable by putting its crossover far below the X pole (about 80 krad/s with 5 pF on X). That means a settling time of tens of microseconds. A PMOS-input amplifier can also not reach the gate level (vdda - 0.7 V) from inputs at 1.2 V.

We now drive an NMOS follower whose source is X and whose drain is the diode-connected reference side of the mirror. X is then a low-impedance node (1/gm of the follower), and the loop is a single-pole loop around the amplifier's 3 pF output capacitor. It has 69 degrees of phase margin at 150 kHz (tt). The amplifier has NMOS inputs, because its output sits at X + Vgs, about 2.1 V. The mirror gate is a passive filter of the diode and the gate capacitance, with a time constant of about 2.5 us set by the unit device (30 um2 at 3.9 nA). Benches start it from a DC estimate (gencolumn/trim.py) or a typical level (benches/ramp.sp).
