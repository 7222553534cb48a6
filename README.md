# gencolumn

gencolumn is a column-readout macro for a CMOS image sensor on IHP SG13G2. It converts one pixel column with a 10-bit single-slope ADC whose count runs at 50 MHz, so 1024 codes span 1 V and one LSB is 0.977 mV. A three-phase comparator with background offset cancellation, after Caiulo, Maloberti and Torelli, "Design of High-Accuracy Video Comparator", compares the column with a ramp from a trimmed Miller integrator, and an up/down counter takes the difference of a reset read and a signal read (digital CDS). The analog blocks are hand-written SPICE on sg13_hv devices at 3.3 V with cap_cmim and rppd, and the logic is SystemVerilog for sg13g2_stdcell at 1.2 V.

```
 bench pixel (4T, photodiode model, row lines, its own reset supply)
        |
       col ----+-------------------------------+
               |                               |
         column_sink                    comparator
               |                  +--------------------------+
              vss        col ---->| input_switches -> preamp |-> latch -> comp_out (1.2 V)
                       ramp ----->|   sc_lowpass <-> aux_amp |              |
                                  +--------------------------+              v
 vref -> ramp_reference -> ramp_dac -> integrator (ota, cap_cmim) -> ramp   column_logic (SV)
 vstart -----------------------------------^ (OTA input and plate hold)     | phase ring, sequencer,
 bias (constant gm, rppd, start-up) -> every analog block        phase_driver <-+ counter, code[11:0]
```

vref is 1.2 V, the level for which the ramp slope and the trim range are designed.

## Results

The figures below are from schematic runs in ngspice with estimated wire loads and junction areas; none comes from the model or from an extracted layout, since neither is built yet. Each names its bench, a bench of `signoff/gencolumn.toml`, and the corners it ran at. Every figure is from one whole `signoff run` of this configuration, made by `.ci/run` in a clean clone of commit 8b9a5a7 with an empty HOME on an 8-core machine, whose circuits and benches are those of this commit; the same benches run one by one with `signoff sim` at commit 974e1c7, of the same circuits, gave the same figures. The whole `.ci/run` took 70 minutes and 386 CPU-minutes of user time, over the plan's budget of about 200 (see signoff/pending). CPU times are ngspice's transient time for one run of the bench at one corner, on one thread, read from that run's folders, with most of the eight cores busy.

| Row | Figure | Limit | Result | Bench, corners | CPU per run |
|---|---|---|---|---|---|
| function_typical | code_error_lsb | 1.5 LSB | 0.145 LSB: code 102 for a 99.21 mV step, crossings at counts 9 and 111 after the pre-run | column, tt_3v3_27 | 17.4 to 18.9 min a corner |
| function | code_error_lsb | 2.0 LSB | 0.140 LSB at ss_3v0_85, 0.516 LSB at ss_3v0_m20, 0.477 LSB at ff_3v6_m20 | column, every corner | with the above |
| slope_agreement (own row) | lsb_change_pct | within 0.2 % | -0.026 % at tt_3v3_27, +0.137 % at ss_3v0_85, -0.023 % at ss_3v0_m20, +0.185 % at ff_3v6_m20 | column, every corner | with the above |
| trip, trip_shift (own rows) | trip_mv, trip_shift_mv | 1 mV; within 0.3 mV | at most 0.074 mV; +0.004 to +0.105 mV | column, every corner | with the above |
| resolution | step_mv | 0.5 mV | 0.1 mV at every corner (the smallest step tried); the stretch row's 0.3 mV is met | resolution | 2.9 to 3.2 min |
| overdrive_recovery | recovery_mv | 1.0 mV | 0.45 mV at tt_3v3_27, ss_3v0_85 and ss_3v0_m20, 0.30 mV at ff_3v6_m20 | overdrive | 1.0 to 1.2 min |
| offset | offset_mv | 2.0 mV | 0.00 to 1.26 mV over CI's 8 samples at every corner (worst ff_3v6_m20, sample 3); with the second seed set (`--seed 2`, `signoff sim` at commit 974e1c7) 0.04 to 1.25 mV (worst ff_3v6_m20, sample 20007), every sample read | offset, fixed-seed mismatch | 3.3 to 4.7 min a sample with CI's seeds |
| hold_level (own row) | hold_level_mv | within 50 mV | -21.6 to -13.6 mV over CI's seeds at every corner, and the same with the second seed set | offset, as above | with the above |
| gain_trimmed | gain_error_pct | 1 % | 0.03 to 0.54 % at all 12 points (worst ss_3v0_85, 85 C, 3.0 V) | trim, three process corners at 3.0 and 3.6 V, -20 and 85 C | its decks print no CPU time |
| noise | cds_noise_uv | 350 uV | 335.3 to 399.9 uV (unmet): 376.6 uV at tt_3v3_27 and 399.9 uV at ss_3v0_85 are over, 343.9 uV at ss_3v0_m20 and 335.3 uV at ff_3v6_m20 within; the stretch row's 200 uV is missed too | noise, every corner, estimate from .noise | not read in this run |
| power | power_mw | 0.6 mW | 0.546 mW at tt_3v3_27: 0.428 mW of vdda, 0.014 mW of column line from the pixel supply, 0.001 mW of vddl in the analog blocks and 0.103 mW of logic cells, over 32 counts of a signal read and 8 counts of a reset read | power | 16.5 min: the logic deck and the column deck side by side |
| ota_stability | ota_phase_margin_deg | 60 deg | 86.0 to 86.9 deg | stability, every corner | under 1 min |
| cmfb_stability | cmfb_phase_margin_deg | 45 deg | 53.4 to 68.0 deg, the worst of the three phases at each corner, which is offset at every corner | stability, every corner | with the above |
| cmfb_compare, cmfb_reset, cmfb_offset (own rows) | cmfb_compare_deg and so on | 45 deg | compare 63.8 to 75.4 deg, reset 54.5 to 68.9 deg, offset 53.4 to 68.0 deg, all lowest at ss_3v0_m20 | stability, every corner | with the above |
| reference_stability | reference_phase_margin_deg | 45 deg | 64.4 to 65.7 deg | stability, every corner | with the above |
| startup | settle_us | 2 us | 1.40 to 1.81 us, with the ramp reference's strobe idle as while rst_n is low | startup, every corner, at reltol 1e-5 | seconds |
| logic_reset | unknown_outputs | 0 | 0 | logic, Icarus | about 1 s |
| driver_gaps (own row) | gap_min_ns | at least 0.2 ns | 0.29 ns at ss_3v0_m20, 3.6 V and 1.08 V; up to 0.35 ns at the other pairings | phase_driver | 0.3 min |
| ramp_restart (own row) | start_error_mv | within 3 mV | 0.43 to 0.49 mV at every corner | ramp | 3.5 to 3.9 min |
| dac_ripple (own row) | step_max_lsb | 0.1 LSB | 0.003 to 0.008 LSB at every corner | ramp | with the above |
| inl, dnl, model_agreement | | | not built: they need the model | | |
| logic_bench, logic_slack, logic_route | | | not built: the logic's own bench and flow | | |

The column bench runs at reltol 5e-4, which a study of four settings chose (see the note on the column bench's tolerance). The code error compares a whole code with a step that is not whole, so it may be up to one LSB where the crossings fall within their counts. The step is the column averaged over the count in which the comparator first decides low, in each read. Each read opens with a 20-count pre-run, and the crossings count from its end. The comparator's trip, ramp minus column where the preamp's output crosses zero, is under 0.1 mV in both reads. The comparator's offset loop now works in the column, and a capacitor across the aux amp's outputs keeps it from following the decisions of the last counts, so the trip differs between the reads by at most 0.105 mV (see the note on the hold reset). A row draws 0.6 to 1.1 pC from vstart, both resets included (column bench).

The common-mode loop's figure covers all three phases of a count: the stability bench measures the loop in compare, reset and offset, with the bias from the bias block, and breaks it by a voltage and a current injection so that the sense gates' load counts (see the note on the common-mode loop in reset and offset). The startup bench runs at reltol 1e-5, since at ff_3v6_m20 its last node, the reference's vcp, wanders by 0.97 % of its band against the 1 % that the figure judges, and reltol 1e-4 reads 1.00 % (see the note on the hold reset).

Power rose from the 0.511 mW of the earlier circuits because the aux amp's input pair now passes its 4 uA tail (with the hold capacitors near 0 V it was off) and the vsc follower takes about 6 uA (see the note on the hold reset).

Every row not met, and every part of the specification not built yet, stands in `signoff/pending` with its reason.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`), which judges the benches against the locked limits in `signoff/gencolumn.limits.toml`, an exact copy of the locked file. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is met and every part built, `signoff run` ends in SIGNOFF OPEN, with the open items listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: pytest cases, the logic's smoke bench in Icarus, then `signoff run signoff/gencolumn.toml` whole |
| `make column CORNER=ss_3v0_85` | the whole column at one corner (default tt_3v3_27), printing the codes and crossing counts |
| `make sim BENCH=offset CORNER=tt_3v3_27` | one bench at one corner |
| `make logic` | the logic for Icarus and its sg13g2_stdcell netlist as SPICE, each with the product's 256-count hold-off and with the power bench's 2-count hold-off |
| `make logic-reset` | the reset test of the logic in Icarus (row logic_reset) |

`.ci/run` installs what it needs, runs `make test` and prints `signoff/pending` last. It needs ngspice with d_cosim, Icarus Verilog, Yosys with read_slang and `signoff` on the PATH, as this machine has them, and the kit in `$PDK_ROOT`. Python packages are in `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block; `ramp.spice`, `comparator.spice` and `column.spice` are the levels above the leaf cells |
| rtl/ | `column_logic.sv` |
| benches/ | ngspice decks, the whole-column fixture and signal packet, the phase driver loads, the logic reset test, and the parts of the command benches (noise, stability, power) |
| gencolumn/ | measurement and command-bench code in Python |
| scripts/ | the logic's synthesis script and the mapping of its netlist onto the kit's cell subcircuits |
| tests/ | pytest cases, their inputs in tests/cases/, and the logic's smoke bench |
| doc/ | the design review table and notes on design failures |

The design is explained in `doc/notes/` block by block, and the review of the plan in `doc/design_review.rst`.
