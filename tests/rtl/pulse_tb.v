// One pulse at the default durations

`timescale 1ns/1ps

module pulse_tb;

    localparam integer PERIOD = 1000;
    localparam [5:0] AMPLITUDE = 6'd42;

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg start = 1'b0;
    reg [5:0] amplitude = 6'd0;
    wire [5:0] code;
    wire top_e1, top_e2, bot_e1, bot_e2, busy;

    integer failures = 0;
    integer periods;
    realtime accepted, busy_rose, busy_fell;
    realtime cathodic_rose, bot_e1_fell, top_e2_fell, top_e1_rose, bot_e2_rose, anodic_fell;
    realtime shorting_rose, shorting_fell;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .amplitude(amplitude), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_monitor monitor (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_checker #(.NAME("timing")) timing (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    task expect_equal;
        input [8*48:1] what;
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

    task expect_time;
        input [8*64:1] what;
        input real value;
        input real expected;
        begin
            if (value == expected)
                $display("  %0s: %.3f us", what, value / 1000.0);
            else begin
                $display("  %0s: %.3f us, expected %.3f us", what, value / 1000.0, expected / 1000.0);
                failures = failures + 1;
            end
        end
    endtask

    // Stop a bench that hangs
    initial begin
        #(10000 * PERIOD);
        $display("FAIL: pulse_tb timed out");
        $fatal(1);
    end

    initial begin
        $timeformat(-6, 3, " us", 0);
        $display("pulse_tb: one pulse at the default durations, 1 MHz clock");

        // Reset after time zero, so that its falling edge is an event, and wait for idle
        #(0.1 * PERIOD) rst_n = 1'b0;
        #(2.2 * PERIOD) rst_n = 1'b1;
        periods = 0;
        while (busy !== 1'b0 && periods < 6000) begin
            @(posedge clk);
            periods = periods + 1;
        end
        repeat (5) @(posedge clk);
        $display("idle after the reset at %t", $time);

        // Request one pulse, sampled at a single rising edge
        @(negedge clk);
        amplitude = AMPLITUDE;
        start = 1'b1;
        @(posedge clk);
        accepted = $realtime;
        @(negedge clk);
        start = 1'b0;
        $display("start accepted at %t with amplitude %0d", accepted, AMPLITUDE);

        // Time the enable edges
        if (bot_e1 !== 1'b1 || top_e2 !== 1'b1 || busy !== 1'b1) begin
            $display("  the cathodic enables and busy did not rise on the edge that accepted start");
            failures = failures + 1;
        end
        cathodic_rose = accepted;
        busy_rose = accepted;
        fork
            @(negedge bot_e1) bot_e1_fell = $realtime;
            @(negedge top_e2) top_e2_fell = $realtime;
        join
        fork
            @(posedge top_e1) top_e1_rose = $realtime;
            @(posedge bot_e2) bot_e2_rose = $realtime;
        join
        @(negedge bot_e2) anodic_fell = $realtime;
        wait (top_e1 === 1'b1 && top_e2 === 1'b1);
        shorting_rose = $realtime;
        wait (top_e1 === 1'b0 && top_e2 === 1'b0);
        shorting_fell = $realtime;
        wait (busy === 1'b0);
        busy_fell = $realtime;

        // Let it stay idle
        repeat (20) @(posedge clk);

        // Compare the durations counted in clock periods
        $display("durations counted in clock periods by the timing checker:");
        expect_equal("pulses", timing.pulses, 1);
        expect_equal("cathodic", timing.cathodic_periods, 160);
        expect_equal("interphase", timing.interphase_periods, 100);
        expect_equal("anodic", timing.anodic_periods, 160);
        expect_equal("gap before shorting", timing.shorting_gap_periods, 1);
        expect_equal("shorting", timing.shorting_periods, 1000);
        expect_equal("gap before idle", timing.idle_gap_periods, 1);
        expect_equal("code in the cathodic phase", timing.cathodic_code, AMPLITUDE);
        expect_equal("code in the anodic phase", timing.anodic_code, AMPLITUDE);

        // Compare the times between the enable edges
        $display("times between the enable edges:");
        expect_time("bot_e1 falling to top_e2 falling", top_e2_fell - bot_e1_fell, 0.0);
        expect_time("top_e1 rising to bot_e2 rising", bot_e2_rose - top_e1_rose, 0.0);
        expect_time("cathodic enables high", bot_e1_fell - cathodic_rose, 160000.0);
        expect_time("cathodic enables falling to anodic enables rising", top_e1_rose - bot_e1_fell, 100000.0);
        expect_time("anodic enables high", anodic_fell - top_e1_rose, 160000.0);
        expect_time("anodic enables falling to shorting", shorting_rose - anodic_fell, 1000.0);
        expect_time("shorting", shorting_fell - shorting_rose, 1000000.0);
        expect_time("shorting end to busy falling", busy_fell - shorting_fell, 1000.0);
        expect_time("busy high", busy_fell - busy_rose, 1422000.0);

        // Close with the monitor and the timing checker
        monitor.report;
        timing.report;
        if (monitor.seen_cathodic == 0 || monitor.seen_anodic == 0 || monitor.seen_shorting == 0 || monitor.seen_none == 0) begin
            $display("the monitor did not see all four enable patterns");
            failures = failures + 1;
        end
        failures = failures + monitor.errors + timing.errors;
        if (failures == 0) begin
            $display("PASS: pulse_tb");
            $finish;
        end
        $display("FAIL: pulse_tb, %0d errors", failures);
        $fatal(1);
    end

endmodule
