# Logic reset at time zero and the share strobe

In Icarus the per-count flops stayed unknown when rst_n started low at time zero. The asynchronous reset needs an edge, and their clock (ph_cmp) is held still by the reset. The testbench and the d_cosim bench now start rst_n high and pull it low after 2 ns. On silicon the reset is a level and this does not arise.

sc_share is the AND of a per-count enable with ph_cmp. An enable clocked by ph_cmp itself would fall just after ph_cmp rises and leave a glitch one flop delay wide, so we clock the share enable on ph_rst, where ph_cmp is low.
