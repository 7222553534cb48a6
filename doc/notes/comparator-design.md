# Comparator

The comparator decides once per 20 ns count whether the ramp is above the column. It follows the three-phase scheme of Caiulo, Maloberti and Torelli, "Design of High-Accuracy Video Comparator" (Sections III and IV): a fully differential preamplifier with an NMOS diode/switch pair for overdrive recovery, a background offset loop made of a switched-capacitor low-pass and an auxiliary amplifier that acts on triode transistors beside the preamp loads, and a latch with n- and p-channel cross-coupled pairs.

## Operation

| Phase | Input switches | Diode/switch pair | Latch | Offset loop |
|---|---|---|---|---|
| compare (cmp) | col and ramp connected to the preamp | back-to-back diodes, clamp the outputs | transfer gates on, la and lb track the preamp; da cleared | share into the hold capacitors when shr is high |
| reset (rst) | inputs shorted | switches, short the outputs | pairs enabled, regenerate; result passed to da | |
| offset (off) | inputs shorted | off, outputs free | core equalized; da holds the result | sample the output difference when smp is high |

In the offset phase the preamp integrates its own offset for one slot. Every sixteenth count the flying capacitor (about 25 fF) takes that output difference and, in the next compare, shares it with the two 1 pF hold capacitors. Because neither plate of the flying capacitor is tied to a fixed level after the hold reset, only the difference is carried, and the hold common mode stays at vsc, where hrst put it. The aux amp (an NMOS pair with diode loads, partly cancelled by a cross-coupled pair) turns the held difference into the gate voltages of the triode transistors m11 and m12, which take a few uA from the outputs. A positive output difference raises trp and pulls outp down, so the loop is negative feedback.

The result is valid from the end of the reset phase through the offset phase, as the logic samples comp_out at the end of the count. comp_out is high in compare, while da is cleared, and must not be sampled there.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | about 50 uA, most of it the preamp |
| vddl | supply | 1.08 to 1.32 V | output inverters only |
| vss | ground | 0 V | |
| col | analog in | 0.7 to 1.5 V | pixel column, sees about 60 fF of switched gate each count |
| ramp | analog in | 0.7 to 1.6 V | integrator output |
| ib_pre | bias in | 1 uA into an NMOS diode, about 0.72 V at tt | preamp bias and its output common-mode reference |
| ib_aux | bias in | 1 uA into an NMOS diode | aux amp tail of 4 uA |
| vsc | bias in | near 1.6 V, gates and hold reset only | hold capacitor reset level and aux amp input common mode |
| cmp, rst, off, smp, shr, hrst and their _b | in | 0 V and vdda, 0.15 ns edges | phases; smp_b is not used inside |
| comp_out | out | 0 V and vddl | high when ramp is above col |

Leaf blocks and their ports:

| Block | Ports |
|---|---|
| input_switches | vdda vss col ramp ip in cmp cmp_b rst rst_b off off_b |
| preamp | vdda vss ip in outp outn senp senn trp trn ib_pre cmp rst_b off |
| sc_lowpass | vdda vss outp outn hp hn vsc smp shr shr_b hrst hrst_b |
| aux_amp | vdda vss hp hn trp trn ib_aux |
| latch | vdda vddl vss outp outn cmp cmp_b rst rst_b off off_b comp_out |

The preamp's CMFB sense gates have their own pins (senp, senn) so that the stability bench can open the common-mode loop there. The comparator ties them to outp and outn.

## Benches

| Bench | Figure | What it does |
|---|---|---|
| benches/resolution.sp | step_mv | supplies ramped from 0 in 100 ns, 112 counts for the loop, a 0.05 mV sweep finds the trip point, then pairs of counts at centre plus and minus step/2 for steps of 1.0 to 0.1 mV; a step passes when every pair centred within step/4 of the trip decides right, and so did every larger step |
| benches/overdrive.sp | recovery_mv | supplies ramped from 0 as above, 112 counts and a 0.1 mV sweep, then counts of -500 mV then +x, and +500 mV then -x, for x from 0.25 to 3 mV; the worse sign's smallest x above which every test decides right |
| benches/offset.sp | offset_mv, correction_1 to correction_16 | supplies ramped from 0 in 100 ns, 256 counts, then a 0.2 mV sweep over plus and minus 3 mV; the correction is trp minus trn at the end of the offset phase of each share count |
| benches/offset_hold.sp | offset_mv | as offset.sp with the hold nodes started by .ic at the parameter hold (0 V or vdda) |
| benches/cmfb_loop.sp | cmfb_phase_margin_deg | the preamp in compare with its loads, the common-mode loop opened at senp and senn in ac |

The figures are worked out by gencolumn/comparator_measure.py from the decisions that each deck writes, which checks the applied inputs against its own copy of the schedule.

## Results

Schematic with estimated wire loads, from `signoff sim signoff/gencolumn.toml BENCH`. Resolution and overdrive are at tt_3v3_27; the offset runs are at all four corners with CI's seed set and with `--seed 2`:

| Bench | Figure | Value | Limit | CPU time |
|---|---|---|---|---|
| resolution | step_mv | 0.1 (the smallest step tried), trip at +0.375 mV | at most 0.5, stretch 0.3 | 213 s |
| overdrive | recovery_mv | 0.6, trip at +0.35 mV | at most 1.0 | 80 s |
| offset, CI's 8 samples a corner | offset_mv | 0.1 to 1.3 (tt 1.1, ss_3v0_85 1.3, ss_3v0_m20 0.9, ff_3v6_m20 1.3) | at most 2 | 94 to 165 s a sample |
| offset, second seed set | offset_mv | 0.1 to 0.9 | at most 2 | |
| cmfb_loop | cmfb_phase_margin_deg | 64 at 137 MHz | at least 45 | a few seconds |

The resolution bench, now 465 counts, is over its plan of 2 CPU-min. The CPU times of the offset bench moved with the other simulations on the machine; the note on the offset bench's run time compares the decks by their steps. At tt, ss_3v0_85 and ss_3v0_m20 the second seed set was run with a trapezoidal deck, which gave the same trips as the bench's deck in all eight samples at ff_3v6_m20 but stopped in one sample at ss_3v0_m20; that sample gives 0.1 mV with the bench's deck. The trips sit about 0.4 mV above zero without mismatch, as the note on that shift explains.

The offset bench finds the trip with a 0.2 mV sweep, so each offset is good to 0.1 mV. Its corrections settle within five updates in every sample, about 75% of the way in the first update.

At tt_3v3_27 without mismatch the trip point sits at about +0.4 mV. It comes from the series switches' kick at the start of compare, which the column's 1.5 pF and 10 kohm and the ramp's 0.1 pF and 2 kohm take up differently, and not from a dc shift of col, which is only about 0.1 mV at the strobe. In the column it is the same in both reads, so CDS removes it.

At ss_3v0_85, ss_3v0_m20 and ff_3v6_m20 (no mismatch), with the earlier sweep that stopped at 0.3 mV and an operating point at the start, resolution gave 0.3 mV and overdrive recovery 0.6 mV, and the CMFB margin was 59, 76 and 75 degrees. The input common-mode range of 0.7 to 1.6 V and the crossings have not been run yet.

With the hold nodes started by .ic at 0 V and at vdda (benches/offset_hold.sp, hold = 0 and 3.3) the offset at tt_3v3_27 was 0.3 mV in both runs, and the corrections were the same to 0.1 uV from the first update, because the hold reset while hrst is high sets both nodes to vsc before the loop starts.
