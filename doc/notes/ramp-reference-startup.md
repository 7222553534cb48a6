# Ramp reference: start-up and settling

In the whole column the ramp never settled, and the block benches had hidden it by starting the mirror gate, node X, the amplifier output and the cascode bias by .ic. From a supply ramp four things were slow.

| Node | Cause | Time |
|---|---|---|
| mirror gate line | 24 pF of unit gates on a 0.5 uA weak-inversion diode, outside any loop | 2.5 us time constant, and 0.5 uA to pull it down from vdda |
| vcp | 2 pF to vdda, pulled down by 0.5 uA into a W/L = 1/30 diode | 0.18 V/us, then about 1.4 us time constant at ss_3v0_85 |
| ao | 3 pF charged from 0 V by the loop amplifier's 1 uA tail | about 6 us to reach 2.1 V |
| X | 5 pF, its loop crossing at 150 kHz | about 1 us time constant |

We changed the reference as follows (see also the note on the loop topology).

- A PMOS source follower of 8 uA drives the gate line from the reference side's cascoded drain dr, which integrates on 8 pF. The gate line now follows the gate loop at about 0.3 MHz.
- The DAC gates hang on the driven line through 19 kΩ of rppd, with no DC current in it, and the 2.4 pF gate filter is gone.
- vcp comes from two stacked PMOS diodes at 1 uA, of moderate W/L, and has 0.4 pF to vdda and 0.6 pF to vss, so it starts near 0.4 vdda and has a low impedance. Its old diode was also slow to recover from the integrator's reset, which kicks it through the DAC cascodes.
- Part of the loop amplifier's 1.5 pF goes to vdda, so ao starts near its level. X has 3 pF, so the first loop crosses higher with the same margin. A third of it now goes to vdda as well, so X starts near vref (see the note on the slope agreement).

The ramp bench now starts from a supply ramp with the real bias block, the strobe idle until the first count at 403 ns, and the product's 256-count hold-off and row. It prints the mean drop per count over counts 4 to 60 of the reset read and counts 4 to 124 of the signal read, with the column at its reset level in both, so that the comparator load is the same. All figures are from the schematic.

| Corner | Drop, reset read | Signal against reset read | Same 56 counts of each read | Largest count-to-count change | Start error |
|---|---|---|---|---|---|
| tt_3v3_27 | 0.996 mV | -0.56 % | -0.71 % | 0.32 LSB | 6.7 mV |
| ss_3v0_85 | 1.008 mV | +0.03 % | 0.00 % | 0.29 LSB | 7.6 mV |
| ss_3v0_m20 | 0.998 mV | +0.09 % | -0.05 % | 0.20 LSB | 7.1 mV |
| ff_3v6_m20 | 0.950 mV | +2.2 % | +2.0 % | 0.44 LSB | 5.2 mV |

At ff_3v6_m20 the reference still settles into the reset read, which is why that row misses 0.2 %. The gate line undershoots while X charges, the reference side then drives dr up to where its cascode leaves saturation, and the follower pulls the line past its level. With the units off, dr can only fall at the follower's 0.5 uA over 8 pF, about 0.06 V/us, and it reached its level only near 6 us (the reads then differed by 22 %). A small start-up now watches the line: a replica with the W/L of 20 units against a 40 nA sink lets node k fall when the units carry less than about half their current, and a weak PMOS then pulls dr down. In operation k sits near vdda and the PMOS is off, and the drops at tt_3v3_27 and ss_3v0_85 are unchanged by it. A first form with a 20-unit replica of full area coupled vgr into k and acted too late. While the strobe is idle the start-up also holds the line near half the reference current, so the line starts close to its level at the first count.

At tt_3v3_27 the DAC current itself, probed in a copy of the ramp bench, is 1.3 % low at the start of the signal read and recovers over about 2 us, while the gate line moves only 0.1 mV, so the second reset disturbs the DAC output in a way we have not found yet.

The startup bench now includes the reference on ib_ref and times vcp with the bias currents, with the reference's strobe idle as while rst_n is low. It settles in 0.67 us at tt_3v3_27, 0.71 us at ss_3v0_85 0.70 us at ss_3v0_m20 and 1.85 us at ff_3v6_m20 (schematic), where vcp is the last node in. ff_3v6_m20 gave 1.18 us before the gate-loop start-up was added, which holds the reference side near half its current while the strobe is idle, so its cascodes draw on vcp for longer; this is close to the 2 us limit and should get more margin. The stability bench needed a 100 TΩ shunt on every node for ngspice to find the whole deck's operating point at ss_3v0_85; the reference loop then has 64.5 to 65.8 degrees and the OTA 70.1 to 72.3 degrees at the four corners.

The reference and DAC take about 2.5 uA more than before (about 11.3 uA against the 8 uA budget: vcp 1, loop amplifier 1, reference side 0.5, gate follower 8 with 0.25 of bias, start-up 0.04, DAC 0.39), most of it in the gate follower.
