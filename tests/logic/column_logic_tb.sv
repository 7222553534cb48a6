// Smoke bench: one row with crossings at counts 12 and 115 of the counted reads, after the 20-count pre-run.
`timescale 1ns/1ps

module column_logic_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [10:0] read_counts = 11'd128;
    logic        comp_out = 1'b0;
    logic        ph_cmp, ph_rst, ph_off, sc_sample, sc_share, hold_reset;
    logic        ramp_short, ramp_hold, ramp_run, ref_charge;
    logic [11:0] code;
    logic        code_valid, clipped;

    int failures = 0;
    int ramp_counts = 0;
    int reads = 0;
    int samples = 0, shares = 0, refs = 0, cmp_pulses = 0;
    int crossing = 12;

    column_logic dut (.*);

    always #3.333 clk = ~clk;

    // comparator stand-in: high until the crossing count of each read
    always @(posedge ph_cmp) begin
        if (ramp_run) ramp_counts <= ramp_counts + 1;
        else ramp_counts <= 0;
    end
    always @(posedge ramp_run) if (rst_n) reads <= reads + 1;
    always @* crossing = (reads <= 1) ? 20 + 12 : 20 + 115;
    always @(posedge ph_rst) comp_out <= ramp_run && (ramp_counts < crossing);

    always @(posedge sc_sample) samples++;
    always @(posedge sc_share) shares++;
    always @(posedge ref_charge) refs++;
    always @(posedge ph_cmp) cmp_pulses++;

    // phases one-hot, sample and share apart
    always @(negedge clk) if (rst_n && $time > 2000) begin
        if (ph_cmp + ph_rst + ph_off != 1) begin failures++; $display("FAIL phases not one-hot at %t", $time); end
        if (ramp_short + ramp_hold + ramp_run != 1) begin failures++; $display("FAIL ramp controls at %t", $time); end
        if (sc_sample && !ph_off) begin failures++; $display("FAIL sc_sample outside ph_off"); end
        if (sc_share && !ph_cmp) begin failures++; $display("FAIL sc_share outside ph_cmp"); end
        if (ref_charge && !ph_rst) begin failures++; $display("FAIL ref_charge outside ph_rst"); end
        if ((^{ph_cmp, ph_rst, ph_off, sc_sample, sc_share, hold_reset, ramp_short, ramp_hold, ramp_run,
               ref_charge, code, code_valid, clipped}) === 1'bx) begin
            failures++; $display("FAIL unknown output at %t", $time);
        end
    end

    // hold reset released before the first sample, and only then
    always @(posedge sc_sample) if (hold_reset !== 1'b0) begin failures++; $display("FAIL hold_reset high at a sample"); end
    always @(negedge hold_reset) if (samples != 0) begin failures++; $display("FAIL hold_reset released after a sample"); end

    // rst_n low from time zero, with no edge, as at power-up
    initial begin
        #2;
        if (hold_reset !== 1'b1) begin failures++; $display("FAIL hold_reset low in reset"); end
        #50 rst_n = 1'b1;
        #1 if (hold_reset !== 1'b1) begin failures++; $display("FAIL hold_reset low before the first sample"); end
        // start before the hold-off ends must be ignored
        start = 1'b1;
        #(20.0 * 100) start = 1'b0;
        if (ramp_short || ramp_hold) begin failures++; $display("FAIL row started during hold-off"); end
        #(20.0 * 170) start = 1'b1;
        #(20.0 * 2) start = 1'b0;
        @(posedge code_valid);
        #1;
        $display("code = %0d clipped = %0d", $signed(code), clipped);
        if ($signed(code) != 103) begin failures++; $display("FAIL code %0d, expected 103", $signed(code)); end
        if (clipped) begin failures++; $display("FAIL clipped"); end
        @(negedge code_valid);
        $display("cmp pulses = %0d, samples = %0d, shares = %0d, ref charges = %0d", cmp_pulses, samples, shares, refs);
        if (samples != shares || samples < (cmp_pulses / 16) - 1) begin failures++; $display("FAIL sample count"); end
        if (refs < (cmp_pulses / 8) - 1) begin failures++; $display("FAIL ref_charge count"); end
        $display("%0d passed, %0d failed", failures == 0 ? 1 : 0, failures == 0 ? 0 : 1);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL timeout");
        $display("0 passed, 1 failed");
        $finish;
    end
endmodule
