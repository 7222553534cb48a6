# Whole-column run time

The first whole-column run, with reltol at 1e-4, took about 350 CPU-s for its first microsecond. The phase driver sets the step count: its shifters, non-overlap gates and output pairs switch some thirty edges of 0.1 to 0.2 ns in every count, and with the logic, bridges and buffers alone the run still took 80,000 iterations a microsecond. Removing the stdcell buffers did not change that.

We run the column benches at reltol 1e-3, which halved the iterations, and set xtrtol to 7, because ngspice otherwise cuts trtol to 1 wherever XSPICE devices are present (the d_cosim logic and its bridges); that took another third off. The column bench itself now runs at 5e-4, which the note on the column bench's tolerance chose; the power bench's column deck keeps 1e-3. With the product's 256-count hold-off the column bench then took about 23 CPU-min a corner.

The 150 MHz clock was an analog pulse source into an adc_bridge. The logic runs in Icarus, so the clock needs no analog net, and its two 0.1 ns edges added about 40 of the 190 time steps of every count. It is now a digital ring in the fixture, a d_nand enabled after 3.3 ns whose output feeds back with a half-period delay. In a schematic run at tt_3v3_27 (`signoff sim`, column bench alone) the column bench went from about 23 to 14.3 CPU-min with the same code (104), crossings (10 and 114), drop per count (0.971 mV) and change between reads (-0.26 %). A first trial of a 1 ns maximum step on top of that showed no saving with the machine busy; see below for a second.

The power bench's logic deck, 283 cells at transistor level, is its longer deck. A maximum step of 0.2 or 0.5 ns there ends in 'timestep too small' at the clock or at l_rst, so it keeps 0.1 ns; we release rst_n at 110 ns, just after the supply ramp, instead of 200 ns and stop at 690 ns, which takes it from about 16 to 12 CPU-min with the logic power within 0.3 % (0.1108 against 0.1110 mW, schematic, tt_3v3_27). Why the longer step fails, and the trials since, are in the note on the power bench's logic deck CPU time.

ngspice's KLU solver (`.options klu`) was no faster on either deck: the column bench had not finished after 14.7 CPU-min at tt_3v3_27, and the logic deck took 14.1 CPU-min against 12.1 with Sparse 1.3. Nor did looser tolerances (vntol 10 uV, abstol 10 pA, and xtrtol 10): with the unchanged deck beside them, none had finished after 15 CPU-min.

A profile of the column bench (perf, tt_3v3_27, first 1.5 us) put 57 % of the time in the PSP model's evaluation and 16 % more in its maths library; the matrix factor and solve took about 15 %. The cost of an iteration thus grows with the number of transistors, switching or not: removing 46 of 462 took 11 % off the same 1.5 us. Two bench parts did not need to be there for the whole run. The signal packet's replica pixels, with their own bias, only find the packet in the first microsecond after the row's reset, and now run alone before the column (see the note on the signal packet). The ten kit buffers between the logic's bridges and the phase driver are now the bridge's edges through 1 kOhm. With both, the column bench at tt_3v3_27 (`signoff sim ... column --corner tt_3v3_27`, schematic, with two to four other simulations running) took 706 CPU-s against 1176 in the last CI run, with code 104, crossings 10 and 114, the drop per count 0.9705 mV and the change between reads -0.26 %, as before; the step between crossings came out at 100.67 mV against 100.41.

The time points then showed where a count's steps go. In 2.5 us of the column run at tt_3v3_27 (raw points of in_cmp, counts in the hold-off), a count took 141 points: some 75 in the three phase changes, each about 2 ns long, and 4 a nanosecond through the quiet rest, which is the 0.25 ns print step acting as the step limit. With a 1 ns limit (`tran 0.25n ... 0 1n`) a count took 107 points and the 2.5 us took 72,300 iterations against 82,300; with 3 ns, 77,800, because the longer steps need more iterations each. With the 1 ns limit the whole column bench at tt_3v3_27 took 618 CPU-s against 706, with code 104, a 100.61 mV step, a drop per count of 0.9707 mV and a change between reads of -0.27 %. Both crossings came one count later (11 and 115): the ramp sat about 0.4 mV further above the column in the reset read's first counts, which is within what reltol 1e-3 allows on a 1.4 V node, and the CDS code takes it out.

The 1 ns limit did not hold at ss_3v0_m20. In a clean-clone CI run the column bench there stopped with 'timestep too small' at 2.97 us, 1.1 ns into an offset phase, after 182,000 iterations, where the 0.25 ns deck had taken 106,000 to 3.1 us. This is the failure that the offset and power-logic notes describe: Newton cannot cross a fast edge from a long step, and ngspice's OSDI devices retry from the last failed iterate. With a 0.5 ns limit the same 3.1 us ran through in 96,300 iterations, so the column benches run with 0.5 ns (`tran 0.25n ... 0 0.5n`). The runs at every corner are in the README's results. The slower edges into the phase driver's request transistors raised the power bench's vdda part from 0.386 to 0.391 mW (clean-clone CI runs of b82b69a and 036f59e, schematic, tt_3v3_27).

The column bench is still above the plan's 8 CPU-min a corner, and stays on the pending list with the rest of the run's budget.
