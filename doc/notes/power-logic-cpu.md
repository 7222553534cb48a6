# Power bench: the logic deck's CPU time

The logic deck runs the 283 synthesized cells at transistor level into the phase driver, from the supply ramp through the 2-count hold-off, one idle count and 16 counts of integrator reset, to the first 8 counts of the reset read. The run is about 3,300 PSP instances and 11,600 equations, and matrix load, that is the PSP evaluation, takes 84 % of its time. We tried to cut it from about 12 CPU-min to about 5 with the logic power within 0.5 %. We got about 4 %.

## Where the window lies

rst_n rises at 110 ns, the synchroniser releases the ring two clock cycles later, and ph_cmp first rises at 130.6 ns. The hold-off ends at the second count, the idle count starts the row, ramp_run falls at 171 ns, and the read begins when ramp_run rises again at 491.0 ns. The measured 8 counts therefore end at 651.0 ns, and the deck now stops at 660 ns instead of 690 ns. Nothing earlier can go without changing the supply ramp or the logic.

## Why a longer step fails

With gear and no 0.1 ns limit, the step grows after each clock edge (10, 20, 40 ps and so on), and it has reached 150 to 210 ps when ph_cmp rises, 0.2 to 1.6 ns after the clock. ph_cmp is one flop's Q driving the clock pins of the other 42 flops, which switch together in that edge. A step of that length through the edge needs many Newton iterations, and sometimes more than the 100 that this ngspice allows an attempt. ngspice then cuts the step by 8 and tries again, but its retry starts from the last Newton iterate of the failed attempt: our PSP models are OSDI devices, and ngspice's OSDI load evaluates every device at the previous solution vector and ignores the predicted start that its built-in models use. No retry converges: the last time point takes 1313 iterations, 13 attempts of 101, and the run stops with 'timestep too small'. The node that ngspice names is only the first node in the matrix that failed the test (xlogic._017_, the first net of the netlist, or clk), so it says nothing about the cause. Setting itl4 to 40 gave the same failure at the same time and the same iteration count, since the limit was already 100.

The 100 Ohm in series with the clock and rst_n is not the cause under gear: without it the steps after each clock edge are the same within a few per cent, and the run failed in a ph_cmp edge as before. With a tighter truncation tolerance (trtol 1), both methods stopped at the same clock edge instead, with clk named.

Larger steps are no cheaper even where they run through. With a 0.15 ns limit the deck needed 8.5 iterations a time point against 3.8, and it had spent 674 CPU-s when it failed at 311 ns, where the 0.1 ns run has spent about 370. The 0.1 ns limit holds the step in the edges near the size that Newton handles in three or four iterations.

## Trials

All runs are schematic, tt_3v3_27, one ngspice thread, with the deck that gencolumn.power composes from benches/power/logic.sp, changed as in the first column, run as `SPICE_USERINIT_DIR=<signoff run>/spice ngspice -b -o NAME.log NAME.sp` in build/exp/NAME. CPU-s is the transient time from `rusage`; the machine carried two to ten other simulations, so it moves by about 10 % between runs, and the iteration count is the steadier figure. logic_mw is the mean over the 8 counts on the step points (the measurement as it now reads), and in brackets as read from the 0.1 ns linearized record, where the deck still had it.

| Deck | Stops at | CPU-s | Time points | Iterations | logic_mw |
|---|---|---|---|---|---|
| gear, 0.1 ns limit, 690 ns (the deck before) | ends | 815 | 10,391 | 39,188 | 0.11067 (0.11076) |
| same, tmax 0.5 ns | 250.7 ns | 464 | 2,114 | 22,680 | |
| same, tmax 0.5 ns, itl4 40 | 250.7 ns | 445 | 2,114 | 22,680 | |
| same, tmax 0.15 ns, no clock resistors, 660 ns | 311.4 ns | 674 | 3,692 | 31,512 | |
| same, tmax 1 ns, no clock resistors, 660 ns | 230.7 ns | 365 | 1,773 | 19,786 | |
| gear, trtol 1, tmax 1 ns, 660 ns | 296.7 ns, clk | 951 | 5,478 | 44,822 | |
| gear, 0.1 ns limit, 660 ns, step points (the deck now; `signoff sim`, build/final) | ends | 833 | 9,932 | 37,454 | 0.11067 |
| gear, 0.1 ns limit, no clock resistors, 660 ns | ends | 785 | 9,974 | 37,725 | 0.11066 (0.11154) |
| gear, 0.1 ns in the edges and 1 ns between them, 660 ns | ends | 834 | 8,304 | 34,742 | 0.11072 (0.11084) |
| same, 2 ns between the edges | ends | 841 | 8,253 | 34,803 | 0.11072 (0.11084) |
| trapezoidal, tmax 0.5 ns, to 300 ns | ends | 215 | 1,994 | 10,246 | |
| trapezoidal, tmax 1 ns | 271.2 ns, clk | 394 | 1,685 | 20,214 | |
| trapezoidal, trtol 1, tmax 1 ns, 660 ns | 296.7 ns, clk | 731 | 3,775 | 33,450 | |
| trapezoidal, tmax 0.5 ns, no clock resistors, 660 ns | 650.6 ns | 1106 | 4,684 | 56,086 | |
| trapezoidal, tmax 0.25 ns, no clock resistors, 660 ns | ends | 582 | 5,441 | 29,805 | 0.11580 (0.11513) |

The step limit in the edges and a longer one between them came from a small Verilog-A module, compiled with OpenVAF, that calls $bound_step on the clock's phase: 0.1 ns for 2.4 ns after each rising clock edge and for 1 ns after each falling one, and 1 ns elsewhere (2.3 ns, 0.6 ns and 2 ns in the second run). It saved 8 % of the iterations, since the quiet parts of a count cost only two or three iterations a point at 0.1 ns, and the rejected points rose from 944 to 1246. We dropped it as not worth a compiled model in the bench.

Trapezoidal steps take about a third of the iterations off, but every count draws 2 to 8 % more charge than under gear, 4.6 % over the window. We suspected the stiff internal gate node behind each PSP instance's gate resistance, which trapezoidal integration does not damp. A trapezoidal run to 200 ns with every node saved (tmax 0.5 ns, build/exp/trapgp, 145 CPU-s), set against the gear run with tmax 0.5 ns, does not show it: in the 2.5 ns after the clock edge at 170 ns the gate nodes turn direction 17 times on average against 15 under gear, and no class of node rings more than the plain nets. The extra 2 to 3.5 % per count is still unexplained. A 0.5 ns limit also failed late in the run. We keep gear.

## What changed

The deck stops at 660 ns and no longer linearizes its record. Resampling onto a 0.1 ns grid cut through current spikes narrower than the grid, and it moved the mean by up to 0.8 % whenever the steps moved (0.11154 against 0.11066 mW on the step points for the same run). On the step points the old deck and the new one give the same logic power to 0.01 %. gencolumn.power reads the record as before, with trapezoids on its own points, and a new case gives it a record on uneven steps with one time written twice.

In the power bench as signoff runs it (`signoff sim signoff/gencolumn.toml power --corner tt_3v3_27 --out build/final`, with eight other simulations on the machine) the logic deck took 833 CPU-s of transient, 37,454 iterations against 39,188 before, and the column deck beside it 287 CPU-s. The figures are logic_mw 0.11067 against 0.1108 before and power_mw 0.5142 against 0.514.

Run again alone just after (build/alone, the same deck, two or three other simulations on the machine), the logic deck took 887 CPU-s for the same 37,454 iterations, so the CPU time of one iteration moved between 22 and 24 ms with the load, and we count the cut in iterations.

The power bench stays above the plan's 8 CPU-min, with the logic deck at about 12 to 14 CPU-min. What would cut it further is a ph_cmp edge that Newton can cross in longer steps, which the synthesized netlist, with no clock buffer in front of 42 flops, does not give, or a Newton start after a failed attempt, which ngspice's OSDI interface does not give.
