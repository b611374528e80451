// ============================================================================
// sequencer_tb.sv  Self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    parameter int COUNT_LENGTH = 1024;
    parameter int LINE_LENGTH  = 1235;

    localparam realtime PERIOD      = 40.0;
    localparam int      GAIN_BREAK  = 2;
    localparam int      GAIN_MAKE   = 3;
    localparam int      GAIN_LEAD   = 25;
    localparam int      RST_A_END   = 55;
    localparam int      RC2_END     = 95;
    localparam int      COUNT_BEGIN = 205;
    localparam int      COUNT_END   = COUNT_BEGIN + COUNT_LENGTH;
    localparam int      RAMP_BEGIN  = COUNT_BEGIN - 1;
    localparam int      RAMP_END    = RAMP_BEGIN + COUNT_LENGTH;

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       comp  = 1'b0;
    logic [9:0] window = '0;
    logic [1:0] gain   = 2'b11;

    logic       rst_a, sample, rc1, rc2, ramp_rst, ramp_en, pix_rst, tx, valid;
    logic [2:0] gain_on, gain_off;
    logic [9:0] code;
    logic [1:0] code_gain;

    sequencer #(.COUNT_LENGTH(COUNT_LENGTH), .LINE_LENGTH(LINE_LENGTH)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int      failures        = 0;
    int      unknown_outputs = 0;
    int      checks          = 0;
    realtime line_start;
    bit      watch           = 1'b0;

    // Result of the line before, shown until this line's transfer
    string      held_name        = "reset value";
    int         held_expected    = 0;
    int         held_alternative = -1;
    logic       held_flag        = 1'b0;
    logic [9:0] held_code        = '0;
    logic       held_valid       = 1'b0;
    logic [1:0] held_gain        = 2'b11;

    // Gain codes in line order, two bits each from the top. Every line
    // differs from the one before, the first one from reset included.
    localparam logic [15:0] GAIN_ORDER = 16'b00_11_01_10_00_10_01_11;

    int         lines        = 0;
    logic [1:0] line_gain    = 2'b11;
    logic [1:0] earlier_gain = 2'b11;

    // ------------------------------------------------------------------------
    // Unknown watch
    // ------------------------------------------------------------------------

    wire [26:0] outputs = {rst_a, sample, rc1, rc2, ramp_rst, ramp_en, pix_rst, tx,
                           gain_on, gain_off, code, code_gain, valid};

    // Checked 1 ps after each change, once the time step has settled.
    always @(outputs or watch) begin
        #0.001;
        if (watch && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("%0t unknown output %b", $realtime, outputs);
        end
    end

    // ------------------------------------------------------------------------
    // Output hold watch
    // ------------------------------------------------------------------------

    // code, code_gain and valid may move only under reset or on the clock
    // edge that ends cycle COUNT_END, which is the transfer.
    always @(code or code_gain or valid) begin
        realtime transfer;
        transfer = line_start + (COUNT_END + 1) * PERIOD;
        if (watch && rst_n === 1'b1 && (line_start == 0 || $realtime - transfer > 0.0005
                                        || transfer - $realtime > 0.0005))
            fail($sformatf("code %b code_gain %b valid %b changed outside the transfer",
                           code, code_gain, valid));
    end

    // ------------------------------------------------------------------------
    // Gain line watch
    // ------------------------------------------------------------------------

    // A plate is never on the column and on vss at once. Out of reset the
    // lines move only while rst_a is high, at least GAIN_LEAD cycles before
    // it falls.
    always @(gain_on or gain_off) begin
        realtime latest;
        #0.001;
        latest = line_start + (RST_A_END - GAIN_LEAD) * PERIOD + 0.001;
        if (watch) begin
            checks++;
            if ((gain_on & gain_off) !== 3'b000)
                fail($sformatf("gain_on %b gain_off %b overlap", gain_on, gain_off));
            if (rst_n === 1'b1 && (line_start == 0 || rst_a !== 1'b1 || $realtime > latest))
                fail($sformatf("gain_on %b gain_off %b moved outside the amplifier reset",
                               gain_on, gain_off));
        end
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic int gray_to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return int'(binary);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t %s", $realtime, what);
    endtask

    function automatic logic [2:0] thermometer(input logic [1:0] gain_code);
        return {&gain_code, gain_code[1], |gain_code};
    endfunction

    function automatic int gain_factor(input logic [1:0] gain_code);
        return 1 << gain_code;
    endfunction

    task automatic at_cycle(input real cycle);
        realtime target = line_start + cycle * PERIOD;
        if (target > $realtime)
            #(target - $realtime);
    endtask

    function automatic logic [1:0] next_gain();
        return GAIN_ORDER[15 - 2 * (lines % 8) -: 2];
    endfunction

    // The gain taken at a line start becomes the gain of the line running.
    task automatic take_gain();
        earlier_gain = line_gain;
        line_gain    = gain;
        lines++;
    endtask

    // Line start is the rising edge that samples start.
    task automatic begin_line(input logic [9:0] first_code, input bit keep_start = 1'b0);
        @(negedge clk);
        window = first_code;
        gain   = next_gain();
        start  = 1'b1;
        @(posedge clk);
        line_start = $realtime;
        take_gain();

        // gain moves right after the line start, so only the held copy of
        // it can pass.
        #1;
        gain = ~gain;
        if (!keep_start)
            start = 1'b0;
    endtask

    task automatic expect_idle(input string where);
        checks++;
        if ({pix_rst, rst_a, rc1, rc2, sample, ramp_rst, ramp_en, tx} !== 8'b1111_1100)
            fail($sformatf("%s: controls %b, expected idle", where,
                           {pix_rst, rst_a, rc1, rc2, sample, ramp_rst, ramp_en, tx}));
        expect_gain_lines(where, thermometer(line_gain), ~thermometer(line_gain));
    endtask

    task automatic expect_gain_lines(input string where, input logic [2:0] on, input logic [2:0] off);
        checks++;
        if (gain_on !== on || gain_off !== off)
            fail($sformatf("%s: gain_on %b gain_off %b, expected %b %b", where, gain_on, gain_off, on, off));
    endtask

    // Every control is compared mid-cycle against its cycle window, so an
    // edge one cycle early or late fails.
    task automatic check_line_timing(input string name);
        logic [7:0] expected;
        logic [7:0] seen;
        logic [2:0] earlier_on;
        logic [2:0] line_on;
        earlier_on = thermometer(earlier_gain);
        line_on    = thermometer(line_gain);
        for (int c = 0; c < LINE_LENGTH; c++) begin
            at_cycle(c + 0.5);
            expected = {c < 50, c < RST_A_END, c < 85, c < RC2_END, c < 200, c < 202,
                        c >= RAMP_BEGIN && c < RAMP_END, c >= 100 && c < 112};
            seen = {pix_rst, rst_a, rc1, rc2, sample, ramp_rst, ramp_en, tx};
            checks++;
            if (seen !== expected)
                fail($sformatf("%s cycle %0d: pix_rst rst_a rc1 rc2 sample ramp_rst ramp_en tx = %b, expected %b",
                               name, c, seen, expected));
            if (c < GAIN_BREAK)
                expect_gain_lines($sformatf("%s cycle %0d", name, c), earlier_on, ~earlier_on);
            else if (c < GAIN_MAKE)
                expect_gain_lines($sformatf("%s cycle %0d", name, c), earlier_on & line_on,
                                  ~earlier_on & ~line_on);
            else
                expect_gain_lines($sformatf("%s cycle %0d", name, c), line_on, ~line_on);
            if (c <= COUNT_END && (code !== held_code || code_gain !== held_gain
                                   || valid !== held_valid))
                fail($sformatf("%s cycle %0d: code %b code_gain %b valid %b, expected %s held (code %b code_gain %b valid %b)",
                               name, c, code, code_gain, valid, held_name, held_code, held_gain, held_valid));
            if (c == LINE_LENGTH / 2)
                expect_result($sformatf("%s, read in the middle of %s", held_name, name),
                              held_expected, held_flag, held_gain, held_alternative);
        end
    endtask

    task automatic expect_result(input string name, input int expected, input logic expected_valid,
                                 input logic [1:0] expected_gain, input int alternative = -1);
        int read;
        checks++;
        read = gray_to_binary(code);
        if (!(read == expected || read == alternative) || valid !== expected_valid
                || code_gain !== expected_gain)
            fail($sformatf("%s: code %0d gain %0d valid %b, expected %0d%s gain %0d valid %b", name, read,
                           gain_factor(code_gain), valid, expected,
                           alternative >= 0 ? $sformatf(" or %0d", alternative) : "",
                           gain_factor(expected_gain), expected_valid));
        else
            $display("pass %s: code %0d gain %0d valid %b", name, read, gain_factor(code_gain), valid);
    endtask

    // The result at the end of a line becomes the value held through the next.
    task automatic end_line(input string name, input int expected, input logic expected_valid,
                            input int alternative = -1);
        expect_result(name, expected, expected_valid, line_gain, alternative);
        held_name        = name;
        held_expected    = expected;
        held_alternative = alternative;
        held_flag        = expected_valid;
        held_code        = code;
        held_valid       = valid;
        held_gain        = line_gain;
    endtask

    task automatic forget_line();
        held_name        = "reset value";
        held_expected    = 0;
        held_alternative = -1;
        held_flag        = 1'b0;
        held_code        = '0;
        held_valid       = 1'b0;
        held_gain        = 2'b11;
    endtask

    task automatic expect_not_armed(input string name);
        checks++;
        if (dut.tripped !== 1'b0 || dut.armed !== 1'b0)
            fail($sformatf("%s: latch armed or tripped before the count", name));
    endtask

    // A dark line from window W: comp settles asserted after rc2, the
    // pedestal step releases it, and it asserts again at the given cycle.
    task automatic dark_line(input string name, input logic [9:0] first_code, input real trip_cycle,
                             input int expected, input int alternative = -1);
        begin_line(first_code);
        fork
            check_line_timing(name);
            begin
                comp = 1'b0;
                at_cycle(RC2_END + 0.5);
                comp = 1'b1;
                at_cycle(202.6);
                comp = 1'b0;
                at_cycle(204.9);
                expect_not_armed(name);
                at_cycle(trip_cycle);
                comp = 1'b1;
                at_cycle(trip_cycle + 0.3);
                comp = 1'b0;
            end
        join
        end_line(name, expected, 1'b1, alternative);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        realtime edge_time;

        #0.001 rst_n = 1'b0;
        #0.001 watch = 1'b1;
        #100;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        expect_idle("idle after reset");

        // Dark line and code edges
        dark_line("dark line", 10'd0, 213.5, 8);
        dark_line("trip just after code edge", 10'd0, 213.1, 8);
        dark_line("trip just before code edge", 10'd0, 212.9, 7);
        dark_line("trip 1 ps after code edge", 10'd0, 213.0 + 0.001 / PERIOD, 8);
        dark_line("trip 1 ps before code edge", 10'd0, 213.0 - 0.001 / PERIOD, 7);
        dark_line("trip on code edge", 10'd0, 213.0, 7, 8);
        dark_line("trip mid count", 10'd0, COUNT_BEGIN + COUNT_LENGTH / 2 + 0.5, COUNT_LENGTH / 2);
        dark_line("window 520", 10'd520, 333.5, 648);

        // Toggling comparator before the count
        begin_line(10'd0);
        fork
            check_line_timing("toggling");
            begin
                at_cycle(RC2_END + 0.2);
                for (real c = RC2_END + 0.2; c < 202.0; c += 3.7) begin
                    at_cycle(c);
                    comp = ~comp;
                    checks++;
                    if (dut.tripped !== 1'b0)
                        fail("toggling: captured before the count");
                end
                at_cycle(202.0);
                comp = 1'b1;
                at_cycle(202.6);
                comp = 1'b0;
                at_cycle(204.9);
                expect_not_armed("toggling");
                at_cycle(300.5);
                comp = 1'b1;
            end
        join
        end_line("toggling", 95, 1'b1);
        comp = 1'b0;

        // Comparator never released
        begin_line(10'd0);
        fork
            check_line_timing("no release");
            begin
                at_cycle(RC2_END + 0.5);
                comp = 1'b1;
            end
        join
        end_line("no release", 0, 1'b1);
        comp = 1'b0;

        // Released just after the step and asserted before the count starts
        begin_line(10'd0);
        fork
            check_line_timing("trip before count");
            begin
                at_cycle(RC2_END + 0.5);
                comp = 1'b1;
                at_cycle(202.6);
                comp = 1'b0;
                at_cycle(204.2);
                comp = 1'b1;
            end
        join
        end_line("trip before count", 0, 1'b1);
        comp = 1'b0;

        // Released and never tripped
        begin_line(10'd0);
        fork
            check_line_timing("never trips");
            begin
                at_cycle(RC2_END + 0.5);
                comp = 1'b1;
                at_cycle(202.6);
                comp = 1'b0;
            end
        join
        end_line("never trips", 1023, 1'b0);
        checks++;
        if (code !== 10'b10_0000_0000)
            fail($sformatf("never trips: raw code %b, expected the Gray image of 1023", code));

        // Count saturates at full scale
        begin_line(10'd960);
        fork
            check_line_timing("saturated count");
            begin
                at_cycle(202.6);
                comp = 1'b0;
                at_cycle(COUNT_BEGIN + 100.5);
                comp = 1'b1;
            end
        join
        end_line("saturated count", 1023, 1'b1);
        comp = 1'b0;

        // Back-to-back lines with start held
        @(negedge clk);
        begin_line(10'd0, 1'b1);
        fork
            check_line_timing("back-to-back first");
            begin
                at_cycle(RC2_END + 0.5);
                comp = 1'b1;
                at_cycle(202.6);
                comp = 1'b0;
                at_cycle(213.5);
                comp = 1'b1;
                at_cycle(LINE_LENGTH - 2);
                window = 10'd520;
                gain   = next_gain();
            end
        join
        end_line("back-to-back first", 8, 1'b1);
        line_start = line_start + LINE_LENGTH * PERIOD;
        take_gain();
        fork
            check_line_timing("back-to-back second");
            begin
                at_cycle(1.0);
                start = 1'b0;
                comp  = 1'b0;
                at_cycle(RC2_END + 0.5);
                comp = 1'b1;
                at_cycle(202.6);
                comp = 1'b0;
                at_cycle(333.5);
                comp = 1'b1;
            end
        join
        end_line("back-to-back second", 648, 1'b1);
        at_cycle(LINE_LENGTH + 2.5);
        expect_idle("idle after back-to-back");
        expect_result("result held in idle", 648, 1'b1, held_gain);
        comp = 1'b0;

        // Reset in mid-line, during the count after a trip
        begin_line(10'd0);
        at_cycle(RC2_END + 0.5);
        comp = 1'b1;
        at_cycle(202.6);
        comp = 1'b0;
        at_cycle(213.5);
        comp = 1'b1;
        at_cycle(250.3);
        rst_n = 1'b0;
        #0.1;
        expect_idle("reset in mid-line");
        checks++;
        if (code !== '0 || valid !== 1'b0 || code_gain !== 2'b11)
            fail($sformatf("reset in mid-line: code %b code_gain %b valid %b not cleared",
                           code, code_gain, valid));
        expect_gain_lines("reset in mid-line", 3'b111, 3'b000);
        forget_line();
        line_gain = 2'b11;
        at_cycle(253.3);
        rst_n = 1'b1;
        comp  = 1'b0;
        repeat (10) @(posedge clk);
        #1;
        expect_idle("idle after mid-line reset");
        dark_line("dark line after reset", 10'd0, 213.5, 8);

        #100;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
