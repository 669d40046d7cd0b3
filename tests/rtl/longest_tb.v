// Every duration at the longest the counter takes

`timescale 1ns/1ps

module longest_tb;

    localparam integer PERIOD = 1000;
    localparam integer LONGEST = 65536;
    localparam [5:0] AMPLITUDE = 6'd50;

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg start = 1'b0;
    reg [5:0] amplitude = 6'd0;
    wire [5:0] code;
    wire top_e1, top_e2, bot_e1, bot_e2, busy;

    integer failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    sequencer #(
        .CATHODIC(LONGEST), .INTERPHASE(LONGEST), .ANODIC(LONGEST), .SHORTING(LONGEST),
        .RESET_SHORTING(LONGEST), .GAP(LONGEST)
    ) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .amplitude(amplitude), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_monitor monitor (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_checker #(
        .CATHODIC(LONGEST), .INTERPHASE(LONGEST), .ANODIC(LONGEST), .SHORTING(LONGEST),
        .RESET_SHORTING(LONGEST), .GAP(LONGEST), .NAME("timing")
    ) timing (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    task expect_equal;
        input [8*32:1] what;
        input integer value;
        input integer expected;
        begin
            if (value == expected)
                $display("  %0s: %0d", what, value);
            else begin
                $display("  %0s: %0d, expected %0d", what, value, expected);
                failures = failures + 1;
            end
        end
    endtask

    // Stop a bench that hangs
    initial begin
        #(12 * LONGEST * PERIOD);
        $display("FAIL: longest_tb timed out");
        $fatal(1);
    end

    initial begin
        $timeformat(-6, 3, " us", 0);
        $display("longest_tb: every duration at %0d clock periods, which must not wrap", LONGEST);

        // Reset, wait for idle and run one pulse
        #(0.1 * PERIOD) rst_n = 1'b0;
        #(2.2 * PERIOD) rst_n = 1'b1;
        wait (busy === 1'b0);
        @(negedge clk);
        amplitude = AMPLITUDE;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (busy === 1'b0);
        repeat (5) @(posedge clk);

        // Compare each duration counted by the timing checker
        $display("durations counted in clock periods by the timing checker:");
        expect_equal("recoveries", timing.recoveries, 1);
        expect_equal("reset shorting", timing.reset_shorting_periods, LONGEST);
        expect_equal("pulses", timing.pulses, 1);
        expect_equal("cathodic", timing.cathodic_periods, LONGEST);
        expect_equal("interphase", timing.interphase_periods, LONGEST);
        expect_equal("anodic", timing.anodic_periods, LONGEST);
        expect_equal("gap before shorting", timing.shorting_gap_periods, LONGEST);
        expect_equal("shorting", timing.shorting_periods, LONGEST);
        expect_equal("gap before idle", timing.idle_gap_periods, LONGEST);

        // Close with the monitor and the timing checker
        monitor.report;
        timing.report;
        failures = failures + monitor.errors + timing.errors;
        if (failures == 0) begin
            $display("PASS: longest_tb");
            $finish;
        end
        $display("FAIL: longest_tb, %0d errors", failures);
        $fatal(1);
    end

endmodule
