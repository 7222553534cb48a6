# Column bench: the simulator's tolerance

The column bench judges the CDS code to a fraction of an LSB, and an LSB is about 1 mV on nodes near 1.5 V. With ngspice's reltol at 1e-3 the tolerance on such a node is about 1.5 mV, and earlier circuits gave code 105 and 1.60 LSB at 1e-3 against code 104 and 0.83 LSB at 1e-4 at tt_3v3_27. So we chose the bench's tolerance from a study: the same deck and circuits at four settings of reltol, everything else unchanged (gear, xtrtol 7, 0.5 ns largest step). A setting passes if code_error_lsb is within 0.1 LSB and lsb_change_pct within 0.05 % of the tightest setting, and the bench stays within 16 CPU-min a corner.

The runs are `signoff sim signoff/gencolumn.toml column --corner tt_3v3_27` in scratch worktrees of commit 977865d (the circuits of 0485d72: input capacitors, pre-run, 25 mV gap) with only the reltol of benches/column.sp changed, one thread each, with four to six other simulations on the eight cores. Schematic.

| reltol | Code | Step (mV) | code_error_lsb | lsb_change_pct | Trip reset / signal (mV) | CPU (s) | Against 1e-4: error, change |
|---|---|---|---|---|---|---|---|
| 1e-3 | 102 | 99.039 | 0.036 | -0.147 | 0.133 / 0.112 | 690 | 0.107 LSB, 0.004 % |
| 5e-4 | 102 | 98.973 | 0.088 | -0.143 | 0.132 / 0.116 | 758 | 0.055 LSB, 0.000 % |
| 3e-4 | 102 | 98.950 | 0.117 | -0.139 | 0.131 / 0.115 | 1054 | 0.026 LSB, 0.004 % |
| 1e-4 | 102 | 98.938 | 0.143 | -0.143 | 0.127 / 0.112 | 1350 | |

The code and both crossings (counts 17 and 119) are the same at every setting. What moves is the step that the code is judged against, the column averaged over the deciding count of each read: 0.1 mV between 1e-3 and 1e-4, which is just over 0.1 LSB. 1e-3 therefore fails the criterion by a small margin, and 5e-4 is the loosest setting that passes. The column bench runs at reltol 5e-4, about 10 % more CPU than 1e-3 in these runs.

A tighter tolerance over the row alone would have been cheaper, since the hold-off is half the run, but ngspice keeps the tolerance of the analysis once it has started: `option reltol` given at a `stop` and followed by `resume` did not change the step count of the rest of the run.

The power bench's column deck stays at 1e-3: it judges a supply current averaged over 32 counts, not a code.

We repeated the two ends of the study on the final circuits (6e66f6e, with the merged comparator, noise and ramp work), in the same way with seven to twelve simulations on the machine:

| reltol | Code | Step (mV) | code_error_lsb | lsb_change_pct | CPU (s) |
|---|---|---|---|---|---|
| 5e-4 | 102 | 99.160 | 0.086 | -0.038 | 823 |
| 1e-4 | 102 | 99.131 | 0.038 | -0.029 | 1820 |

The chosen setting stays within 0.05 LSB and 0.01 % of 1e-4 there.
