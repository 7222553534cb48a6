# Signal packet for a 100 mV step

The column bench gave its pixel a fixed 1.15 fC packet, and at tt_3v3_27 the column stepped 113 mV instead of 100 mV. The step per charge depends on the floating diffusion's capacitance, which moves with the corner, and on how the bench photodiode hands its charge through the transfer gate. The transfer gate's channel pinches near 2.1 V on its 2 fF photodiode node, so the node ends a transfer at a level that depends on the current and the pulse width. With a 12 mV gap and a 128-count read, only about 15 mV is left beyond 100 mV, so the packet must be set at each corner.

benches/signal_packet.spice finds it at each corner, as the chip's black-level loop finds vstart. Two replica pixels, each with its own column_sink fed by its own copy of the bias, go through the main pixel's sequence: the photodiode reset at 100 to 150 ns, the pixel reset falling at 823 ns, and at 1.25 us a 150 ns transfer of q1 = 0.85 fC and q2 = 1.1 fC. Each replica column is held just before and 400 ns after its transfer. The main packet is the secant between the two held steps at 100 mV, and it flows from the main photodiode node whenever the bench's window input is high. Both replicas and the main packet use the same 150 ns window with 0.2 ns edges, so the window's shape drops out. The replicas run from their own supply and row lines, so the macro's vdda current and the main pixel's lines do not see them.

The step per charge is not constant. In the pixel bench at tt_3v3_27 the replicas gave 89.0 mV for 0.85 fC and 114.2 mV for 1.1 fC, a slope of 101 mV/fC against 105 mV/fC for the ratio at 0.85 fC. A single calibration packet scaled in proportion would carry that bow into the main step, which is why we use two. With 0.8 and 1.3 fC the secant's bow left the main step 0.3 to 0.6 mV high, and the narrower pair brought it within 0.2 mV.

Results of benches/pixel.sp (schematic):

| Corner | Main packet (fC) | Step (mV) | Replica steps (mV) | SF gain |
|---|---|---|---|---|
| tt_3v3_27 | 0.959 | 100.13 | 89.0, 114.2 | 0.849 |
| ss_3v0_85 | 1.004 | 100.12 | 85.3, 109.3 | 0.841 |
| ss_3v0_m20 | 1.003 | 100.17 | 85.3, 109.3 | 0.848 |
| ff_3v6_m20 | 0.912 | 100.14 | 93.4, 119.7 | 0.856 |

The step is the column 300 ns before the transfer minus the column 400 ns after it, each averaged over 30 to 50 ns. The main pixel here has no comparator on its column. In the column bench the comparator's input load moves the column by about 5% of the ramp's distance from it, which is nearly the same at both crossings (see the note on column drift).

We also ran a copy of the column bench at tt_3v3_27, wired as below (about 14.5 minutes of CPU time on one thread). The packet came out at 0.958 fC, as in the pixel bench. Averaged over a count, the column fell 96.5 mV from 300 ns before the transfer to 400 ns after it, with the ramp 21 mV and 84 mV above the column at those two times. With the comparator's load of about 5% of that distance, the step at equal ramp and column is about 99.7 mV. The ramp does not reach the column in that run, so no step between crossings was measured.

## A run of its own

The replicas first ran inside the column bench, beside the macro, to the end of the run. Their 46 transistors cost about a tenth of every iteration of the column run, so the column benches now find the packet in a short run of the replicas alone, before the column's. benches/column_fixture.spice holds both circuits under `.if (cal == 1)`; the deck runs the replicas for 3.2 us, measures node qm as packet_fc, sets the parameter qpk to it with `alterparam`, and after `reset` runs the column with a packet of qpk fC in the same 150 ns window. The replicas' reset now falls at 2 us and their transfer starts 430 ns later, the gap that they had in the column bench.

benches/pixel.sp still runs its replicas beside its pixel (`Xpk qm packet_replicas`, with the packet from node qm).

## An ngspice quirk

Our first version wrote the secant with `{q2-q1}` inside the B source, and the packet came out at 1.84 fC instead of 0.96 fC. In ngspice's subcircuit parameter expansion, a brace expression that holds two instance parameters of the subcircuit came out wrong (in a small test deck `{q2-q1}` gave -q1 and `{q2+q1}` gave q1), while `{q2}` alone and `{q2/tw}`, with tw a local .param, were right. We now write `({q2}-{q1})`, one parameter per brace, and print the packet so that a wrong value shows.
