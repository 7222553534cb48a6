# Comparator

The comparator decides once per 20 ns count whether the ramp is above the column. It follows the three-phase scheme of Caiulo, Maloberti and Torelli, "Design of High-Accuracy Video Comparator" (Sections III and IV): a fully differential preamplifier with an NMOS diode/switch pair for overdrive recovery, a background offset loop made of a switched-capacitor low-pass and an auxiliary amplifier that acts on triode transistors beside the preamp loads, and a latch with n- and p-channel cross-coupled pairs.

## Operation

| Phase | Input switches | Diode/switch pair | Latch | Offset loop |
|---|---|---|---|---|
| compare (cmp) | col and ramp connected to the preamp | back-to-back diodes, clamp the outputs | transfer gates on, la and lb track the preamp; da cleared | share into the hold capacitors when shr is high |
| reset (rst) | inputs shorted | switches, short the outputs | pairs enabled, regenerate; result passed to da | |
| offset (off) | inputs shorted | off, outputs free | core equalized; da holds the result | sample the output difference when smp is high |

In the offset phase the preamp integrates its own offset for one slot. Every sixteenth count the flying capacitor (about 6 fF, 9 fF with its plates' own) takes that output difference and, in the next compare, shares it with the two 2.5 pF hold capacitors. Because neither plate of the flying capacitor is tied to a fixed level after the hold reset, only the difference is carried, and the hold common mode stays where hrst left it. In the offset bench that is 1.47 V at tt_3v3_27, 0.13 V short of vsc, because the 2.5 pF capacitors are still charging when hrst falls 100 ns after the supply ramp; it then sinks by about 11 mV over the run. The aux amp (an NMOS pair with diode loads, partly cancelled by a cross-coupled pair) turns the held difference into the gate voltages of the triode transistors m11 and m12, which take a few uA from the outputs. A positive output difference raises trp and pulls outp down, so the loop is negative feedback.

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
| benches/offset.sp | offset_mv, loop_factor, correction_1 to correction_16 | supplies ramped from 0 in 100 ns, the column from the bench pixel and sink, the ramp through 16.7 kohm at the column's level, 256 counts at zero, a 0.2 mV sweep from -3.6 mV and 20 counts at +3 mV; the trip is read at the preamp's inputs and referred to the sources through the fraction that the preamp sees; the correction is trp minus trn at the end of the offset phase of each share count |
| benches/cmfb_loop.sp | cmfb_phase_margin_deg | the preamp in compare with its loads, the common-mode loop opened at senp and senn in ac |

The figures are worked out by gencolumn/comparator_measure.py from the decisions that each deck writes, which checks the applied inputs against its own copy of the schedule.

## Results

Schematic with estimated wire loads, from `signoff sim signoff/gencolumn.toml BENCH --corner NAME` on this branch's circuits:

| Bench | Figure | Value | Limit | CPU time |
|---|---|---|---|---|
| resolution | step_mv | 0.1 (the smallest step tried) at all four corners, trip -0.03 to -0.08 mV | at most 0.5, stretch 0.3 | 103 to 126 s of transient time |
| overdrive | recovery_mv | 0.45 at all four corners, trip -0.05 mV | at most 1.0 | 36 to 45 s of transient time |
| offset, CI's 8 samples a corner | offset_mv | 0.50 at tt_3v3_27, 0.82 at ss_3v0_85, 0.37 at ss_3v0_m20 with 3 samples not readable, 0.85 at ff_3v6_m20 | at most 2 | 1.43 to 1.74 CPU-min a sample |
| offset, second seed set (`--seed 2`) | offset_mv | 0.50 at tt_3v3_27, 1.22 at ss_3v0_85, 0.62 at ss_3v0_m20 with 2 samples not readable, 0.85 at ff_3v6_m20 | at most 2 | |
| cmfb_loop | cmfb_phase_margin_deg | 53 at 182 MHz at tt_3v3_27, 55 to 59 at the other corners | at least 45 | a few seconds |

The offset figures, the loop's settling and the bench's column drift at ss_3v0_m20 are in the note on the offset margin, and the preamp's noise floor in the note on that floor. The resolution and overdrive benches still take the column side from 10 kohm and 1.5 pF at 1.2 V and the ramp side through 200 ohm (see the note on the ramp side of those benches). The offset bench finds the trip with a 0.2 mV sweep, so each offset is good to 0.1 mV.

Without mismatch the offset bench with the real sides puts the trip at -0.10 to -0.25 mV over the corners. The +0.4 mV that the note on the trip shift describes was read with the earlier stand-ins. The resolution and overdrive benches, whose ramp side now comes through 200 ohm, put it within 0.05 mV of zero at tt_3v3_27. In the column a shift is the same in both reads, so CDS removes it.

The input common-mode range of 0.7 to 1.6 V and the crossings have not been run yet. An earlier deck that started the hold nodes at 0 V and at vdda by .ic, on the circuits with 1 pF hold capacitors, gave the same offset and corrections as the plain deck. With 2.5 pF the hold reset no longer finishes (see Operation), and that case has not been run again. The deck initialised nodes inside the comparator and is no longer kept.
