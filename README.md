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

The figures below are from schematic runs in ngspice with estimated wire loads and junction areas; none comes from the model or from an extracted layout, since neither is built yet. Each names its bench, a bench of `signoff/gencolumn.toml`, and the corners it ran at. Every figure is from one whole `signoff run` of this configuration, made by `.ci/run` in a clean clone of commit b1db9b5 with an empty HOME on an 8-core machine; the whole `.ci/run` took 23 minutes and about 144 CPU-minutes of user time. CPU times are ngspice's transient time for one run of the bench at one corner, on one thread, read from the run folders, with most of the eight cores busy (see the note on the column's run time).

| Row | Figure | Limit | Result | Bench, corners | CPU per run |
|---|---|---|---|---|---|
| function_typical | code_error_lsb | 1.5 LSB | 1.60 LSB (unmet): code 105 for a 100.36 mV step, crossings at counts 10 and 115 | column, tt_3v3_27 | 11.1 min |
| function | code_error_lsb | 2.0 LSB | 1.38 LSB at ss_3v0_85, 0.28 LSB at ss_3v0_m20, 1.10 LSB at ff_3v6_m20 | column, every corner | 10.8 to 12.0 min |
| slope_agreement (own row) | lsb_change_pct | within 0.2 % | -0.28 % at tt_3v3_27, +0.33 % at ss_3v0_85, +0.25 % at ss_3v0_m20, +2.9 % at ff_3v6_m20 (unmet) | column, every corner | with the above |
| resolution | step_mv | 0.5 mV | 0.1 mV at every corner (the smallest step tried); the stretch row's 0.3 mV is met | resolution | 2.7 to 3.0 min |
| overdrive_recovery | recovery_mv | 1.0 mV | 0.6 mV at every corner | overdrive | 0.9 to 1.2 min |
| offset | offset_mv | 2.0 mV | 0.1 to 1.3 mV over 8 samples at every corner | offset, fixed-seed mismatch | 1.4 to 1.8 min a sample |
| gain_trimmed | gain_error_pct | 1 % | within at 11 of 12 points: worst +0.60 % at tt_3v3_27 (word 15), -0.42 % at ss_3v0_85 (word 16); at ff_3v6_m20 (word 14) 0.25 to 0.58 %, and 1.30 % at 85 C and 3.6 V (unmet) | trim, three process corners at 3.0 and 3.6 V, -20 and 85 C | under 1 min a point, with its share of the corner's word run (its decks print no CPU time; wall time from the run folders) |
| noise | cds_noise_uv | 350 uV | 617 to 832 uV (unmet), 717.5 uV at tt_3v3_27; the stretch row's 200 uV is missed too | noise, every corner, estimate from .noise | about 5 s |
| power | power_mw | 0.6 mW | 0.519 mW at tt_3v3_27 | power | 16.5 min: the logic deck 13.0 and the column deck 3.5, side by side |
| ota_stability | ota_phase_margin_deg | 60 deg | 70.1 to 72.3 deg | stability, every corner | about 12 s |
| cmfb_stability | cmfb_phase_margin_deg | 45 deg | 59.4 to 75.6 deg | stability, every corner | with the above |
| reference_stability | reference_phase_margin_deg | 45 deg | 64.5 to 65.8 deg | stability, every corner | with the above |
| startup | settle_us | 2 us | 0.67 to 1.85 us | startup, every corner | about 3 s |
| logic_reset | unknown_outputs | 0 | 0 | logic, Icarus | about 1 s |
| driver_gaps (own row) | gap_min_ns | at least 0.2 ns | 0.29 ns at ss_3v0_m20, 3.6 V and 1.08 V; up to 0.35 ns at the other pairings | phase_driver | about 20 s |
| ramp_restart (own row) | start_error_mv | within 10 mV | 5.2 to 7.6 mV at every corner | ramp | 1.7 to 1.9 min |
| inl, dnl, model_agreement | | | not built: they need the model | | |
| logic_bench, logic_slack, logic_route | | | not built: the logic's own bench and flow | | |

The code error compares a whole code with a step that is not whole, so it may be up to one LSB where the crossings fall within their counts. The step is the column averaged over the count in which the comparator first decides low, in each read (see the note on the column code error). The code sits about +0.5 LSB above the step at every corner, which costs function_typical its margin at tt_3v3_27; its cause is not found yet. The column's LSB is the drop per count across C_int, because the ramp output bends with the comparator's load while the code follows the charge on C_int; the ramp output's own drop is printed beside it (see the note on the ramp's load bend). The power figure is 0.391 mW of vdda, 0.016 mW of column current from the pixel supply and 0.001 mW of vddl in the analog blocks, over 32 counts of a signal read, and 0.111 mW of logic cells at transistor level over 8 counts of a reset read. The trim bench holds the ramp alone and drives its switch lines from sources timed with the phase driver's delays; that reads word 15's drop 0.41 % above the driver's at tt_3v3_27, which is enough to move the word at ff_3v6_m20 (see the note on the trim bench's strobes).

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
