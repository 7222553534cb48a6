# Column logic

column_logic (rtl/column_logic.sv) takes its reset through a two-flop synchroniser on clk and runs a three-flop one-hot ring on clk for ph_cmp, ph_rst and ph_off. Every other flop is clocked once per count by the rising edge of ph_cmp, which follows the clk edge that ends ph_off, so comp_out is sampled there with the state of the count that just ended. The strobes are a registered enable ANDed with one phase:

| Output | Enable | High in |
|---|---|---|
| sc_sample | divider at 15, clocked by ph_cmp | ph_off of every sixteenth count |
| sc_share | sc_sample's enable, clocked again by ph_rst | ph_cmp of the next count |
| ref_charge | divider low bits at 7, clocked by ph_cmp | ph_rst of every eighth count |
| hold_reset | hold_wait, set by the reset and cleared by ph_cmp where sc_sample's enable is set | while rst_n is low and until the compare phase of count 14, the first sample's count |

Each enable changes only while its phase is low, so the strobes are free of glitches. The code is the up/down counter itself, cleared when a row starts, so it holds from code_valid until the next row. After rst_n rises the sequencer waits 256 counts (the HOLDOFF_COUNTS parameter), then starts a row on start. Between rows, during the hold-off and in reset, ramp_run is high, so the ramp runs on as it does after a read. The row is 16 counts of integrator reset (8 ramp_short, 8 ramp_hold), 64 counts of reset read counting down, 16 counts of reset, read_counts counts of signal read counting up, and one count of code_valid. clipped is set with code_valid when either read ended with comp_out still high.

tests/logic/column_logic_tb.sv runs one row in Icarus with crossings at counts 12 and 115 of a 128-count read and expects code 103:

    iverilog -g2012 -o build/logic/column_logic_tb.vvp tests/logic/column_logic_tb.sv rtl/column_logic.sv
    vvp -n build/logic/column_logic_tb.vvp

## Standard cells

The synthesized netlist is a build product, made from the RTL by these steps from the project root:

    mkdir -p build/logic
    yosys -q -c scripts/column_logic_synth.tcl
    python3 scripts/stdcell_netlist.py build/logic/column_logic_cells.v \
        --cells $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
        --name column_logic_cells -o build/logic/column_logic_cells.spice

The Tcl script synthesizes onto the typical Liberty, maps flops and gates, splits the buses into bits and writes gate-level Verilog. stdcell_netlist.py then writes each cell with the port order of the kit's own `.subckt` line, with VDD on vddl and VSS on vss, and fails on a cell that the kit lacks or on a line that it cannot read. Buses come out most significant bit first (read_counts_10 to read_counts_0, code_11 to code_0).

The netlist has 265 cells, of which 46 are sg13g2_dfrbpq_1 (3 on clk, 43 once per count). In ngspice at tt, 10 counts from reset took 398 s of CPU time with the default solver and 314 s with `.options klu`, so about 30 to 40 s per simulated count, and drew 89 uW from vddl. The power bench should therefore keep its window to a few counts.

## Icarus in ngspice

The column benches run the RTL through d_cosim. benches/logic_cosim.sp is the working example:

- Compile with `iverilog -g2012 -o build/logic/column_logic.vvp rtl/column_logic.sv`. The module carries its own `timescale`.
- `.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]`. signoff replaces $ROOT and links the compiled file into the run folder under a name of its own, rewriting sim_args to match.
- The d_cosim instance lists the module's inputs in port order, then its outputs, buses most significant bit first: `[d_clk d_rst_n d_start d_rc10 ... d_rc0 d_comp]` and `[d_cmp d_rst d_off d_smp d_shr d_hrst d_short d_hold d_run d_ref d_c11 ... d_c0 d_valid d_clipped]`.
- Every adc_bridge has one threshold (in_low = in_high = 0.6 V), because a bridge with two passes an unknown during each edge and Icarus then counts two posedges. The dac_bridges have 0.1 ns edges.
- Each logic output that feeds the phase driver first went through a kit sg13g2_buf_2 at vddl. Those ten buffers took about a tenth of every iteration of a column run, so each line is now the bridge's 0.1 ns edge scaled to vddl, through 1 kOhm (logic_drive in the column fixture).
- rst_n is low from time zero with no edge, as at power-up; the reset synchroniser on clk resets every flop (see the note on the logic reset).

The bench holds off 256 counts, then converts one row with a 24-count signal read, and its comparator stand-in is high for 12 counts of the reset read and 20 of the signal read. At tt it prints 381 ph_cmp pulses, code 8, clipped 0, code_valid at 7.571 us and ramp_run rising at 5.491 us, as the sequence then predicted (the logic held ramp_short between rows at that time). Without the phase driver the 7.65 us run takes 100 s of CPU time, and with the phase driver as transistors about 28 minutes, so most of a column bench's time will go into the hold-off unless it starts from a saved state.

Our first full run lost its figures because the deck's `save` list left out vdda and vddl, which the measures use for their thresholds. The list now names them.
