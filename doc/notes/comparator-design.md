# Comparator

The comparator decides once per 20 ns count whether the ramp is above the column. It follows the three-phase scheme of Caiulo, Maloberti and Torelli, "Design of High-Accuracy Video Comparator" (Sections III and IV): a fully differential preamplifier with an NMOS diode/switch pair for overdrive recovery, a background offset loop made of a switched-capacitor low-pass and an auxiliary amplifier that acts on triode transistors beside the preamp loads, and a latch with n- and p-channel cross-coupled pairs.

## Operation

| Phase | Input switches | Diode/switch pair | Latch | Offset loop |
|---|---|---|---|---|
| compare (cmp) | col and ramp connected to the preamp | back-to-back diodes, clamp the outputs | transfer gates on, la and lb track the preamp; da cleared | share into the hold capacitors when shr is high |
| reset (rst) | inputs shorted | switches, short the outputs | pairs enabled, regenerate; result passed to da | |
| offset (off) | inputs shorted | off, outputs free | core equalized; da holds the result | sample the output difference when smp is high |

In the offset phase the preamp integrates its own offset for one slot. Every sixteenth count the flying capacitor (about 6 fF, 9 fF with its plates' own) takes that output difference and, in the next compare, shares it with the two 2.5 pF hold capacitors. Because neither plate of the flying capacitor is tied to a fixed level after the hold reset, only the difference is carried, and the hold common mode stays where hrst left it. The logic holds hrst until the compare phase of the first sample's count, and the bias block's vsc stands within about 100 ns of the supply ramp, so the hold capacitors start at vsc and the loop has its gain from the first update. At count 256 the hold common mode sits 14 to 23 mV below vsc in the offset bench (row hold_level). The aux amp (an NMOS pair with diode loads, partly cancelled by a cross-coupled pair) turns the held difference into the gate voltages of the triode transistors m11 and m12, which take a few uA from the outputs. A positive output difference raises trp and pulls outp down, so the loop is negative feedback.

The result is valid from the end of the reset phase through the offset phase, as the logic samples comp_out at the end of the count. comp_out is low in compare, while da is cleared, and must not be sampled there.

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
| vsc | bias in | 1.49 to 1.67 V over the corners, from a class-AB follower, gates and hold reset only | hold capacitor reset level and aux amp input common mode |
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
| benches/offset.sp | offset_mv, loop_factor, correction_1 to correction_16, hold_level_mv | supplies ramped from 0 in 100 ns, the bias block as the column connects it, hrst released at count 15, the column from the bench pixel and sink, the ramp through 16.7 kohm at the column's level, 256 counts at zero, a 0.2 mV sweep from -10.4 to +10.2 mV and 28 counts at +3 mV; the trip is read at the preamp's inputs and referred to the sources through the fraction that the preamp sees; the correction is trp minus trn at the end of the offset phase of each share count, and the hold level is the hold capacitors' common mode less vsc at count 256 |
| benches/stability/cmfb_loop.sp | cmfb_compare_deg, cmfb_reset_deg, cmfb_offset_deg and the worst of them as cmfb_phase_margin_deg | the comparator's leaf blocks with the bias block, in each phase in turn, the common-mode loop broken at senp and senn by a series voltage and then a shunt current, combined by gencolumn/loop_gain.py so that the sense gates' load counts |

The resolution, overdrive and offset figures are worked out by gencolumn/comparator_measure.py from the decisions that each deck writes, which checks the applied inputs against its own copy of the schedule.

## Results

Schematic with estimated wire loads, from `signoff sim signoff/gencolumn.toml BENCH` at every corner, at commit 974e1c7, with ten to fourteen simulations on the eight cores:

| Bench | Figure | Value | Limit | CPU time |
|---|---|---|---|---|
| resolution | step_mv | 0.1 (the smallest step tried) at all four corners, trip -0.025 mV | at most 0.5, stretch 0.3 | 219 to 245 s of transient time |
| overdrive | recovery_mv | 0.45 at tt_3v3_27, ss_3v0_85 and ss_3v0_m20, 0.30 at ff_3v6_m20, trip -0.05 mV | at most 1.0 | 61 to 84 s of transient time |
| offset, CI's 8 samples a corner | offset_mv | 0.96 at tt_3v3_27, 0.61 at ss_3v0_85, 1.07 at ss_3v0_m20, 1.26 at ff_3v6_m20 | at most 2 | 217 to 347 s of transient time a sample |
| offset, second seed set (`--seed 2`) | offset_mv | 0.94 at tt_3v3_27, 0.95 at ss_3v0_85, 1.05 at ss_3v0_m20, 1.25 at ff_3v6_m20, every sample read | at most 2 | |
| offset | hold_level_mv | -21.6 to -13.6 over both seed sets and every corner | within 50 | |
| stability, common-mode loop | cmfb_compare_deg, cmfb_reset_deg, cmfb_offset_deg | compare 63.8 to 75.4 at 90 to 115 MHz, reset 54.5 to 68.9 at 134 to 163 MHz, offset 53.4 to 68.0 at 139 to 169 MHz; worst offset at ss_3v0_m20 | at least 45 | a few seconds |

The offset figures, the loop's settling and the bench's column drift at ss_3v0_m20 are in the note on the offset margin, and the preamp's noise floor in the note on that floor. The resolution and overdrive benches still take the column side from 10 kohm and 1.5 pF at 1.2 V and the ramp side through 200 ohm (see the note on the ramp side of those benches). The offset bench finds the trip with a 0.2 mV sweep, so each offset is good to 0.1 mV.

Without mismatch, on the circuits before the hold reset was mended, the offset bench with the real sides put the trip at -0.10 to -0.25 mV over the corners; that has not been run again. The +0.4 mV that the note on the trip shift describes was read with the earlier stand-ins. The resolution and overdrive benches, whose ramp side now comes through 200 ohm, put it within 0.05 mV of zero at tt_3v3_27. In the column a shift is the same in both reads, so CDS removes it.

The input common-mode range of 0.7 to 1.6 V and the crossings have not been run yet.
