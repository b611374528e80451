// ============================================================================
// sequencer.sv  Column line timing, Gray counter and latch
// ============================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int COUNT_LENGTH = 1024,
    parameter int LINE_LENGTH  = 1235
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] window,
    input  logic [1:0] gain,
    input  logic       comp,
    output logic       rst_a,
    output logic       sample,
    output logic       rc1,
    output logic       rc2,
    output logic       ramp_rst,
    output logic       ramp_en,
    output logic       pix_rst,
    output logic       tx,
    output logic [2:0] gain_on,
    output logic [2:0] gain_off,
    output logic [9:0] code,
    output logic [1:0] code_gain,
    output logic       valid
);

    // ------------------------------------------------------------------------
    // Line events, in cycles from the line start
    // ------------------------------------------------------------------------

    localparam int GAIN_BREAK   = 2;
    localparam int GAIN_MAKE    = 3;
    localparam int PIX_RST_END  = 50;
    // rst_a ends 5 cycles after pix_rst, which leaves the amplifier 30 cycles
    // to settle out of reset before rc1. At 60 its tail at slow and -20 C
    // still moved hold by up to 2.6 mV after rc1, and 2 of 90 mismatch
    // samples never released.
    localparam int RST_A_END    = 55;
    localparam int RC1_END      = 85;
    localparam int RC2_END      = 95;
    localparam int TX_BEGIN     = 100;
    localparam int TX_END       = 112;
    localparam int SAMPLE_END   = 200;
    localparam int RAMP_RST_END = 202;
    localparam int COUNT_BEGIN  = 205;
    localparam int COUNT_END    = COUNT_BEGIN + COUNT_LENGTH;

    // The ramp leads the count by one cycle, which takes up the comparator's
    // delay of about one code, so the dark line still reads near 8.
    localparam int RAMP_BEGIN   = COUNT_BEGIN - 1;
    localparam int RAMP_END     = RAMP_BEGIN + COUNT_LENGTH;

    localparam int CYCLE_BITS   = $clog2(LINE_LENGTH + 1);

    function automatic logic [9:0] to_gray(input logic [9:0] value);
        return value ^ (value >> 1);
    endfunction

    // ------------------------------------------------------------------------
    // Cycle counter
    // ------------------------------------------------------------------------

    logic                  active;
    logic [CYCLE_BITS-1:0] cycle;
    logic                  next_active;
    logic [CYCLE_BITS-1:0] next_cycle;
    logic                  begin_line;

    assign begin_line = start && (!active || cycle == CYCLE_BITS'(LINE_LENGTH - 1));

    always_comb begin
        next_active = active;
        next_cycle  = cycle;
        if (begin_line) begin
            next_active = 1'b1;
            next_cycle  = '0;
        end else if (active) begin
            if (cycle == CYCLE_BITS'(LINE_LENGTH - 1))
                next_active = 1'b0;
            else
                next_cycle = cycle + 1'b1;
        end
    end

    function automatic logic in_span(input logic [CYCLE_BITS-1:0] at, input int first, input int last);
        return int'(at) >= first && int'(at) < last;
    endfunction

    // ------------------------------------------------------------------------
    // Control outputs
    // ------------------------------------------------------------------------

    // Idle holds every stage in reset, the same levels as cycle 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active   <= 1'b0;
            cycle    <= '0;
            pix_rst  <= 1'b1;
            rst_a    <= 1'b1;
            rc1      <= 1'b1;
            rc2      <= 1'b1;
            sample   <= 1'b1;
            ramp_rst <= 1'b1;
            ramp_en  <= 1'b0;
            tx       <= 1'b0;
        end else begin
            active   <= next_active;
            cycle    <= next_cycle;
            pix_rst  <= !next_active || in_span(next_cycle, 0, PIX_RST_END);
            rst_a    <= !next_active || in_span(next_cycle, 0, RST_A_END);
            rc1      <= !next_active || in_span(next_cycle, 0, RC1_END);
            rc2      <= !next_active || in_span(next_cycle, 0, RC2_END);
            sample   <= !next_active || in_span(next_cycle, 0, SAMPLE_END);
            ramp_rst <= !next_active || in_span(next_cycle, 0, RAMP_RST_END);
            ramp_en  <= next_active && in_span(next_cycle, RAMP_BEGIN, RAMP_END);
            tx       <= next_active && in_span(next_cycle, TX_BEGIN, TX_END);
        end
    end

    // ------------------------------------------------------------------------
    // Gain switches
    // ------------------------------------------------------------------------

    logic [1:0] gain_held;
    logic [2:0] gain_target;

    // Units 2, 3-4 and 5-8 join the column from gains 2, 4 and 8.
    assign gain_target = {&gain_held, gain_held[1], |gain_held};

    // The groups move only while rst_a holds the amplifier in reset. A group
    // that changes is open on both sides through cycle 2 and takes its new
    // side at cycle 3, so a plate never joins the column to vss.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_held <= 2'b11;
            gain_on   <= 3'b111;
            gain_off  <= 3'b000;
        end else begin
            if (begin_line)
                gain_held <= gain;
            if (next_active && int'(next_cycle) == GAIN_BREAK) begin
                gain_on  <= gain_on & gain_target;
                gain_off <= gain_off & ~gain_target;
            end else if (next_active && int'(next_cycle) == GAIN_MAKE) begin
                gain_on  <= gain_target;
                gain_off <= ~gain_target;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Gray counter
    // ------------------------------------------------------------------------

    logic [9:0] window_held;
    logic [9:0] count;
    logic [9:0] gray;
    logic [9:0] count_step;

    assign count_step = (count == 10'd1023) ? count : count + 1'b1;

    // gray is a register of its own, never a decode of count, so it changes
    // exactly one bit per code and carries no decoding glitch into the latch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_held <= '0;
            count       <= '0;
            gray        <= '0;
        end else begin
            if (begin_line)
                window_held <= window;
            if (next_active && int'(next_cycle) == COUNT_BEGIN) begin
                count <= window_held;
                gray  <= to_gray(window_held);
            end else if (next_active && in_span(next_cycle, COUNT_BEGIN + 1, COUNT_END)) begin
                count <= count_step;
                gray  <= to_gray(count_step);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Capture window and line result
    // ------------------------------------------------------------------------

    logic       comp_meta;
    logic       comp_seen;
    logic       hold_clear;
    logic       armed;
    logic       result_valid;
    logic [9:0] result_code;

    // The latch stays cleared until the count starts at cycle 205, so comp
    // is ignored across the pedestal step at cycle 202.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_meta    <= 1'b1;
            comp_seen    <= 1'b1;
            hold_clear   <= 1'b1;
            armed        <= 1'b0;
            result_valid <= 1'b0;
            result_code  <= '0;
        end else begin
            comp_meta <= comp;
            comp_seen <= comp_meta;

            if (next_active) begin
                hold_clear <= in_span(next_cycle, 0, COUNT_BEGIN);
                armed      <= in_span(next_cycle, COUNT_BEGIN, COUNT_END);
            end

            // A line with no trip is judged by comp at the end of the count.
            // Still asserted means it was never released (below black, reads
            // 0, valid). Released but never tripped reads full scale with
            // valid low.
            if (begin_line) begin
                result_valid <= 1'b0;
                result_code  <= '0;
            end else if (next_active && int'(next_cycle) == COUNT_END) begin
                result_valid <= comp_seen;
                result_code  <= comp_seen ? '0 : to_gray(10'd1023);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Column latch
    // ------------------------------------------------------------------------

    // comp clocks the latch directly, so the count is taken without waiting
    // for clk. An asserting edge proves that comp was released just before
    // it, so a comparator left asserted across the count start cannot
    // capture. gray moves one bit per code, so an edge that lands while it
    // changes leaves that bit at its old or new value and the code read is
    // off by at most one. armed moves on clk only at the ends of the count,
    // where a trip is out of the window anyway.
    logic       tripped;
    logic [9:0] captured;

    always_ff @(posedge comp or posedge hold_clear) begin
        if (hold_clear) begin
            tripped  <= 1'b0;
            captured <= '0;
        end else if (armed && !tripped) begin
            tripped  <= 1'b1;
            captured <= gray;
        end
    end

    // ------------------------------------------------------------------------
    // Transfer register
    // ------------------------------------------------------------------------

    // tripped and captured are set by comp, yet they are copied on clk with
    // no synchroniser. The latch is disarmed one whole cycle before the copy
    // and is cleared only when the next line starts, so both are stable at
    // the copying edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= '0;
            code_gain <= 2'b11;
            valid     <= 1'b0;
        end else if (active && int'(cycle) == COUNT_END) begin
            code      <= tripped ? captured : result_code;
            code_gain <= gain_held;
            valid     <= tripped || result_valid;
        end
    end

endmodule
