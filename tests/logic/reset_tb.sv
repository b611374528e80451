// ============================================================================
// reset_tb.sv  Reset test of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD = 40.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       comp;
    logic [9:0] window;
    logic [1:0] gain;
    bit         clock_on = 1'b0;

    logic       rst_a, sample, rc1, rc2, ramp_rst, ramp_en, pix_rst, tx, valid;
    logic [2:0] gain_on, gain_off;
    logic [9:0] code;
    logic [1:0] code_gain;

    sequencer dut (.*);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    int failures        = 0;
    int unknown_outputs = 0;
    bit watch           = 1'b0;

    wire [26:0] outputs = {rst_a, sample, rc1, rc2, ramp_rst, ramp_en, pix_rst, tx,
                           gain_on, gain_off, code, code_gain, valid};

    always @(outputs or watch) begin
        #0.001;
        if (watch && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("%0t unknown output %b", $realtime, outputs);
        end
    end

    task automatic expect_cleared(input string where);
        if (outputs !== {8'b1111_1010, 3'b111, 3'b000, 10'd0, 2'b11, 1'b0}) begin
            failures++;
            $display("FAIL %0t %s: outputs %b", $realtime, where, outputs);
        end
    endtask

    initial begin
        // Reset with no clock and every input unknown
        #5 rst_n = 1'b0;
        #0.001 watch = 1'b1;
        #10 expect_cleared("reset without clock");

        // Clock and unknown inputs while reset is held
        clock_on = 1'b1;
        repeat (5) @(posedge clk);
        #1 expect_cleared("reset with clock, inputs unknown");

        // Inputs settle, reset releases between edges
        start  = 1'b0;
        comp   = 1'b0;
        window = '0;
        gain   = 2'b00;
        @(negedge clk);
        #7 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 expect_cleared("idle after release");

        // A line, then reset during the count with comp toggling
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (230) begin
            @(negedge clk);
            comp = ~comp;
        end
        #3 rst_n = 1'b0;
        #1 expect_cleared("reset during the count");
        repeat (3) begin
            #13 comp = ~comp;
        end
        @(negedge clk);
        rst_n = 1'b1;
        comp  = 1'b0;
        repeat (5) @(posedge clk);
        #1 expect_cleared("idle after second release");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
