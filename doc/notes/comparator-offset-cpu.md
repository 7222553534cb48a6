# Comparator: offset bench run time

The offset row runs 8 mismatch samples at four corners, each 287 counts from a supply ramp, and a sample takes about 1.8 CPU-min against the plan's 1.25. We looked for a cut that keeps every count, the 0.2 mV sweep and the figures. With gear and `tran 0.5n`, ngspice's step limit is the 0.5 ns print step, so the quiet parts of a count sit at 0.5 ns, while most of the 300 steps of a count crowd into the phase edges: the start of compare, the strobe and regeneration, and the start of the offset phase.

We ran samples of the second seed set (`--seed 2`) with each change, all else equal:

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

Looser tolerances on gear take a third of the steps off, but they move the trip up by one sweep step, +0.2 mV, in most samples: the trip depends on the input kick at the start of compare, which larger steps smear. Trapezoidal steps at the same reltol keep all eight trips at ff_3v6_m20 and take a quarter of the iterations off, but one sample at ss_3v0_m20 then stops with a time step too small at node cmp, with or without damping, where gear runs through. A run that stops gives no figure, so the deck stays as it was, and the offset bench is still over its budget. The next thing to try is fewer steps at the edges themselves, since a 2 ns limit alone saves only about 4 %.

The times also move with other work on the machine: the deck took 70 to 96 CPU-s a sample at ff_3v6_m20 in these trials, and 94 to 165 CPU-s a sample over the four corners in the run with CI's seed set, with two to four other simulations running.
