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

## Results

The figures below are from schematic runs in ngspice with estimated wire loads and junction areas; none comes from the model or from an extracted layout, since neither is built yet. Each names its bench, a bench of `signoff/gencolumn.toml`, and the corners it ran at. Unless a row says otherwise, every figure is from one whole `signoff run` of this configuration, made by `.ci/run` in a clean clone of commit 4038747 with an empty HOME on an 8-core machine; the whole `.ci/run` took 44 minutes and 226 CPU-minutes of user time, over the plan's budget of about 200 (see signoff/pending). CPU times are ngspice's transient time for one run of the bench at one corner, on one thread, read from the run folders, with most of the eight cores busy.

| Row | Figure | Limit | Result | Bench, corners | CPU per run |
|---|---|---|---|---|---|
| function_typical | code_error_lsb | 1.5 LSB | 0.147 LSB: code 102 for a 99.22 mV step, crossings at counts 9 and 111 after the pre-run | column, tt_3v3_27 | 14.0 min |
| function | code_error_lsb | 2.0 LSB | 0.143 LSB at ss_3v0_85, 0.469 LSB at ff_3v6_m20; no figure at ss_3v0_m20, where the run stops in a latch decision (open) | column, every corner | 13.4 to 16.5 min |
| slope_agreement (own row) | lsb_change_pct | within 0.2 % | -0.038 % at tt_3v3_27, +0.131 % at ss_3v0_85, +0.157 % at ff_3v6_m20; none at ss_3v0_m20 (open) | column, every corner | with the above |
| trip, trip_shift (own rows) | trip_mv, trip_shift_mv | 1 mV; within 0.3 mV | at most 0.093 mV; -0.006 to -0.008 mV; none at ss_3v0_m20 (open) | column, every corner | with the above |
| resolution | step_mv | 0.5 mV | 0.1 mV at every corner (the smallest step tried); the stretch row's 0.3 mV is met | resolution | 2.2 to 2.5 min |
| overdrive_recovery | recovery_mv | 1.0 mV | 0.45 mV at every corner | overdrive | 0.8 to 0.9 min |
| offset | offset_mv | 2.0 mV | 0.02 to 1.78 mV over 8 samples at every corner (worst ff_3v6_m20, sample 8) | offset, fixed-seed mismatch | 1.6 to 2.0 min a sample |
| gain_trimmed | gain_error_pct | 1 % | 0.03 to 0.54 % at all 12 points (worst ss_3v0_85, 85 C, 3.0 V) | trim, three process corners at 3.0 and 3.6 V, -20 and 85 C | its decks print no CPU time |
| noise | cds_noise_uv | 350 uV | 364.3 to 417.8 uV (unmet), 388.1 uV at tt_3v3_27; the stretch row's 200 uV is missed too | noise, every corner, estimate from .noise | 1.1 to 1.2 min |
| power | power_mw | 0.6 mW | 0.501 mW at tt_3v3_27 in this run, whose column line was off; 0.511 mW in the rerun below | power | 17.3 min: the logic deck and the column deck side by side |
| ota_stability | ota_phase_margin_deg | 60 deg | 86.0 to 86.9 deg | stability, every corner | under 1 min |
| cmfb_stability | cmfb_phase_margin_deg | 45 deg | 53.5 to 58.6 deg | stability, every corner | with the above |
| reference_stability | reference_phase_margin_deg | 45 deg | 64.4 to 65.7 deg | stability, every corner | with the above |
| startup | settle_us | 2 us | 1.39 to 1.81 us | startup, every corner | seconds |
| logic_reset | unknown_outputs | 0 | 0 | logic, Icarus | about 1 s |
| driver_gaps (own row) | gap_min_ns | at least 0.2 ns | 0.29 ns at ss_3v0_m20, 3.6 V and 1.08 V; up to 0.35 ns at the other pairings | phase_driver | 0.2 min |
| ramp_restart (own row) | start_error_mv | within 3 mV | 0.43 to 0.49 mV at every corner | ramp | 2.6 to 3.2 min |
| dac_ripple (own row) | step_max_lsb | 0.1 LSB | 0.003 to 0.008 LSB at every corner | ramp | with the above |
| inl, dnl, model_agreement | | | not built: they need the model | | |
| logic_bench, logic_slack, logic_route | | | not built: the logic's own bench and flow | | |

The column bench runs at reltol 5e-4, which a study of four settings chose (see the note on the column bench's tolerance). The code error compares a whole code with a step that is not whole, so it may be up to one LSB where the crossings fall within their counts. The step is the column averaged over the count in which the comparator first decides low, in each read. Each read opens with a 20-count pre-run, and the crossings count from its end. The comparator's trip, ramp minus column where the preamp's output crosses zero, is under 0.1 mV in both reads since the 5 pF input capacitors went in (see the note on the comparator's input capacitors). At ss_3v0_m20 the column bench stops with 'timestep too small' inside a slow latch decision at the reset read's crossing; the same deck at reltol 3e-4 runs through there with 0.555 LSB (see the note on where the black-level loop samples the column). A row draws 0.6 to 1.1 pC from vstart, both resets included (column bench, scratch runs).

In the run above the power bench's pixel reset fell before time zero, as the fixture's earlier reset time did not fit the bench's 2-count hold-off, so its column line drew no current: 0.399 mW of vdda, 0.002 mW of vddl in the analog blocks and 0.100 mW of logic cells. The fixture now keeps the reset at 200 ns or later, and `signoff sim signoff/gencolumn.toml power --corner tt_3v3_27` at commit 201b7d0 then gave 0.511 mW: 0.396 mW of vdda, 0.013 mW of column line from the pixel supply, 0.001 mW of vddl in the analog blocks and 0.100 mW of logic cells, over 32 counts of a signal read and 8 counts of a reset read. The column bench at tt_3v3_27 gave the same figures with and without this change.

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
