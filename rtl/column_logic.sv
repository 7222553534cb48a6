// Phase ring, row sequencer and up/down counter of one column ADC.
// A three-flop one-hot ring on clk (150 MHz) makes the compare, reset and offset phases; every other flop is
// clocked once per count by the rising edge of ph_cmp, which follows the clk edge that ends ph_off.
// Every flop is reset from a two-flop synchroniser on clk, so the reset takes hold while rst_n is low
// even where rst_n never had an edge, and it is released in step with clk.
// The SC low-pass and ramp reference strobes are a registered per-count enable ANDed with one phase, each enable
// changing only while its phase is low. A row is an integrator reset, a 64-count reset read counting down,
// a second reset, the signal read counting up, and one count of code_valid. Each read opens with a pre-run of
// uncounted compares, so the lag of the ramp-side input capacitance settles before counting starts.
`timescale 1ns/1ps

module column_logic #(
    parameter logic [10:0] HOLDOFF_COUNTS = 11'd256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [10:0] read_counts,
    input  logic        comp_out,
    output logic        ph_cmp,
    output logic        ph_rst,
    output logic        ph_off,
    output logic        sc_sample,
    output logic        sc_share,
    output logic        hold_reset,
    output logic        ramp_short,
    output logic        ramp_hold,
    output logic        ramp_run,
    output logic        ref_charge,
    output logic [11:0] code,
    output logic        code_valid,
    output logic        clipped
);

    typedef enum logic [2:0] {
        INIT      = 3'd0,
        IDLE      = 3'd1,
        RESET_1   = 3'd2,
        READ_RST  = 3'd3,
        RESET_2   = 3'd4,
        READ_SIG  = 3'd5,
        DONE      = 3'd6
    } state_t;

    localparam logic [10:0] RESET_COUNTS   = 11'd16;
    localparam logic [10:0] RESET_READ     = 11'd64;
    localparam logic [10:0] PRE_RUN        = 11'd20;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // phase ring, 150 MHz
    logic [2:0] ring;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            ring <= 3'b100;
        else
            ring <= {ring[1:0], ring[2]};

    assign ph_cmp = ring[0];
    assign ph_rst = ring[1];
    assign ph_off = ring[2];

    // per-count state
    state_t      state, state_next;
    logic [10:0] length, length_next;
    logic [11:0] count, count_next;
    logic [3:0]  divider;
    logic        sample_en, share_en, ref_en;
    logic        clip_reset, clip_reset_next, clipped_next;
    logic        short_next, hold_next, run_next;

    always_comb begin
        state_next      = state;
        length_next     = length + 11'd1;
        count_next      = count;
        clip_reset_next = clip_reset;
        clipped_next    = clipped;

        case (state)
            INIT:
                if (length == HOLDOFF_COUNTS - 11'd1) begin
                    state_next  = IDLE;
                    length_next = '0;
                end
            IDLE: begin
                length_next = '0;
                if (start) begin
                    state_next = RESET_1;
                    count_next = '0;
                end
            end
            RESET_1:
                if (length == RESET_COUNTS - 11'd1) begin
                    state_next  = READ_RST;
                    length_next = '0;
                end
            READ_RST: begin
                if (comp_out && length >= PRE_RUN)
                    count_next = count - 12'd1;
                if (length == PRE_RUN + RESET_READ - 11'd1) begin
                    state_next      = RESET_2;
                    length_next     = '0;
                    clip_reset_next = comp_out;
                end
            end
            RESET_2:
                if (length == RESET_COUNTS - 11'd1) begin
                    state_next  = READ_SIG;
                    length_next = '0;
                    if (read_counts == '0) begin
                        state_next   = DONE;
                        clipped_next = clip_reset;
                    end
                end
            READ_SIG: begin
                if (comp_out && length >= PRE_RUN)
                    count_next = count + 12'd1;
                if (length == PRE_RUN + read_counts - 11'd1) begin
                    state_next   = DONE;
                    length_next  = '0;
                    clipped_next = clip_reset | comp_out;
                end
            end
            DONE: begin
                state_next  = IDLE;
                length_next = '0;
                if (start) begin
                    state_next = RESET_1;
                    count_next = '0;
                end
            end
            default: begin
                state_next  = INIT;
                length_next = '0;
            end
        endcase

        // integrator reset: 8 counts short, 8 counts hold
        // Between rows the ramp runs on, as it does at the end of a read, so a row's reset
        // always meets a ramp left low, and the short step must erase it.
        short_next = 1'b0;
        hold_next  = 1'b0;
        run_next   = 1'b0;
        case (state_next)
            RESET_1, RESET_2:
                if (length_next >= 11'd8) hold_next = 1'b1;
                else short_next = 1'b1;
            READ_RST, READ_SIG:
                run_next = 1'b1;
            default:
                run_next = 1'b1;
        endcase
    end

    always_ff @(posedge ph_cmp or negedge reset_n)
        if (!reset_n) begin
            state      <= INIT;
            length     <= '0;
            count      <= '0;
            clip_reset <= 1'b0;
            clipped    <= 1'b0;
            code_valid <= 1'b0;
            ramp_short <= 1'b0;
            ramp_hold  <= 1'b0;
            ramp_run   <= 1'b1;
        end else begin
            state      <= state_next;
            length     <= length_next;
            count      <= count_next;
            clip_reset <= clip_reset_next;
            clipped    <= clipped_next;
            code_valid <= (state_next == DONE);
            ramp_short <= short_next;
            ramp_hold  <= hold_next;
            ramp_run   <= run_next;
        end

    // The code is the counter itself. It holds from code_valid until the next row starts.
    assign code = count;

    // SC low-pass and reference enables
    always_ff @(posedge ph_cmp or negedge reset_n)
        if (!reset_n) begin
            divider   <= '0;
            sample_en <= 1'b0;
            ref_en    <= 1'b0;
        end else begin
            divider   <= divider + 4'd1;
            sample_en <= (divider == 4'd14);
            ref_en    <= (divider[2:0] == 3'd6);
        end

    // The hold reset outlasts rst_n until the compare phase of the first sample's count, so that the
    // hold capacitors take vsc after the bias has come up even where rst_n rises at the end of the
    // supply ramp.
    logic hold_wait;

    always_ff @(posedge ph_cmp or negedge reset_n)
        if (!reset_n)
            hold_wait <= 1'b1;
        else if (divider == 4'd14)
            hold_wait <= 1'b0;

    assign hold_reset = ~rst_n | hold_wait;

    // The share enable is taken at the start of the reset phase, so it changes while ph_cmp is low.
    always_ff @(posedge ph_rst or negedge reset_n)
        if (!reset_n)
            share_en <= 1'b0;
        else
            share_en <= sample_en;

    assign sc_sample  = sample_en & ph_off;
    assign sc_share   = share_en & ph_cmp;
    assign ref_charge = ref_en & ph_rst;

endmodule
