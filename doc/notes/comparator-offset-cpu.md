# Comparator: offset bench run time

The offset row runs 8 mismatch samples at four corners, each 287 counts from a supply ramp. A run takes 1.7 to 2.6 CPU-min in CI with the machine busy and about 1.5 alone, against the plan's 1.25. Every Newton iteration of this deck costs about the same, 0.3 to 0.4 ms, and almost all of it goes to loading the 75 PSP devices (12.8 of 14.7 s in the first 1.6 us of sample 7, with 1.6 s for factoring and solving), so the run time follows the iteration count and a faster solver cannot help much. We compare decks by iterations, which do not change with the load on the machine. About 187,000 iterations make one CPU-min alone, and the deck takes about 281,000.

## Where the steps go

We histogrammed the accepted time points of sample 1 at tt_3v3_27 against the phase of the count (the first of the commands at the end of this note, on build/base_tt/spec/offset/tt_3v3_27_sample_1/decisions.txt, from the run `signoff sim signoff/gencolumn.toml offset --corner tt_3v3_27 -j 2 --out build/base_tt`). Each window starts 0.1 ns before its edge and runs to the next one:

| Window | From, ns | To, ns | Accepted steps a count, the deck | With chgtol=1e-13 |
|---|---|---|---|---|
| compare starts | 0.03 | 6.29 | 51.9 | 30.6 |
| strobe | 6.29 | 6.69 | 20.1 | 10.0 |
| reset starts | 6.69 | 7.90 | 45.4 | 22.0 |
| input moves | 7.90 | 12.96 | 20.0 | 14.0 |
| reset ends | 12.96 | 13.36 | 23.2 | 11.0 |
| offset starts | 13.36 | 19.63 | 47.2 | 29.0 |
| offset ends | 19.63 | 20.02 | 20.9 | 10.0 |
| whole count | | | 228.8 | 126.6 |

Every count costs about the same. Counts 0 to 4, during the 100 ns supply ramp, take 203 accepted steps each and every later group 226 to 230, so neither the ramp nor the first counts are worth shortening. Within a count, the six phase edges and the 0.4 ns after each take about 140 of the 229 steps in 2.4 ns of the 20. Inside a 0.15 ns ramp the steps are 10 to 20 ps, set by the truncation error of the switch charges. At the end of each ramp ngspice's breakpoint rule restarts at a tenth of the last step, often 1 to 2 ps, and the next six to eight steps double back. Between the edges the 0.5 ns step limit sets about 30 steps a count. On top of the 229 come 53 rejected steps a count. Raising itl4 from 10 to 40 left every step and iteration as they were.

## Trials

We ran samples 1 and 2 at tt_3v3_27 with one change at a time (the trial run at the end of this note with `--corner tt_3v3_27 --samples 2`, where DECK is benches/offset.sp with the change, and each sample's log and record read as there). The figures are sample 1's; sample 2's are within 2 %. A rejected step is a time point that is not in the record.

| Deck change | Time points | Rejected | Iterations | CPU-s, machine busy | Trips of samples 1 and 2 |
|---|---|---|---|---|---|
| none (the deck) | 80,529 | 15,100 | 280,785 | 107 | -0.9 and +0.1 mV |
| itl4=40 | 80,529 | 15,100 | 280,785 | 110 | equal |
| 2 ns step limit (`tran 0.5n 5740n 0 2n`) | 76,453 | 14,063 | 268,817 | 83 | equal |
| phase sources through 3 kohm | 76,835 | 13,690 | 266,832 | 87 | equal |
| 3 kohm and 2 ns limit | 72,856 | 13,780 | 257,036 | 103 | equal |
| smooth edges from B sources, no breakpoints | 80,381 | 22,447 | 298,211 | 113 | equal |
| vntol=1e-5, abstol=1e-11 | 80,465 | 15,142 | 273,316 | 120 | equal |
| maxord=3 | 80,529 | 15,100 | 280,785 | 98 | equal |
| maxord=1, backward Euler | 307,948 | 127,709 | 984,496 | 321 | equal |
| chgtol=3e-14 | 60,029 | 9,617 | 213,599 | 76 | equal |
| chgtol=1e-13 | 40,777 | 4,470 | 152,003 | 51 | equal |

The phase driver's output pairs make 0.1 to 0.2 ns edges into 15 to 30 fF, so their source impedance is a few kohm rather than the bench's 500 ohm. Through 3 kohm the edges at the comparator are 116 to 153 ps from 10 to 90 % (count 100), against the ramp's 120 ps, and the steps drop by only 5 %: a softer edge spreads about the same number of steps over a longer time. The smooth edges were quintic steps over 0.24 ns with the ramp's centre and 10 to 90 % time, from B sources that set no breakpoints. They saved 11 % of the accepted steps but added half again as many rejected ones, because a 0.5 ns step now lands inside an edge and is thrown away.

Looser Newton tolerances (vntol and abstol ten times larger) saved under 3 %, since most time points already converge in three or four iterations. A smaller maximum order leaves backward Euler, whose first-order error needs about three times the steps, and maxord=3 gave exactly the deck's steps, because ngspice's step control raises the order only from 1 to 2. The ramptime option only ramps the independent sources from zero at the start of the transient, and the supplies here already ramp over 100 ns, so it cannot bound the steps at the phase edges and we did not run it.

## The charge floor

ngspice allows each charge a truncation error of reltol times the larger of the charge and chgtol. The switches hold less than 10 fC, so chgtol sets their floor, and at reltol 1e-4 the default chgtol of 1e-14 makes it 1e-18 C. chgtol=1e-13 puts the floor back at the 1e-17 C of ngspice's default tolerances and halves the steps in every window of the count. It is the only change we found that reaches 1 CPU-min, but it does not hold up over CI's eight samples at tt_3v3_27. We ran chgtol=1e-13 in benches/offset.sp through `signoff sim signoff/gencolumn.toml offset --corner tt_3v3_27 -j 2 --out build/chg_tt`, and the other decks through the trial run with `--corner tt_3v3_27`, which runs all eight:

| Deck | Iterations of a finished run | Samples that stopped | Trips moved, of those that ran |
|---|---|---|---|
| the deck | 276,517 to 290,680 | none | (reference) |
| chgtol=1e-13 | 148,559 to 155,176 | 7, at 1.608 us | none |
| chgtol=1e-13, 3 kohm | 145,623 to 152,336 | 2 and 7, at 1.308 and 3.128 us | none |
| chgtol=3e-14 | 206,731 to 216,267 | none | 3 from +0.7 to +0.9 mV, 7 from -0.1 to +0.1 mV |
| 3 kohm and 2 ns limit | 253,238 to 263,045 | none | 3 and 7, the same way |

Every stop was "timestep too small, trouble with node cmp". We reran sample 7 from its own deck with `set ngdebug` and every node saved from 1.59 us (build/diag/s7_dbg). The first non-convergence of the run is a NaN in the solution, and cmp is only the first node in the list that no source sets, so every NaN names it. The stop at ss_3v0_m20 with trapezoidal integration named the same node. With the input source Br replaced by v(cols) the run stopped at the same time point after the same number of iterations, so the input's step is not the cause.

All three stops came 7.90 to 7.99 ns into a count, while the latch, enabled at 6.79 ns, was still leaving its metastable point. In sample 7, la and lb sat together near 1.45 V, and their difference then grew 4.8 times in 167 ps and 5.4 times in the next 188 ps, a time constant τ of about 110 ps. Gear-2 puts 3C/2h on the diagonal for a capacitor, so for a mode that grows with time constant τ the Newton matrix becomes singular at a step of 1.5τ, here about 165 ps, and the steps before the stop were 167, 188 and 138 ps. Near that step the Newton update is very large, and we take the NaN to come from a PSP device evaluated there. Once the solution holds a NaN, no smaller step recovers.

The two samples that stopped, 2 and 7, are the two whose decisions at zero input change from count to count in the deck's run (34 and 145 ones in the 224 settling counts from count 32). Their latch gets the least overdrive. After a 0 decision comp_out falls as late as 9.45 and 9.73 ns into the count, only sample 6 (5 ones) comes close with 9.51 ns, and the others fall by 9.32 ns. Over those regenerations, from 7.4 ns to the fall of comp_out, the deck's steps have a median of 56 to 78 ps and a largest of 125 to 139 ps at tt_3v3_27. With chgtol=1e-13 the median in samples 2 and 7 is 155 to 160 ps and the largest 205 to 219 ps, which straddles 1.5τ. The deck itself keeps less than 20 % margin there. These figures come from the steps between 7.4 ns and the fall of comp_out in each count with a 0 decision, read from the record.

Samples 3 and 7 moved by one sweep step, +0.2 mV, in both decks that ran all eight, and in the same direction as the looser tolerances in the earlier trials. Coarser steps smear the input kick at the start of compare and raise the trip by a fraction of a step, so samples close to a step boundary cross it. The deck's own trips there are settled: with a tighter floor, chgtol=3e-15, samples 3 and 7 keep +0.7 and -0.1 mV (384,848 and 392,070 iterations). We ran those two by hand, from copies of their run folders in build/base_tt with the .options line changed, in build/conv (`ngspice -b run.sp`, then `SIGNOFF_DIR=. python3 -m gencolumn.comparator_measure offset`).

These are the trips of the deck with CI's seeds (`signoff sim signoff/gencolumn.toml offset --corner NAME -j 2 --out FOLDER`), against which every change above was compared:

| Corner | Run folder | Trips of samples 1 to 8, mV | Iterations a run |
|---|---|---|---|
| tt_3v3_27 | build/base_tt | -0.9, +0.1, +0.7, -0.1, +0.1, +0.5, -0.1, +1.1 | 276,517 to 290,680 |
| ff_3v6_m20 | build/base_ff | -1.3, +0.1, +1.1, -0.1, -0.1, +0.5, -0.1, +1.1 | 297,927 to 307,553 |

## Earlier trials

We first ran samples of the second seed set (`--seed 2`) at ff_3v6_m20, with sample 20005 at ss_3v0_m20 as a check for stops:

| Deck | Time points, ff 20001 | Iterations, ff 20001 | Trips at ff_3v6_m20 | ss_3v0_m20 sample 20005 |
|---|---|---|---|---|
| gear, reltol 1e-4, 0.5 ns limit (the deck) | 86,345 | 301,575 | all 8 as reference | runs, 0.1 mV |
| gear, 2 ns limit | 81,456 | 289,992 | 20001 equal | not run |
| gear, 2 ns limit, KLU | 81,518 | | 20001 +0.2 mV | not run |
| gear, reltol 3e-4, 2 ns limit | 54,868 | 196,634 | 7 of 8 +0.2 mV | timestep too small at 2.15 us |
| gear, trtol 20, 2 ns limit | 56,498 | 208,533 | 20001 and 20004 +0.2 mV | not run |
| trapezoidal, reltol 1e-4, 2 ns limit | 62,776 | 226,497 | all 8 equal | timestep too small at 4.09 us |
| trapezoidal, 0.5 ns limit | | | | timestep too small at 1.83 us |
| trapezoidal, xmu 0.4, 2 ns limit | 61,695 | 224,759 | 20001 equal | timestep too small at 1.73 us |

## Where this leaves the bench

The deck stays as it was, at about 281,000 iterations and 1.5 CPU-min a run alone, over the plan's 1.25. One CPU-min needs about a third fewer iterations. The steps are set by the truncation error of small charges at the phase edges and in the latch, and every change that saves more than a few percent lets them grow. Larger steps then either raise the trips of the samples next to a step boundary (3 and 7 with CI's seeds) or bring a step near 1.5 times the regeneration time constant of a latch that starts metastable, where a NaN stops the run. The 2 ns limit and the 3 kohm sources together save 8.5 % of the iterations, and they too moved samples 3 and 7. Iterations cost the same in any of these decks, because loading the PSP devices takes nearly all of the time.

## Commands of the study

The runner and the step tables were study tools and are no longer in the repository; these are their commands. A trial deck runs through a configuration of its own in build/trial, a copy of signoff/gencolumn.toml's library with one bench:

```
mkdir -p build/trial
cat > build/trial/NAME.toml <<TOML
include = "signoff/gencolumn.limits.toml"
name = "trial-NAME"
[library]
cells = ["pixel", "column_sink", "bias", "phase_driver", "ramp_reference", "ramp_dac", "ota",
         "integrator", "input_switches", "preamp", "sc_lowpass", "aux_amp", "latch"]
schematic = "circuits/{cell}.spice"
[[bench]]
name = "offset"
deck = "DECK"
post = "python3 -m gencolumn.comparator_measure offset"
TOML
signoff sim build/trial/NAME.toml offset -j 2 --out build/trial/NAME --corner tt_3v3_27
grep -H "Transient analysis time\|Transient iterations\|Transient timepoints" build/trial/NAME/spec/offset/*/run.log
```

Rejected steps are the time points in the log less the rows of decisions.txt. The steps a count in each window of the table above are the record's time points folded onto the count:

```
python3 - RECORD <<'PY'
import sys, numpy as np
from gencolumn.record import read_wrdata
time = read_wrdata(sys.argv[1])["time"]
time = time[(time >= 32 * 20e-9) & (time < 256 * 20e-9)]
phase = np.mod(time - 0.025e-9, 20e-9) + 0.025e-9
edges = [0.025, 6.292, 6.692, 7.9, 12.959, 13.358, 19.625, 20.025]
print(np.histogram(phase * 1e9, bins=edges)[0] / 224)
PY
```
