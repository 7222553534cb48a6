# Ramp: why the two reads saw different slopes

The column's reset read and signal read must see the same drop per count across C_int (the project's row slope_agreement, within 0.2 %). The column missed it at every corner, and the ramp bench showed the DAC current 1.3 % low after the second reset at tt. The ramp bench now starts as the column does. The ramp runs through the 256-count hold-off, each read carries the 20-count pre-run, and the bench prints the change of the drop per count across C_int from the reset read to the signal read, fitted as the column bench fits it (lsb_change_pct).

## What the reset step moves

We saved vcp, vgp, ib_ref, the OTA's bias lines (pb, pcb, ncb, tail), the DAC cascode source and node X through both resets. The first reset, from a ramp left low, kicks vcp by -0.28 to -0.45 mV, ncb by 3 to 4 mV and the DAC cascode source by about 0.5 mV, through the cascodes' gate-drain capacitance as vg falls by about 140 mV. The second reset kicks them about ten times less. Every one of these lines is back within 0.02 mV about 16 counts after the release, inside the pre-run. The gate line does not move at either reset. The reset step is not the cause.

## The cause: the gate loop winds up at start-up

The gate line was still settling from the supply ramp when the row started. Averaged over each reference period, vgp at tt_3v3_27 rose 37 mV above its final level at 2.2 us, came back through it near 5 us and was still 0.2 mV low at the reset read, recovering through it. At ff_3v6_m20 it went 254 mV above its level, which turns the reference side off, and it was 1.5 mV high at the reset read.

The overshoot comes from node X. X started at 0 V, and the follower charged its 3 pF to vref, 3.6 pC, from dr. The gate loop answered by turning the reference side hard on, and when X reached vref and the follower let go, that current drove dr and the gate line past their levels. At ff the gate line then sat above its level with the units off, and dr could fall only through the follower and the start-up's pull-down.

We now start X near its level. A third of C_x goes to vdda, so X starts at 1.0 to 1.2 V over 3.0 to 3.6 V. At the slow corners X still dipped after the first count, because ao started at half the supply and the follower did not conduct until the 1 uA tail had slewed ao up. With 0.6 of the loop amplifier's Cc to vdda, ao starts within 0.4 V of its level (0.58 to 0.74 vdda at the four corners). The loop's margins are unchanged, since both splits only move capacitance from vss to vdda.

## Results

Ramp bench, schematic, word 15, column at its reset level in both reads. The rows before the change are signoff runs of the ramp bench at commit "OTA at 7 uA of tail". The rows after are the same deck with the reference as committed.

| Corner | lsb_change_pct before | after | count-to-count change after | start error after |
|---|---|---|---|---|
| tt_3v3_27 | -0.175 % | -0.165 % | 0.006 LSB | 0.44 mV |
| ss_3v0_85 | not run | +0.189 % | 0.003 LSB | 0.49 mV |
| ss_3v0_m20 | not run | -0.076 % | 0.004 LSB | 0.43 mV |
| ff_3v6_m20 | +1.572 % | +0.008 % | 0.008 LSB | 0.46 mV |

The start error (ramp_restart, within 3 mV) and the count-to-count change (at most 0.1 LSB) are met at every corner. lsb_change_pct is within 0.2 % at every corner on the ramp bench, but with little margin at tt_3v3_27 and ss_3v0_85, where vgp is still 0.2 to 0.6 mV from its level at the reset read. The column bench, which the ramp bench does not replace, was not run.

## The gate loop's speed

The gate loop (dr integrating on 8 pF, the follower driving the gate line) crosses at 119 kHz with 68 degrees at ss_3v0_85, 155 kHz with 63 degrees at tt_3v3_27, 158 kHz with 65 degrees at ss_3v0_m20 and 202 kHz with 58 degrees at ff_3v6_m20. We measured it on a scratch copy of the reference with the follower's gate brought out as a port and the loop broken there, in the stability bench's way. Its time constant at ss_3v0_85 is 1.3 us, above the 0.8 us that the design review asks for at 85 C.

The loop cannot simply be made faster. What limits it is not a second pole but a right-half-plane zero of the 130 reference units themselves. A 1u/30u unit in weak inversion couples its gate to its drain through about 2.5 pF of transcapacitance for the whole side, against 7.7 uA/V of gm, which puts the zero near 0.5 MHz at tt. Above it the loop gain flattens at that capacitance over the dr capacitance (-10 dB with 8 pF) instead of falling. The units' length is set by the DAC's matching and noise, so the zero stays.

| Attempt | Gate loop at tt, ss_3v0_85, ff_3v6_m20 | Outcome |
|---|---|---|
| dr at 4 pF | 323, 242, 431 kHz; 39, 47, 30 degrees | too little margin |
| dr at 6 pF | 209, 159, 274 kHz; 55, 61, 48 degrees | ramp bench worse: +0.12 % at tt, +5.8 % at ff (X still charged from 0 V) |
| follower at 16 uA, dr at 4 pF | 349 kHz, 45 degrees at tt | the follower's pole is not the limit |
| dr at 4 pF with 60 kOhm in series | 373 kHz, 61 degrees at tt | loop gain back above 0 dB from 2.4 to 8 MHz, where the phase passes -180 degrees |
| 60 % of dr's 8 pF to vdda | unchanged | ramp bench -0.187 % at tt, +0.014 % at ff; -0.71 % at ss_3v0_m20 once X also started high, where dr's level is 0.47 vdda |
| a third of C_x to vdda | unchanged | -0.031 % at tt, 0.000 % at ff, +0.491 % at ss_3v0_85, +0.204 % at ss_3v0_m20 |
| and 0.55 of Cc to vdda | unchanged | -0.090 % at tt, +0.307 % at ss_3v0_85 |
| and 0.6 of Cc to vdda (kept) | unchanged | as in the results above |

A faster loop at the slow corners, with the zero left where it is, needs the units' gate-drain feedthrough cancelled or taken out of the loop. We have not done that. The scratch decks and their runs are not part of the project.
