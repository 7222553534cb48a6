# Comparator: the hold reset left the offset loop open

In the column the offset loop never closed. sc_lowpass resets its two 2.5 pF hold capacitors and the flying capacitor to vsc while the hold reset is high, and vsc came from a 0.29 uA branch of the bias into two stacked diodes behind 50 kOhm and 0.5 pF. That branch needs microseconds to bring 5 pF to 1.6 V, and the hold reset fell with rst_n, a few hundred nanoseconds after the supply ramp. The hold capacitors were left near 0 V, the aux amp's NMOS input pair was off, and each share only added the preamp's offset-phase output to the hold difference. The offset bench did not show it, because it fed vsc from an ideal 1.6 V through 10 kOhm and the bias currents from ideal sources.

We moved the offset bench onto the bias block, as the column connects it, and widened its sweep to -10.4 to +10.2 mV so that a large offset is read as a figure. With the hold reset released at 200 ns as before, `signoff sim signoff/gencolumn.toml offset --corner tt_3v3_27` (CI's 8 samples, schematic) read a hold common mode of 0.031 V against a vsc of 1.57 to 1.60 V at count 256. Sample 4 tripped at -5.53 mV and sample 8 at +2.48 mV, and samples 2 and 6 did not cross within the sweep. The project row hold_level now holds the hold common mode within 50 mV of vsc at count 256.

## Fix

Two things were wrong. vsc was far too weak to charge the hold capacitors, and even a strong vsc taken from the bias core would not stand by the time rst_n can rise, because the core only starts near the end of the supply ramp and overshoots for a few hundred nanoseconds.

- vsc now comes from a class-AB follower in the bias block (an NMOS pull-up and a PMOS pull-down, each three times a diode of its stack). The stack is fed from its own long PMOS with its gate on vss, not from the core, so vsc stands within about 100 ns of the supply ramp and carries none of the core's overshoot. It takes about 6 uA more from vdda at tt_3v3_27 (13.8 uA for the whole bias block, with its outputs into diodes).
- The logic holds the hold reset until the compare phase of the first sample's count (count 14 after its reset synchroniser releases), instead of releasing it with rst_n. The loop keeps all sixteen updates before count 256, and the hold capacitors take vsc after it stands, however early rst_n rises.

Two first forms failed. A plain NMOS follower fed from the core's mirror charged the hold capacitors quickly but could not pull them down after the core's start-up overshoot, so at a release at 300 ns the hold sat at 2.03 V against a final vsc of 1.83 V at tt_3v3_27. A class-AB follower fed from the core's mirror followed the overshoot, and the hold sat 120 to 210 mV above the final vsc at the same release. Both were scratch runs of the bias and sc_lowpass alone from a supply ramp.

The offset bench releases the hold reset at 300 ns, in the compare phase of its first sample's count, as the logic would if rst_n rose with the supplies. That is earlier than the product can see it. In the column bench, where rst_n rises at 400 ns, the release comes at about 700 ns.

## The loop's memory of the decisions

With its gain restored the loop showed a fault that the open loop had hidden. The first column runs on the mended hold reset gave trip_shift 0.28 mV at tt_3v3_27 and 0.66 mV at ff_3v6_m20 (row limit 0.3 mV), with opposite trips in the two reads, and 1.43 LSB of code error at ff_3v6_m20. In compare the preamp outputs swing with the decision and kick the triode gates through their gate-drain capacitance. The aux amp's outputs have a high differential impedance, so the kick lasted into the offset phase, the preamp integrated it there, and the loop read it as offset. The correction then followed the decisions of the last counts, which differ between a reset read (mostly after its crossing) and a signal read (mostly before it).

We saw it in a scratch copy of the offset deck without mismatch that held +8 mV and then -8 mV for ten updates each: the offset-phase output jumped by up to 1.8 mV after each sign change, and the hold difference moved by +0.019 and then -0.018 mV. A capacitor across trp and trn holds the gates against the kick. With 100 fF the hold difference moved by 0.0045 and 0.0040 mV, with 300 fF by 0.0022 and 0.0020 mV. We took 200 fF (aux_amp). The loop's first corrections come a little later, the loop factor read by the offset bench falls from 0.30 to 0.39 to 0.16 to 0.22 at tt_3v3_27, and the column bench at ff_3v6_m20 gave trip_shift 0.093 mV and 0.49 LSB. The capacitor also band-limits the aux amp's noise on the triode gates (see Runs).

## Runs

`signoff sim signoff/gencolumn.toml offset --corner NAME -j 6`, schematic, CI's 8 samples and the second seed set (`--seed 2`), on the mended circuits at commit 974e1c7 (with the preamp's later CMFB sense pair):

| Corner | hold_level, CI's seeds (mV) | offset_mv, CI's seeds | hold_level, second set (mV) | offset_mv, second set |
|---|---|---|---|---|
| tt_3v3_27 | -14.9 to -13.6 | 0.08 to 0.96 | -14.8 to -13.8 | 0.10 to 0.94 |
| ss_3v0_85 | -21.6 to -19.4 | 0.01 to 0.61 | -21.3 to -19.5 | 0.12 to 0.95 |
| ss_3v0_m20 | -20.2 to -18.4 | 0.00 to 1.07 | -20.2 to -18.5 | 0.09 to 1.05 |
| ff_3v6_m20 | -21.1 to -19.7 | 0.05 to 1.26 | -21.1 to -20.1 | 0.04 to 1.25 |

The column bench at the same commit converts at every corner, ss_3v0_m20 included, where the earlier circuits stopped in a latch decision at the reset read's crossing: code error 0.140 to 0.516 LSB, trip_shift +0.004 to +0.105 mV. The loop's corrections and the offset per sample are in the note on the offset margin.

The noise bench's loop deck also takes vsc from the bias block, so it too measured a loop with its hold capacitors far from vsc, and the aux amp's noise reached the triode gates unfiltered. On the mended circuits the estimate is 376.6 uV at tt_3v3_27 (388.1 before), 399.9 at ss_3v0_85 (417.8), 343.9 at ss_3v0_m20 (376.4) and 335.3 at ff_3v6_m20 (364.3). The aux amp's part fell from 132 to 172 uV to 54 to 81 uV. The loop deck reads the loop factor as for a first-order loop, which the loop no longer is, so the loop part of the estimate is approximate (see signoff/pending).

The power bench at tt_3v3_27 now reads 0.546 mW, against 0.511 mW on the earlier circuits. The aux amp draws its 4 uA tail again, which its input pair, off with the hold capacitors near 0 V, did not pass before, and the vsc follower adds about 6 uA.

The startup bench at ff_3v6_m20 then read 2.58 us against 2 us. Its last node there is the reference's vcp, which wanders by about 1 % of its distance from vdda between 1 and 3 us, and the new bias moved that excursion from 0.96 % to 1.00 % of the band at the bench's reltol of 1e-4. The excursion does not hold against the tolerance: at reltol 3e-5 and 1e-5 it reads 0.98 % and 0.97 % (0.93 % and 0.92 % with the old bias), so the startup bench now runs at reltol 1e-5, which costs it about 4 s a corner. It then settles in 1.40 to 1.81 us over the corners.
