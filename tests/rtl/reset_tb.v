// Reset in every state

`timescale 1ns/1ps

module reset_tb #(
    parameter integer RESET_SHORTING = 5000
);

    localparam integer PERIOD = 1000;

    // Default durations, and the rising edge after the release on which shorting starts
    localparam integer CATHODIC = 160;
    localparam integer INTERPHASE = 100;
    localparam integer ANODIC = 160;
    localparam integer SHORTING = 1000;
    localparam integer GAP = 1;
    localparam integer SYNC_STAGES = 2;
    localparam integer SHORTING_EDGE = SYNC_STAGES + GAP;
    localparam integer TIMEOUT = 40 * (RESET_SHORTING + 2 * SHORTING);

    // Amplitude of the start pulses that the reset window must ignore
    localparam [5:0] IGNORED_AMPLITUDE = 6'd21;

    // First period of each state, counted from the edge that accepts start
    localparam integer INTERPHASE_START = CATHODIC;
    localparam integer ANODIC_START = INTERPHASE_START + INTERPHASE;
    localparam integer SHORTING_GAP_START = ANODIC_START + ANODIC;
    localparam integer SHORTING_START = SHORTING_GAP_START + GAP;
    localparam integer IDLE_GAP_START = SHORTING_START + SHORTING;

    // Output patterns as {busy, top_e1, top_e2, bot_e1, bot_e2}
    localparam [4:0] IDLE_OUTPUTS = 5'b00000;
    localparam [4:0] OPEN_OUTPUTS = 5'b10000;
    localparam [4:0] CATHODIC_OUTPUTS = 5'b10110;
    localparam [4:0] ANODIC_OUTPUTS = 5'b11001;
    localparam [4:0] SHORTING_OUTPUTS = 5'b11100;

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg start = 1'b0;
    reg [5:0] amplitude = 6'd0;
    wire [5:0] code;
    wire top_e1, top_e2, bot_e1, bot_e2, busy;

    integer failures = 0;
    integer cases = 0;
    integer recovered = 0;
    integer cut = 0;
    integer edges;
    integer periods;
    integer shorting;
    integer gap;
    integer measured = 0;
    integer shortest = 0;
    integer longest = 0;
    integer ignored = 0;
    realtime released;
    realtime shorting_rose;
    realtime shorting_fell;

    always #(PERIOD / 2) clk = ~clk;

    sequencer #(.RESET_SHORTING(RESET_SHORTING)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .amplitude(amplitude), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_monitor monitor (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    sequencer_checker #(.RESET_SHORTING(RESET_SHORTING), .NAME("timing"), .VERBOSE(0)) timing (
        .clk(clk), .rst_n(rst_n), .code(code),
        .top_e1(top_e1), .top_e2(top_e2), .bot_e1(bot_e1), .bot_e2(bot_e2), .busy(busy)
    );

    // Move just past the next rising edge
    task next_edge;
        begin
            @(posedge clk);
            #2;
        end
    endtask

    task fail;
        input [8*80:1] message;
        begin
            $display("  %0s at %t: top_e1 %b top_e2 %b bot_e1 %b bot_e2 %b, code %0d, busy %b",
                     message, $time, top_e1, top_e2, bot_e1, bot_e2, code, busy);
            failures = failures + 1;
        end
    endtask

    task expect_outputs;
        input [4:0] outputs;
        input [8*80:1] message;
        if ({busy, top_e1, top_e2, bot_e1, bot_e2} !== outputs)
            fail(message);
    endtask

    task expect_cleared;
        input [8*80:1] message;
        if ({busy, top_e1, top_e2, bot_e1, bot_e2} !== OPEN_OUTPUTS || code !== 6'd0)
            fail(message);
    endtask

    // Assert the reset, hold it for some periods, release it and follow the recovery to idle.
    // Start is raised for one period in the middle and in the last period of the
    // reset window, and must be ignored.
    task reset_and_recover;
        input integer hold;
        input integer release_delay;
        begin
            recovered = recovered + 1;

            // Check the outputs right after the assertion, before any clock edge
            rst_n = 1'b0;
            #1;
            expect_cleared("the enables and the code were not cleared at once, or busy fell");

            // Hold the reset
            repeat (hold) begin
                next_edge;
                expect_cleared("the outputs moved while the reset was held");
            end

            // Release it between two edges
            if (hold > 0)
                #(release_delay - 2);
            else
                #(release_delay);
            rst_n = 1'b1;
            released = $realtime;

            // Count the edges to shorting, the shorting periods and the gap to idle
            edges = 0;
            while ({busy, top_e1, top_e2, bot_e1, bot_e2} !== SHORTING_OUTPUTS && edges < SHORTING_EDGE + 10) begin
                next_edge;
                edges = edges + 1;
                if ({busy, top_e1, top_e2, bot_e1, bot_e2} !== SHORTING_OUTPUTS)
                    expect_cleared("the bridge did not stay open with busy high before shorting");
            end
            shorting_rose = $realtime;
            shorting = 0;
            while ({busy, top_e1, top_e2, bot_e1, bot_e2} === SHORTING_OUTPUTS && shorting < RESET_SHORTING + 10) begin
                if (code !== 6'd0)
                    fail("the code was not zero in the reset window");
                if (shorting == RESET_SHORTING / 2 || shorting == RESET_SHORTING - 1) begin
                    amplitude = IGNORED_AMPLITUDE;
                    start = 1'b1;
                    ignored = ignored + 1;
                end
                next_edge;
                start = 1'b0;
                shorting = shorting + 1;
            end
            shorting_fell = $realtime;
            measured = measured + 1;
            if (measured == 1 || shorting < shortest)
                shortest = shorting;
            if (measured == 1 || shorting > longest)
                longest = shorting;
            gap = 0;
            while (busy === 1'b1 && gap < GAP + 10) begin
                expect_cleared("the bridge did not stay open with busy high after shorting");
                next_edge;
                gap = gap + 1;
            end
            expect_outputs(IDLE_OUTPUTS, "not idle after the recovery");

            // Compare with the expected recovery
            if (edges == SHORTING_EDGE && shorting == RESET_SHORTING && gap == GAP)
                $display("  released at %t: shorting from rising edge %0d for %0d periods (%.3f us), idle from rising edge %0d",
                         released, edges, shorting, (shorting_fell - shorting_rose) / 1000.0, edges + shorting + gap);
            else
                fail("recovery differs from the expected one");
            if (edges != SHORTING_EDGE)
                $display("  shorting started on rising edge %0d after the release, expected %0d", edges, SHORTING_EDGE);
            if (shorting != RESET_SHORTING)
                $display("  shorting lasted %0d periods, expected %0d", shorting, RESET_SHORTING);
            if (gap != GAP)
                $display("  busy fell %0d periods after shorting, expected %0d", gap, GAP);

            // Stay idle, with the starts in the window forgotten
            repeat (5) begin
                next_edge;
                expect_outputs(IDLE_OUTPUTS, "left idle without a start");
            end
        end
    endtask

    // Start a pulse, reset it in a chosen period, and recover
    task reset_in_pulse;
        input [8*24:1] name;
        input integer period;
        input [4:0] outputs;
        input integer delay;
        begin
            cases = cases + 1;

            // The timing checker counts a sequence as cut only once it judged one of its periods
            if (period > 0)
                cut = cut + 1;
            $display("reset in %0s, period %0d of the pulse, %0d ns after the rising edge:", name, period, delay);
            amplitude = 6'd63;
            start = 1'b1;
            @(posedge clk);
            #1 start = 1'b0;
            #(period * PERIOD + delay - 1);
            expect_outputs(outputs, "not in the intended state before the reset");
            reset_and_recover(2, 400);
        end
    endtask

    // Reset, and reset again in a chosen period of the recovery
    task reset_in_recovery;
        input [8*40:1] name;
        input integer period;
        input [4:0] outputs;
        input integer delay;
        begin
            cases = cases + 1;
            $display("reset in %0s, period %0d after the release, %0d ns after the rising edge:", name, period, delay);
            rst_n = 1'b0;
            next_edge;
            #398 rst_n = 1'b1;
            if (period == 0)
                #(delay);
            else begin
                repeat (period) @(posedge clk);
                #(delay);
            end

            // The release's own period and the next are reset periods to the timing checker
            if (period >= SYNC_STAGES)
                cut = cut + 1;
            expect_outputs(outputs, "not in the intended state before the reset");
            reset_and_recover(2, 400);
        end
    endtask

    // Stop a bench that hangs
    initial begin
        #(TIMEOUT * PERIOD);
        $display("FAIL: reset_tb timed out");
        $fatal(1);
    end

    initial begin
        $timeformat(-6, 3, " us", 0);
        $display("reset_tb: reset asserted in every state, reset shorting %0d periods, other durations default",
                 RESET_SHORTING);

        // Power up in reset
        #(PERIOD / 10) rst_n = 1'b0;
        #(PERIOD / 10);
        expect_cleared("the reset did not clear the outputs");
        repeat (2) next_edge;
        #400 rst_n = 1'b1;
        wait (busy === 1'b0);
        repeat (3) next_edge;

        // Reset in idle
        cases = cases + 1;
        $display("reset in idle:");
        #(300 - 2);
        expect_outputs(IDLE_OUTPUTS, "not idle before the reset");
        reset_and_recover(2, 400);

        // Reset in the first, a middle and the last period of each state of a pulse
        next_edge;
        reset_in_pulse("cathodic", 0, CATHODIC_OUTPUTS, 1);
        reset_in_pulse("cathodic", CATHODIC / 2, CATHODIC_OUTPUTS, 300);
        reset_in_pulse("cathodic", CATHODIC - 1, CATHODIC_OUTPUTS, 999);
        reset_in_pulse("interphase", INTERPHASE_START, OPEN_OUTPUTS, 1);
        reset_in_pulse("interphase", INTERPHASE_START + INTERPHASE / 2, OPEN_OUTPUTS, 300);
        reset_in_pulse("interphase", ANODIC_START - 1, OPEN_OUTPUTS, 999);
        reset_in_pulse("anodic", ANODIC_START, ANODIC_OUTPUTS, 1);
        reset_in_pulse("anodic", ANODIC_START + ANODIC / 2, ANODIC_OUTPUTS, 300);
        reset_in_pulse("anodic", SHORTING_GAP_START - 1, ANODIC_OUTPUTS, 999);
        reset_in_pulse("the gap before shorting", SHORTING_GAP_START, OPEN_OUTPUTS, 1);
        reset_in_pulse("the gap before shorting", SHORTING_GAP_START, OPEN_OUTPUTS, 999);
        reset_in_pulse("shorting", SHORTING_START, SHORTING_OUTPUTS, 1);
        reset_in_pulse("shorting", SHORTING_START + SHORTING / 2, SHORTING_OUTPUTS, 300);
        reset_in_pulse("shorting", IDLE_GAP_START - 1, SHORTING_OUTPUTS, 999);
        reset_in_pulse("the gap before idle", IDLE_GAP_START, OPEN_OUTPUTS, 1);
        reset_in_pulse("the gap before idle", IDLE_GAP_START, OPEN_OUTPUTS, 999);

        // Reset in each period kind of the recovery itself
        reset_in_recovery("the synchroniser wait", 0, OPEN_OUTPUTS, 300);
        reset_in_recovery("the synchroniser wait", SYNC_STAGES - 1, OPEN_OUTPUTS, 300);
        reset_in_recovery("the gap after the synchronised release", SYNC_STAGES, OPEN_OUTPUTS, 300);
        reset_in_recovery("the reset window", SHORTING_EDGE, SHORTING_OUTPUTS, 1);
        reset_in_recovery("the reset window", SHORTING_EDGE + RESET_SHORTING / 2, SHORTING_OUTPUTS, 300);
        reset_in_recovery("the reset window", SHORTING_EDGE + RESET_SHORTING - 1, SHORTING_OUTPUTS, 999);
        reset_in_recovery("the recovery's gap before idle", SHORTING_EDGE + RESET_SHORTING, OPEN_OUTPUTS, 300);

        // Reset for 200 ns within one cathodic period
        cases = cases + 1;
        cut = cut + 1;
        $display("reset for 200 ns in the middle of a cathodic period:");
        amplitude = 6'd63;
        start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        #(CATHODIC / 2 * PERIOD + 299);
        expect_outputs(CATHODIC_OUTPUTS, "not in the cathodic phase before the reset");
        reset_and_recover(0, 199);

        // Hold start high through a reset in mid-anodic and the recovery
        cases = cases + 1;
        cut = cut + 1;
        $display("start held high through a reset in the anodic phase and the recovery:");
        amplitude = 6'd50;
        start = 1'b1;
        next_edge;
        repeat (ANODIC_START + 10) next_edge;
        amplitude = 6'd12;
        #298;
        expect_outputs(ANODIC_OUTPUTS, "not in the anodic phase before the reset");
        rst_n = 1'b0;
        #1;
        expect_cleared("the enables and the code were not cleared at once, or busy fell");
        next_edge;
        #398 rst_n = 1'b1;
        recovered = recovered + 1;
        periods = 0;
        while (busy !== 1'b0 && periods < RESET_SHORTING + 20) begin
            next_edge;
            periods = periods + 1;
        end
        next_edge;
        if ({busy, top_e1, top_e2, bot_e1, bot_e2} === CATHODIC_OUTPUTS && code === 6'd12)
            $display("  idle for one period after the recovery, then a new pulse with the amplitude 12 present at its start");
        else
            fail("no new pulse with amplitude 12 one period after the recovery");
        start = 1'b0;
        wait (busy === 1'b0);
        repeat (3) next_edge;

        // Close with the window length, the monitor and the timing checker
        $display("%0d cases", cases);
        $display("reset window: %0d to %0d clock periods of shorting from rising edge %0d after the release of rst_n, in %0d recoveries; %0d start pulses in it ignored",
                 shortest, longest, SHORTING_EDGE, measured, ignored);
        monitor.report;
        timing.report;
        if (timing.recoveries != recovered + 1 || timing.aborted != cut) begin
            $display("the timing checker counted %0d recoveries and %0d cut sequences, expected %0d and %0d",
                     timing.recoveries, timing.aborted, recovered + 1, cut);
            failures = failures + 1;
        end
        failures = failures + monitor.errors + timing.errors;
        if (failures == 0) begin
            $display("PASS: reset_tb");
            $finish;
        end
        $display("FAIL: reset_tb, %0d errors", failures);
        $fatal(1);
    end

endmodule
