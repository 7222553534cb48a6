Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan and worked concrete cases through it by hand. A second
review of the plan added three cases (D1 to D3 below). The review of the first cut
added C1 to C12, and a review of the changed plan (reset synchroniser, reference gate
driver, ring-cell phase driver) added E1 to E8. The review after the corners added F1
to F8, and the review of the plan's section "After the corners" added H1 to H5. G1 and
G2 were found later in the landed design. This table keeps each finding, its fix and
the run that covers it. Where a run is named, it is a bench of
``signoff/gencolumn.toml``; where the part is not built yet, the row says so and the
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed vstart misses the column reset level: at ss_3v0_85 the reset level falls
       about 53 mV, the 64-count reset read clips and a 100 mV signal reads 64 instead
       of 102; at ff_3v6_m20 the reset level lies above vstart and the code is 0.
     - serious
     - The pixel's reset drain and row lines come from bench levels that do not follow
       vdda, and the column bench sets vstart 12 mV above the column reset level that
       it finds at that corner. The logic flags a read without a crossing on clipped.
     - column bench, reset and signal crossing counts at every corner (rows function
       and function_typical); the column does not convert yet, so these stand in
       ``signoff/pending``
   * - R2
     - A 128-count read cannot cover a 100 mV signal behind a 50 mV gap.
     - serious
     - The 12 mV gap of R1 puts the crossings near counts 13 and 115. The ramp must also
       start within about 10 mV of vstart, which the project's row ramp_restart holds.
     - column bench crossing counts at every corner (pending, as R1), and ramp_restart
   * - R3
     - After a full-scale ramp the integrator reset must slew 8 pF by 1 V through the
       OTA, which takes far longer than 16 counts, so the next ramp starts low.
     - serious
     - A fourth switch shorts C_int in the first half of the reset, then the output
       plate is held at vstart. Between rows the ramp runs on, so every reset meets a ramp
       left low. The OTA's input sits on vstart, so the hold step moves almost no charge.
     - ramp bench from a ramp 1 V below vstart at every corner (row ramp_restart); the
       column bench's row follows a ramp that ran on during the hold-off
   * - R4
     - CI's CPU time was about four times its budget.
     - serious
     - Windowed ramp runs, per-word slopes from segments of one run, the comparator core
       alone in the offset bench, and a CPU budget for each bench.
     - the CPU time of each bench, recorded in the README's results; the column bench at
       the product's hold-off takes 11 to 12 CPU-min a corner against 8 with most cores
       busy, and stands in ``signoff/pending``
   * - R5
     - The offset loop's hold common mode has no loop gain, so the aux amp has no
       working input level and the row sees the raw offset.
     - serious
     - The SC low-pass transfers only the output difference, its hold plates are reset
       to vsc until the first sample after rst_n rises, and the loop factor stays between
       0.3 and 1.
     - offset bench from a supply ramp with the bias block, printing the correction at
       each update, and the hold_level row
   * - R6
     - Trim steps of 1 nA weak-inversion units are not 1 %.
     - serious
     - C_int of 8 pF, units of 3.9 nA with at least 30 um2 of gate each, one unit
       device, and the two top bits as thermometer segments.
     - the DAC as built and the gain_trimmed row
   * - R7
     - Power fails with every flip-flop at 150 MHz.
     - serious
     - Only the three-flop phase ring runs at 150 MHz, the counters run once per count,
       the preamp takes 50 uA.
     - power bench, with the logic as its stdcell netlist at transistor level over 8
       counts of a reset read beside the whole column over 32 counts of a signal read
   * - R8
     - The noise budget left out the ramp's integrated current noise and the OTA.
     - serious
     - 8 pF and 390 nA bring the ramp to about 134 uV, and the OTA loop stays at 20 to
       40 MHz.
     - noise bench, DAC noise weighted by both reads and OTA noise by the sampling
   * - M1
     - The OTA cannot reach 100 MHz at 15 uA.
     - minor
     - It need not: the comparator's input kick vanishes at the crossing. 20 to 40 MHz.
     - stability bench (ota_stability) and the column bench
   * - M2
     - A cross-coupled level shifter at 1.08 V has 1 to 2 ns of skew, more than the
       0.4 ns gaps.
     - minor
     - The gaps are formed after the shifters, at 3.3 V.
     - phase_driver bench at ss_3v0_m20 (row driver_gaps)
   * - M3
     - A lowered vstart makes the OTA output step about 0.95 V at ramp start.
     - minor
     - The lower model window starts ten counts into the ramp.
     - not built yet: the model and its agreement row
   * - M4
     - The bias and the SC reference need time after power-up.
     - minor
     - The logic ignores start for 256 counts after rst_n.
     - the column bench runs through the 256 counts; the logic bench is not built yet
   * - M5
     - The integrator is reset twice per row, so its kT/C counts twice.
     - minor
     - Budgeted in the 60 uV kT/C line.
     - noise bench
   * - M6
     - The INL budget summed to exactly 1 LSB.
     - minor
     - 0.7 LSB now.
     - not built yet: the inl row needs the model
   * - M7
     - The preamp's dynamic gain falls to 20 to 28 when its output time constant is
       near the compare time.
     - minor
     - The plan budgets 20.
     - resolution and offset benches
   * - D1
     - The level shifters are never run with high vdda and low vddl. At ss, 3.6 V,
       1.08 V and -20 C an input NMOS near 0.8 V threshold has about 0.28 V of
       overdrive against a pull-up PMOS with up to 2.8 V, so a shifter that switches
       at 3.0 V can stop at 3.6 V.
     - serious
     - The shifter is designed for that point, and the project keeps a row on the
       driver's gaps at ss_3v0_m20 with vdda 3.0 and 3.6 V and vddl 1.08 and 1.32 V.
     - phase_driver bench, row driver_gaps: 0.31 ns at 3.6 V and 1.08 V, 0.46 ns at
       3.0 V and 1.32 V
   * - D2
     - A 10:1 ramp mirror fed by a 4 uA reference needs about 1030 units, some
       31,000 um2 of gate, about six times the integrator capacitor and far more than
       a column pitch allows.
     - serious
     - The reference capacitor is clocked once every eight counts, so the reference
       carries about 0.5 uA and its side of the mirror needs about 130 units.
     - the ramp as built (130 reference units, a 64 fF capacitor, about 0.51 uA), the
       reference_stability row and the trim bench
   * - D3
     - Lowering vstart for the model's lower window does not bring the ramp to its
       lower end within the 16-count reset: the OTA must move 8 pC, and 15 uA gives
       only 4.8 pC in 320 ns, so the ramp starts at least 0.4 V above vstart and the
       lower window measures the upper ramp again.
     - serious
     - Windowed runs with a lowered vstart hold the second reset step for at least 150
       counts or precharge C_int; the bench fails unless the ramp starts at vstart,
       and slope is fitted against the measured ramp voltage.
     - not built yet: the model's windowed ramp runs
   * - C1
     - The logic never leaves reset in the column bench: rst_n is low from time zero with
       no edge and the per-count flops are clocked by ph_cmp, which stands still while the
       ring is held, so divider, ref_en, sample_en and share_en stay unknown, refa never
       fires and the DAC gate floats.
     - critical
     - Every flop takes its reset from a two-flop synchroniser on clk (asynchronous
       assert, release two clk cycles after rst_n), so it resets while rst_n is low.
     - row logic_reset (Icarus, rst_n low from time zero with no edge, hold-off and one
       row; 0 unknown outputs, 20 with the first cut's logic); the column bench from
       power-up
   * - C2
     - The ramp's bias and reference start far too slowly: the mirror gate line's time
       constant is about 2.5 us, outside any loop, and vcp is pulled down from vdda by
       0.5 uA.
     - serious
     - A PMOS source follower drives the gate line from the reference side's drain, the
       DAC gates sit behind 19 kOhm of rppd, vcp comes from two stacked diodes split
       between vdda and vss, and a start-up holds the units near half their current while
       the strobe is idle.
     - startup row (settle_us covers vcp), the project's row slope_agreement on the
       column bench, and the ramp bench's comparison of the two reads; ff_3v6_m20 still
       settles into the reset read and stands in ``signoff/pending``
   * - C3
     - Benches force nodes inside the macro: the column bench held the mirror gate and X
       until 300 ns and the trim bench started the reference by .ic.
     - serious
     - No bench holds or initialises a node inside the macro. The column, ramp and trim
       benches start from a supply ramp with the real bias.
     - column, ramp and trim benches as built; gain_trimmed measured again on them
   * - C4
     - The DAC current ripples with the eight-count reference period and the count that
       holds refa drops about 0.6 mV more.
     - serious
     - The X dip steps the follower current and the gate line's slope, and the DAC units
       pass part of their gate current to their drains. The gate driver and the rppd
       filter, and the reference settled before the row (F4), bring the largest step
       to 0.003 to 0.008 LSB.
     - ramp bench, the project's row dac_ripple (at most 0.1 LSB)
   * - C5
     - Noise is twice the limit, mostly the OTA's wideband noise sampled by the
       comparator.
     - serious
     - The estimate follows the read and the noise is cut at its source (F2, F3).
     - noise row, 364 to 418 uV against 350; open in ``signoff/pending``
   * - C6
     - No power figure, and the phase driver drew 72.6 uA against its 40 uA budget.
     - serious
     - The phase driver is rebuilt from three-phase ring cells at its real loads
       (37.3 uA at tt), and a power bench counts the whole column's analog supplies over
       32 counts of a signal read and the logic's cells at transistor level over 8 counts
       of a read.
     - power row; phase_driver bench
   * - C7
     - No stability figure at ss_3v0_85: the ramp-loop deck found no operating point.
     - serious
     - The deck carries operating-point hints and a 100 TOhm shunt on every node (about
       30 fA), which lets ngspice find the circuit's own operating point.
     - the three stability rows at every corner
   * - C8
     - CI's CPU time is over the plan's budget.
     - serious
     - The phase driver's cost per count fell by about a quarter, the column's clock is a
       digital ring, the trim drives the ramp's switch lines from sources with the driver's
       delays, and the power bench's logic deck starts just after the supply ramp. The
       column benches find the signal packet in a short run of the replicas alone, drive
       the phase driver from the bridges, and step at most 0.5 ns. A clean-clone CI run of
       b1db9b5 took 23 minutes and about 144 CPU-min; the column, offset, resolution and
       power benches still take more than their own budgets.
     - the CPU column of the README's results; open in ``signoff/pending``
   * - C9
     - resolution and overdrive reach their operating point only through the transient
       fallback, resolution stops at 0.3 mV, and half of the circuit files put a
       device's reason on the line below it.
     - minor
     - Both benches ramp their supplies from 0 and start with ``uic``, so no operating
       point is sought; the resolution sweep tries steps from 1 mV down to 0.1 mV; every
       circuit file puts a device's reason on its own line.
     - resolution and overdrive rows at every corner (0.1 mV and 0.6 mV at
       tt_3v3_27, ``signoff sim``)
   * - C10
     - The offset has little margin under mismatch with another seed set (2.1 mV at
       ff_3v6_m20).
     - serious
     - The input capacitors of F1 and the loop of F6.
     - offset row and a recorded run with a second seed set (F6)
   * - C11
     - A record with a repeated time point is refused.
     - minor
     - Equal times keep the last sample; a falling time still fails.
     - pytest cases in tests/test_record.py and tests/test_comparator_measure.py
   * - C12
     - The signal read is too short for the bench's signal: the fixed packet gave 113 mV
       and the column drooped about 1.8 mV/us.
     - serious
     - Bench replica pixels set the packet for a 100 mV step at each corner, in a short
       run of their own before the column's. The droop is the comparator's input charge, about 5 % of the ramp's distance
       from the column, and vanishes at each crossing.
     - column bench crossing counts; the pixel bench at four corners
   * - E1
     - The reference request and the strobe selects reach vdda gates from 1.2 V flops
       with no shifter, so refa would fire every count and smp and shr most counts.
     - critical
     - Not a fault of the driver as built: every input, the reference and strobe
       requests included, pulls a vdda request node down through an hv NMOS.
     - phase_driver bench (gaps of smp and shr, reference pulses) at every corner and
       the four supply pairings of driver_gaps
   * - E2
     - Node dr sits about 50 mV above X at ss, -20 C and 3.0 V by hand estimate, so the
       NMOS follower leaves saturation and the gain falls at low supply.
     - serious
     - Not changed yet.
     - the ramp bench at ss_3v0_m20 works; the margin is not measured and stands in
       ``signoff/pending``
   * - E3
     - The reference does not settle within the 256-count hold-off.
     - serious
     - The gate driver and its start-up; settling is measured, not estimated.
     - row slope_agreement on the column bench and the ramp bench's two reads; the
       misses stand in ``signoff/pending``
   * - E4
     - The reference start-up trips at about half the unit current, and the bias and
       passive spread may leave it on in operation, hot.
     - serious
     - Not changed yet.
     - the crossings, not run yet; in ``signoff/pending``
   * - E5
     - The logic reset would still need clock edges.
     - serious
     - Not a fault as built: every flop is cleared asynchronously from the
       synchroniser's output, which asserts with rst_n and releases on clk.
     - row logic_reset
   * - E6
     - The request pull-downs and the hrst shifter are weakest at ss, -20 C, 1.08 V
       against 3.6 V.
     - serious
     - That point is the row driver_gaps (ss_3v0_m20 with vdda 3.6 V and vddl 1.08 V).
     - row driver_gaps: 0.29 ns at that pairing
   * - E7
     - C_ref of 64 fF gives 3.69 nA a unit, not 3.9, so word 15 is about 5.5 % low and
       the trim keeps only about 9 % of upward range.
     - minor
     - Not changed yet; the trim picks word 11 at tt_3v3_27.
     - in ``signoff/pending``
   * - E8
     - The budgets are not restated: the 19 kOhm rppd adds 46 to 75 uV of common DAC
       noise, and the column bench at the product's hold-off is about 14 CPU-min a
       corner alone and 23 with every core busy.
     - minor
     - Noise and CPU are measured, not budgeted, for now.
     - noise row and the CPU column of the README's results; in ``signoff/pending``

   * - F1
     - The comparator's trip moves between the reads: the code sits 0.28 to 1.60 LSB
       above the step, and the comparator decides with the ramp 2.9 and 4.5 mV below the
       column in the two reads at tt_3v3_27, while the offset bench trips at 0.3 mV.
     - serious
     - 5 pF of cap_cmim on each comparator input ahead of the series switches, no
       series resistor; the ramp side brought to vstart from the vstart source in the
       short step; a 20-count pre-run before each read and a 25 mV vstart gap.
     - column bench: function_typical (0.086 LSB at tt_3v3_27), function, and the
       project's rows trip and trip_shift; the 100, 95 and 50 mV steps at tt in the note
       on the comparator's input capacitors (the 95 mV run stopped in a latch decision,
       in ``signoff/pending`` as latch-timestep)
   * - F2
     - The noise estimate samples the OTA in its short step, as if its wideband noise
       were sampled twice a read.
     - serious
     - A hold-state deck for the sample frozen on C_int and a run-state deck, loaded by
       the comparator and its input capacitor, for the crossing; the offset loop's held
       sample and the input capacitors' kT/C as parts of their own.
     - noise row (OTA part 85 to 102 uV against its 140); pytest cases of the weighting
   * - F3
     - Noise at its source: the preamp's floor, the OTA's folding sources, the sink's
       diode noise mirrored five times and an unfiltered bias line.
     - serious
     - Preamp loads of low gm, a long low-gm sink with a MOS filter capacitor on its
       gate line, the OTA at 7 uA with a 4-count band limit on the ramp side.
     - noise row, 364 to 418 uV against 350 (unmet, in ``signoff/pending`` with its
       attempts); power row
   * - F4
     - The reads see different slopes (slope_agreement missed at every corner, +2.9 % at
       ff_3v6_m20).
     - serious
     - The reference was still settling from power-up when the row started: node X and
       the loop amplifier's compensation now start near their levels, a third of C_x and
       0.6 of Cc tied to vdda. The reset step itself moves no line by more than 0.02 mV
       after the pre-run.
     - slope_agreement on the column bench at every corner; the project's row
       dac_ripple on the ramp bench (design review C4)
   * - F5
     - The reset read crosses 4 counts in at the fast, hot, low-supply crossing, as the
       ramp starts 5 to 8 mV below vstart.
     - serious
     - The ramp's start within 3 mV of vstart, the pre-run and the 25 mV gap of F1.
     - ramp_restart (now within 3 mV) at every corner; the column bench's crossings; a
       recorded run at ff with 3.0 V and 85 C (crossings 5 and 105 after the pre-run)
   * - F6
     - The offset has no margin on another seed set (2.1 mV at ff_3v6_m20).
     - serious
     - Loop gain about 81 and a loop factor near 0.3 per update; the offset bench's
       column from the bench pixel and sink and its ramp through the integrator's
       output impedance, at the column's own level, the offset referred to the column
       through the measured fraction.
     - offset row with CI's seeds, and a recorded run with a second seed set (note on
       the offset margin)
   * - F7
     - The column bench's tolerance (reltol 1e-3, about 1.5 mV on a 1.5 V node) is
       coarse against a 1 mV LSB.
     - serious
     - reltol 5e-4, chosen from a study of four settings at tt_3v3_27: the loosest
       whose code error and slope change stay within 0.1 LSB and 0.05 % of 1e-4.
     - the note on the column bench's tolerance
   * - F8
     - The offset bench's study tools lay in scripts/ as product.
     - minor
     - Removed with their test; their commands are in the note on the offset bench's
       run time.
     - none needed
   * - H1
     - A series resistor and the comparator's switched input form a divider, so the
       preamp would see only 0.6 to 0.7 of the distance.
     - serious
     - No series resistor; the offset bench reads the fraction that the preamp sees
       (0.75 to 0.84) and refers the offset through it.
     - offset row; the noise estimate still refers the preamp through the charge
       share alone, in ``signoff/pending``
   * - H2
     - The noise budget left out the input capacitors' kT/C and the offset loop's held
       sample.
     - serious
     - 5 pF capacitors, a loop factor near 0.3, both terms in the estimate.
     - noise row, with its kT/C and loop parts printed
   * - H3
     - No vstart gap fits a 4-count lag.
     - serious
     - A 20-count pre-run before each read and a 25 mV gap.
     - the column bench's crossings at tt_3v3_27 and at the ff crossing with 3.0 V and
       85 C
   * - H4
     - The OTA line misses with a 2.5-count band limit.
     - serious
     - About 4 counts on the ramp side, with the pre-run.
     - noise row (OTA part within its 140 uV at every corner)
   * - H5
     - CDS does not remove the lag in the model's windows.
     - serious
     - The model carries the lag as built, and its windows start five time constants
       after the release.
     - not built yet: the model and model_agreement, in ``signoff/pending``
   * - G1
     - Hold capacitors reset from the bias's weak vsc stayed near 0 V, so the offset loop
       had no gain.
     - serious
     - vsc from a class-AB follower; hold reset until the first sample.
     - offset and hold_level rows
   * - G2
     - The preamp's common-mode loop kept under 45 degrees in reset and offset, which the
       bench did not hold.
     - serious
     - A sense pair of half the gm; the bench measures all three phases.
     - cmfb_stability and the three phase rows
