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

The figures below are from schematic runs in ngspice with estimated wire loads and junction areas; none comes from the model or from an extracted layout, since neither is built yet. Each names its bench, which is a bench of `signoff/gencolumn.toml`, and the corner it was run at. CPU times are for one run of the bench at one corner, on one thread.

| Row | Figure | Limit | Result | Bench, corner, kind | CPU per run |
|---|---|---|---|---|---|
| function_typical | code_error_lsb | 1.5 LSB | no value: the ramp falls only 0.3 to 0.75 mV a count in the column run, and the reset read has no crossing | column, tt_3v3_27, schematic | 13 to 16 min |
| function | code_error_lsb | 2.0 LSB | no value, as above | column, every corner, schematic | as above |
| resolution | step_mv | 0.5 mV | 0.3 mV at every corner (the smallest step tried) | resolution, schematic | about 2 min |
| overdrive_recovery | recovery_mv | 1.0 mV | 0.6 mV at every corner | overdrive, schematic | about 1.5 min |
| offset | offset_mv | 2.0 mV | 0.1 to 1.3 mV over 8 samples at every corner | offset, schematic, fixed-seed mismatch | about 2 min a sample |
| gain_trimmed | gain_error_pct | 1 % | 0.04 to 0.6 % at 85 C, 1.9 to 3.2 % at -20 C (unmet) | trim, three corners at 3.0 and 3.6 V, -20 and 85 C, schematic | about 3.5 min a point |
| noise | cds_noise_uv | 350 uV | 609 to 824 uV (unmet), 709 uV at tt_3v3_27 | noise, every corner, schematic, estimate from .noise | about 10 s |
| power | power_mw | 0.6 mW | not built | | |
| ota_stability | ota_phase_margin_deg | 60 deg | 70.1 to 71.4 deg; no operating point at ss_3v0_85 | stability, schematic | about 10 s |
| cmfb_stability | cmfb_phase_margin_deg | 45 deg | 63.8 to 75.6 deg; not run at ss_3v0_85 | stability, schematic | with the above |
| reference_stability | reference_phase_margin_deg | 45 deg | 68.6 to 69.7 deg; no operating point at ss_3v0_85 | stability, schematic | with the above |
| startup | settle_us | 2 us | 0.54 to 0.71 us | startup, every corner, schematic | about 3 s |
| driver_gaps (own row) | gap_min_ns | at least 0.2 ns | 0.31 ns at ss_3v0_m20, 3.6 V and 1.08 V; 0.33 to 0.46 ns at the other pairings | phase_driver, schematic | about 40 s |
| ramp_restart (own row) | start_error_mv | within 10 mV | 5.1 to 7.4 mV at every corner | ramp, schematic | about 40 s |
| inl, dnl, model_agreement | | | not built: they need the model | | |
| logic rows | | | not built: the logic's own bench and flow | | |

Every figure in the table is from one whole `signoff run` of this configuration, made by `.ci/run` in a clean clone with an empty HOME on an 8-core machine, where the whole run took about 30 minutes. The CPU times are from runs of the single benches and from the run folders' times in that run.

Every row not met, and every part of the specification not built yet, stands in `signoff/pending` with its reason.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`), which judges the benches against the locked limits in `signoff/gencolumn.limits.toml`, an exact copy of the locked file. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is met and every part built, `signoff run` ends in SIGNOFF OPEN, with the open items listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: pytest cases, the logic's smoke bench in Icarus, then `signoff run signoff/gencolumn.toml` whole |
| `make column CORNER=ss_3v0_85` | the whole column at one corner (default tt_3v3_27), printing the codes and crossing counts |
| `make sim BENCH=offset CORNER=tt_3v3_27` | one bench at one corner |
| `make logic` | the logic for Icarus (with the product's 256-count hold-off, and with the 32-count hold-off of the column benches) and its sg13g2_stdcell netlist as SPICE |

`.ci/run` installs what it needs, runs `make test` and prints `signoff/pending` last. It needs ngspice with d_cosim, Icarus Verilog, Yosys with read_slang and `signoff` on the PATH, as this machine has them, and the kit in `$PDK_ROOT`. Python packages are in `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block; `ramp.spice`, `comparator.spice` and `column.spice` are the levels above the leaf cells |
| rtl/ | `column_logic.sv` |
| benches/ | ngspice decks, and the parts of the command benches (noise, stability) |
| gencolumn/ | measurement and command-bench code in Python |
| scripts/ | the logic's synthesis script and the mapping of its netlist onto the kit's cell subcircuits |
| tests/ | pytest cases, their inputs in tests/cases/, and the logic's smoke bench |
| doc/ | the design review table and notes on design failures |

The design is explained in `doc/notes/` block by block, and the review of the plan in `doc/design_review.rst`.
