# Whole-column run time

The first whole-column run, with reltol at 1e-4, took about 350 CPU-s for its first microsecond, which would have put the 490-count row (256 counts of hold-off, then 224 of the row) near an hour a corner against the plan's 8 CPU-minutes. The phase driver sets the step count. Its shifters, non-overlap gates and output pairs switch some thirty edges of 0.1 to 0.2 ns in every count, and with the logic, bridges and buffers alone the run still took 80,000 iterations a microsecond. Removing the stdcell buffers did not change that.

We now run the column benches at reltol 1e-3, which halved the iterations, and set xtrtol to 7, because ngspice otherwise cuts trtol to 1 wherever XSPICE devices are present (the d_cosim logic and its bridges); that took another third off, and build the logic for them with a 32-count hold-off instead of the product's 256 (the RTL's HOLDOFF_COUNTS parameter, set by make). The offset loop's first update already goes about 75% of the way, so two updates before the row leave a few percent of the raw offset, and the loop goes on updating through the row. The product's 256 counts are run by the logic's smoke bench in Icarus. Even so the column costs about 4 to 5 CPU-s a count, well over its budget, and this stays on the pending list.
