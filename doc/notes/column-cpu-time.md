# Whole-column run time

The first whole-column run, with reltol at 1e-4, took about 350 CPU-s for its first microsecond. The phase driver sets the step count: its shifters, non-overlap gates and output pairs switch some thirty edges of 0.1 to 0.2 ns in every count, and with the logic, bridges and buffers alone the run still took 80,000 iterations a microsecond. Removing the stdcell buffers did not change that.

We run the column benches at reltol 1e-3, which halved the iterations, and set xtrtol to 7, because ngspice otherwise cuts trtol to 1 wherever XSPICE devices are present (the d_cosim logic and its bridges); that took another third off. With the product's 256-count hold-off the column bench then took about 23 CPU-min a corner.

The 150 MHz clock was an analog pulse source into an adc_bridge. The logic runs in Icarus, so the clock needs no analog net, and its two 0.1 ns edges added about 40 of the 190 time steps of every count. It is now a digital ring in the fixture, a d_nand enabled after 3.3 ns whose output feeds back with a half-period delay. In a schematic run at tt_3v3_27 (`signoff sim`, column bench alone) the column bench went from about 23 to 14.3 CPU-min with the same code (104), crossings (10 and 114), drop per count (0.971 mV) and change between reads (-0.26 %). A maximum step of 1 ns on top of that saved nothing, so the tran line keeps its default.

The power bench's logic deck, 283 cells at transistor level, is its longer deck. A maximum step of 0.2 or 0.5 ns there ends in 'timestep too small' at the clock or at l_rst, so it keeps 0.1 ns; we release rst_n at 110 ns, just after the supply ramp, instead of 200 ns and stop at 690 ns, which takes it from about 16 to 12 CPU-min with the logic power within 0.3 % (0.1108 against 0.1110 mW, schematic, tt_3v3_27). Why the longer step fails, and the trials since, are in the note on the power bench's logic deck CPU time.

ngspice's KLU solver (`.options klu`) was no faster on either deck: the column bench had not finished after 14.7 CPU-min at tt_3v3_27, and the logic deck took 14.1 CPU-min against 12.1 with Sparse 1.3. Nor did looser tolerances (vntol 10 uV, abstol 10 pA, and xtrtol 10): with the unchanged deck beside them, none had finished after 15 CPU-min.

The column bench is still above the plan's 8 CPU-min a corner, and stays on the pending list with the rest of the run's budget.
